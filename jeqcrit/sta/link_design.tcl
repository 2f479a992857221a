# links a netlist against the Liberty files of $env(JEQCRIT_LIBS)
source [file join [file dirname [info script]] link.tcl]
puts "JEQCRIT DONE"
exit 0

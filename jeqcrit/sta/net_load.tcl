# prints the total capacitance of one net of a design, as OpenSTA computes it
source [file join [file dirname [info script]] link.tcl]
report_net -digits 10 $env(JEQCRIT_NET)
puts "JEQCRIT DONE"
exit 0

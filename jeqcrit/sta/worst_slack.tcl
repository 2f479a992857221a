source [file join [file dirname [info script]] timed.tcl]
puts "JEQCRIT WORST [worst_setup_slack]"
puts "JEQCRIT DONE"
exit 0

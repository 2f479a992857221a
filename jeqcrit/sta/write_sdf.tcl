source [file join [file dirname [info script]] timed.tcl]
if {[catch {write_sdf -digits 4 -no_timestamp $env(JEQCRIT_PATH)} message]} {
  fail $env(JEQCRIT_PATH) $message
}
puts "JEQCRIT DONE"
exit 0

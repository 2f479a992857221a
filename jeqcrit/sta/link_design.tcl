# links a netlist against the Liberty files of $env(JEQCRIT_LIBS)
foreach lib $env(JEQCRIT_LIBS) {
  if {[catch {read_liberty $lib} message]} {
    puts "JEQCRIT ERROR $lib: $message"
    exit 1
  }
}
if {[catch {read_verilog $env(JEQCRIT_VERILOG); link_design $env(JEQCRIT_TOP)} message]} {
  puts "JEQCRIT ERROR $message"
  exit 1
}
puts "JEQCRIT DONE"
exit 0

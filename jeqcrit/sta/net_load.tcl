# prints the total capacitance of one net of a design, as OpenSTA computes it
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
report_net -digits 10 $env(JEQCRIT_NET)
puts "JEQCRIT DONE"
exit 0

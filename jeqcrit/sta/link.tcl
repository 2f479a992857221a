# reads the Liberty files of $env(JEQCRIT_LIBS) and links $env(JEQCRIT_VERILOG)
# as $env(JEQCRIT_TOP); sourced by the scripts that need a linked design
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

# reads every Liberty named in $env(JEQCRIT_LIBS) and reports each library's cells
foreach lib $env(JEQCRIT_LIBS) {
  if {[catch {read_liberty $lib} message]} {
    puts "JEQCRIT ERROR $lib: $message"
    exit 1
  }
}
foreach library [get_libs *] {
  puts "JEQCRIT LIBRARY [get_name $library] [llength [get_lib_cells [get_name $library]/*]]"
}
puts "JEQCRIT DONE"
exit 0

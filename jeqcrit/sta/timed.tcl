source [file join [file dirname [info script]] link.tcl]

proc fail {path message} {
  if {[string first [file tail $path] $message] < 0} {
    set message "$path: $message"
  }
  puts "JEQCRIT ERROR $message"
  exit 1
}

# the timing edges of an edge iterator that are not checks
proc delay_edges {edges} {
  set found {}
  while {[$edges has_next]} {
    set edge [$edges next]
    if {![sta::timing_role_is_check [$edge role]]} {
      lappend found $edge
    }
  }
  $edges finish
  return $found
}

proc out_edges {vertex} {
  return [delay_edges [$vertex out_edge_iterator]]
}

proc in_edges {vertex} {
  return [delay_edges [$vertex in_edge_iterator]]
}

proc worst_setup_slack {} {
  set slack [sta::worst_slack_cmd max]
  if {$slack > 1e29} {
    return INF
  }
  return [sta::time_sta_ui $slack]
}

if {[catch {read_sdc $env(JEQCRIT_SDC)} message]} {
  fail $env(JEQCRIT_SDC) $message
}
if {[llength [all_clocks]] == 0} {
  fail $env(JEQCRIT_SDC) "the SDC creates no clock"
}
set_propagated_clock [all_clocks]

# the SDC is read in the library's units, and results are given in ns and pF
set_cmd_units -time ns -capacitance pF

if {$env(JEQCRIT_SDF) ne ""} {
  if {[catch {read_sdf $env(JEQCRIT_SDF)} message]} {
    fail $env(JEQCRIT_SDF) $message
  }
}

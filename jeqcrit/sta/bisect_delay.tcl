source [file join [file dirname [info script]] timed.tcl]

# each step sets every struck arc to its delay from the SDF plus d with
# set_arc_delay, the call per arc inside set_assigned_delay: OpenSTA 3.1 has no
# set_annotated_delay, set_assigned_delay gives all arcs of a pin pair into one
# edge one value, and an INCREMENT SDF adds up over reads and needs a file a step
set scene [sta::cmd_scene]
set struck {}
foreach item $env(JEQCRIT_ARCS) {
  lassign $item instance from to edge
  set from_pin [get_pins -quiet $instance/$from]
  set to_pin [get_pins -quiet $instance/$to]
  if {$from_pin eq "" || $to_pin eq ""} {
    puts "JEQCRIT ERROR the design has no pin $instance/$from or $instance/$to"
    exit 1
  }
  set matched 0
  foreach timing_edge [out_edges [lindex [$from_pin vertices] 0]] {
    if {[$timing_edge to_pin] ne $to_pin} {
      continue
    }
    foreach arc [$timing_edge timing_arcs] {
      if {[$arc to_edge_name] eq $edge} {
        lappend struck [list $timing_edge $arc {*}[$timing_edge arc_delays $arc]]
        set matched 1
      }
    }
  }
  if {!$matched} {
    puts "JEQCRIT ERROR $instance has no arc from $from to $to into a $edge edge"
    exit 1
  }
}

# only paths through the struck edges are judged, so a failing path elsewhere
# in the design does not stop the bisection at zero; a transparent latch
# passes the delay on, so the paths through the Q of every latch reached
# through gates are judged too
set watched [dict create]
set queue {}
foreach item $struck {
  set timing_edge [lindex $item 0]
  set arc [lindex $item 1]
  dict set watched "[get_full_name [$timing_edge to_pin]] [$arc to_edge_name]" [$timing_edge to_pin]
  lappend queue [$timing_edge to]
}
set seen [dict create]
while {[llength $queue]} {
  set queue [lassign $queue vertex]
  foreach timing_edge [out_edges $vertex] {
    set role [$timing_edge role]
    set next [$timing_edge to]
    set name [get_full_name [$next pin]]
    if {$role eq "Latch D to Q"} {
      foreach edge {rise fall} {
        dict set watched "$name $edge" [$next pin]
      }
    }
    if {($role eq "wire" || $role eq "combinational" || $role eq "Latch D to Q") && ![dict exists $seen $name]} {
      dict set seen $name 1
      lappend queue $next
    }
  }
}

proc watched_slack {} {
  global watched
  set worst INF
  dict for {key pin} $watched {
    set value [get_property $pin slack_max_[lindex $key 1]]
    if {[string is double -strict $value] && abs($value) < 1e20 && ($worst eq "INF" || $value < $worst)} {
      set worst $value
    }
  }
  return $worst
}

# a latch that borrows reports slack zero at its D pin, up to rounding, so only
# a slack below zero by more than a femtosecond fails
proc met {delay} {
  global scene struck
  set added [sta::time_ui_sta $delay]
  foreach item $struck {
    lassign $item timing_edge arc min max
    sta::set_arc_delay $timing_edge $arc $scene min [expr {$min + $added}]
    sta::set_arc_delay $timing_edge $arc $scene max [expr {$max + $added}]
  }
  set slack [watched_slack]
  return [expr {$slack eq "INF" || $slack >= -1e-6}]
}

set upper $env(JEQCRIT_UPPER)
set resolution $env(JEQCRIT_RESOLUTION)
set steps 0
if {![met 0.0]} {
  puts "JEQCRIT BISECTION zero 0.0 0 0.0"
} elseif {[met $upper]} {
  puts "JEQCRIT BISECTION beyond $upper 0 $upper"
} else {
  set low 0.0
  set high $upper
  while {$high - $low > $resolution && $steps < $env(JEQCRIT_STEPS)} {
    set middle [expr {($low + $high) / 2.0}]
    incr steps
    if {[met $middle]} {
      set low $middle
    } else {
      set high $middle
    }
  }
  puts "JEQCRIT BISECTION found $low $steps $high"
}
puts "JEQCRIT DONE"
exit 0

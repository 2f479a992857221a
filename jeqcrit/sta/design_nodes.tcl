source [file join [file dirname [info script]] timed.tcl]

proc driver_vertex {pin} {
  return [lindex [$pin vertices] end]
}

proc in_arcs {vertex} {
  set found {}
  foreach edge [in_edges $vertex] {
    foreach arc [$edge timing_arcs] {
      lappend found [list $edge $arc]
    }
  }
  return $found
}

proc pin_slack {pin edge} {
  set value [get_property $pin slack_max_$edge]
  if {![string is double -strict $value] || abs($value) > 1e20} {
    return NONE
  }
  return $value
}

# OpenSTA's total load of the driven net on each output edge, as the delay
# calculator used it; the pins of one net differ a little between edges
proc net_loads {pin arcs} {
  set loads [dict create]
  foreach from [lsort -unique [lmap item $arcs {get_full_name [[lindex $item 0] from_pin]}]] {
    sta::redirect_string_begin
    report_dcalc -from [get_pins $from] -to $pin -digits 10
    set text [sta::redirect_string_end]
    set edge ""
    foreach line [split $text "\n"] {
      if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> to]} {
        set edge [expr {$to eq "^" ? "rise" : "fall"}]
      } elseif {$edge ne "" && [regexp {total_output_net_capacitance = (\S+)} $line -> load]} {
        if {![dict exists $loads $edge]} {
          dict set loads $edge $load
        }
        set edge ""
      }
    }
  }
  return $loads
}

# a data node whose fanout reaches a latch's D pin through gates alone
proc reaches_latch {vertex} {
  set queue [list $vertex]
  set seen [dict create]
  while {[llength $queue]} {
    set queue [lassign $queue vertex]
    foreach edge [out_edges $vertex] {
      set role [$edge role]
      if {$role eq "Latch D to Q"} {
        return 1
      }
      set next [$edge to]
      set name [get_full_name [$next pin]]
      if {($role eq "wire" || $role eq "combinational") && ![dict exists $seen $name]} {
        dict set seen $name 1
        lappend queue $next
      }
    }
  }
  return 0
}

# the clock-to-output arcs of every register whose launching edge follows the
# given edge of a clock-network node, traced through the clock network
proc launched_registers {vertex edge} {
  set queue [list [list $vertex $edge]]
  set seen [dict create]
  set found {}
  while {[llength $queue]} {
    set queue [lassign $queue item]
    lassign $item vertex edge
    foreach timing_edge [out_edges $vertex] {
      set role [$timing_edge role]
      foreach arc [$timing_edge timing_arcs] {
        if {[$arc from_edge_name] ne $edge} {
          continue
        }
        if {$role eq "Reg Clk to Q" || $role eq "Latch En to Q"} {
          set from [$timing_edge from_pin]
          lappend found [list [get_full_name [$from instance]] [$from port_name] \
                           [[$timing_edge to_pin] port_name]]
        } elseif {$role eq "wire" || $role eq "combinational"} {
          set next [$timing_edge to]
          set key "[get_full_name [$next pin]] [$arc to_edge_name]"
          if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend queue [list $next [$arc to_edge_name]]
          }
        }
      }
    }
  }
  return [lsort -unique $found]
}

puts "JEQCRIT WORST [worst_setup_slack]"
foreach instance [get_cells -hierarchical *] {
  if {[$instance liberty_cell] eq "NULL"} {
    continue
  }
  set pins [$instance pin_iterator]
  while {[$pins has_next]} {
    set pin [$pins next]
    if {![$pin is_driver] || [$pin net] eq "NULL"} {
      continue
    }
    set name [get_full_name $instance]
    set vertex [driver_vertex $pin]
    set arcs [in_arcs $vertex]
    if {[sta::is_clock $pin]} {
      set kind clock
    } elseif {[reaches_latch $vertex]} {
      set kind latch
    } else {
      set kind data
    }
    set loads [net_loads $pin $arcs]
    set line [list $name [get_name [$instance cell]] [$pin port_name] [get_full_name [$pin net]] $kind]
    foreach edge {rise fall} {
      lappend line [pin_slack $pin $edge]
    }
    foreach edge {rise fall} {
      lappend line [expr {[dict exists $loads $edge] ? [dict get $loads $edge] : "NONE"}]
    }
    puts "JEQCRIT NODE [join $line]"
    foreach item $arcs {
      lassign $item edge arc
      set from [$edge from_pin]
      set slew [[lindex [$from vertices] 0] slew [$arc from_edge_name] max]
      puts "JEQCRIT ARC $name [$pin port_name] [$arc to_edge_name] [$from port_name] [sta::time_sta_ui $slew]"
    }
    if {$kind eq "clock"} {
      foreach edge {rise fall} {
        foreach register [launched_registers $vertex $edge] {
          puts "JEQCRIT REGISTER $name [$pin port_name] $edge [join $register]"
        }
      }
    }
  }
  $pins finish
}
puts "JEQCRIT DONE"
exit 0

# Listed timing arcs of one Liberty file that OpenSTA does not report

array set role_of {
  combinational combinational
  three_state_enable {tristate enable}
  three_state_disable {tristate disable}
  rising_edge {Reg Clk to Q on rise}
}

proc fail { message } {
  puts "ARCS FAIL: $message"
  exit 1
}

# list lines, CELL FROM TO TYPE
proc read_arc_list { path } {
  global role_of

  if { [catch {open $path r} channel] } {
    fail "cannot open the arc list $path"
  }
  set arcs {}
  set seen [dict create]
  set garbled 0
  set number 0
  while { [gets $channel line] >= 0 } {
    incr number
    set fields [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
    if { $fields eq {} } {
      continue
    }
    set problem ""
    if { [llength $fields] != 4 } {
      set problem "has [llength $fields] fields, not 4"
    } elseif { ![info exists role_of([lindex $fields 3])] } {
      set problem "has timing type [lindex $fields 3], not one of [lsort [array names role_of]]"
    } elseif { [dict exists $seen $fields] } {
      set problem "repeats line [dict get $seen $fields]"
    } else {
      foreach name [lrange $fields 0 2] {
        if { ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] } {
          set problem "has $name, which is not a cell or pin name"
        }
      }
    }
    if { $problem ne "" } {
      puts "garbled $path:$number $problem: [string trim $line]"
      incr garbled
      continue
    }
    dict set seen $fields $number
    lappend arcs $fields
  }
  close $channel

  if { $garbled > 0 } {
    fail "$garbled of $number lines garbled in $path"
  }
  if { $arcs eq {} } {
    fail "the arc list $path names no arc"
  }
  return $arcs
}

proc check_arcs { liberty_path list_path } {
  global role_of

  set arcs [read_arc_list $list_path]

  # library
  if { ![file readable $liberty_path] } {
    fail "cannot read $liberty_path"
  }
  if { [catch {read_liberty $liberty_path} message] } {
    puts $message
    fail "OpenSTA did not read $liberty_path"
  }
  set libraries [get_libs *]
  if { [llength $libraries] != 1 } {
    fail "OpenSTA holds [llength $libraries] libraries after reading $liberty_path"
  }
  set library [lindex $libraries 0]

  # one instance a listed cell
  set cells {}
  foreach arc $arcs {
    set cell [lindex $arc 0]
    if { [lsearch -exact $cells $cell] < 0 } {
      lappend cells $cell
    }
  }
  set absent {}
  set instance_of [dict create]
  set netlist "module arcs_top ();\n"
  foreach cell $cells {
    if { [$library find_liberty_cell $cell] eq "NULL" } {
      puts "absent cell $cell"
      lappend absent $cell
      continue
    }
    set instance "u[dict size $instance_of]"
    dict set instance_of $cell $instance
    append netlist "  $cell $instance ();\n"
  }
  append netlist "endmodule\n"

  # link
  set edge_count 0
  set found [dict create]
  if { [dict size $instance_of] > 0 } {
    set channel [file tempfile netlist_path arcs.v]
    puts -nonewline $channel $netlist
    close $channel
    set status [catch {
      read_verilog $netlist_path
      link_design arcs_top
    } message]
    file delete $netlist_path
    if { $status } {
      puts $message
      fail "OpenSTA did not link one instance of each listed cell"
    }

    # edges, one line each
    dict for {cell instance} $instance_of {
      # get_timing_edges gives one list of edges per instance, so it is flattened here.
      foreach edge [concat {*}[get_timing_edges -of_objects [get_cells $instance]]] {
        set from [[$edge from_pin] port_name]
        set to [[$edge to_pin] port_name]
        set role [$edge role]
        # OpenSTA gives a falling_edge group the same role, so the clock edges its arcs start on are added.
        if { $role eq "Reg Clk to Q" } {
          set clock_edges {}
          foreach arc [$edge timing_arcs] {
            lappend clock_edges [$arc from_edge_name]
          }
          append role " on [join [lsort -unique $clock_edges] { and }]"
        }
        set when [$edge cond]
        if { $when eq "" } {
          set when "-"
        }
        puts "edge $cell $from -> $to, $role, [$edge sense], when $when"
        dict set found [list $cell $from $to $role] 1
        incr edge_count
      }
    }
  }

  # expected arcs
  set missing 0
  foreach arc $arcs {
    lassign $arc cell from to type
    if { [lsearch -exact $absent $cell] >= 0 } {
      puts "missing $cell $from $to $type (cell absent)"
      incr missing
    } elseif { ![dict exists $found [list $cell $from $to $role_of($type)]] } {
      puts "missing $cell $from $to $type"
      incr missing
    }
  }

  set counts "[llength $arcs] expected arcs, [expr {[llength $arcs] - $missing}] found, $missing missing,\
    [llength $absent] of [llength $cells] cells absent, $edge_count edges in $liberty_path"
  if { $missing > 0 } {
    fail $counts
  }
  puts "ARCS PASS: $counts"
}

foreach name {ARCS_LIBERTY ARCS_LIST} {
  if { ![info exists env($name)] || $env($name) eq "" } {
    fail "$name is not set"
  }
}
if { [catch {check_arcs $env(ARCS_LIBERTY) $env(ARCS_LIST)} message] } {
  puts $message
  fail "the check stopped on an error"
}

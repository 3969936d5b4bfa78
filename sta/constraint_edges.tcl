source [file join [file dirname [info script]] load_design.tcl]

# setup and hold of each listed input pin of the view's macro, against its clock, for a rising and a falling data
# edge; OpenSTA reports neither a missing edge nor a missing check, so each one is named here
proc constraint_edges {} {
  set view [environment VIEW]
  set macro [environment MACRO]
  set clock [environment CLOCK]
  set pins [environment PINS]

  read_liberty $view
  set cells [get_lib_cells -quiet */$macro]
  if {[llength $cells] != 1} {
    error "$view holds [llength $cells] cells named $macro"
  }
  set cell [lindex $cells 0]

  foreach pin $pins {
    if {[$cell find_liberty_port $pin] eq "NULL"} {
      error "$macro has no pin $pin"
    }
    foreach role {setup hold} {
      set found($pin,$role) {}
    }
  }
  foreach arc_set [$cell timing_arc_sets] {
    set role [$arc_set role]
    if {$role ni {setup hold}} {
      continue
    }
    set pin [[$arc_set to] name]
    if {[[$arc_set from] name] ne $clock || ![info exists found($pin,$role)]} {
      continue
    }
    foreach arc [$arc_set timing_arcs] {
      lappend found($pin,$role) [$arc to_edge_name]
    }
  }

  set missing 0
  foreach pin $pins {
    foreach role {setup hold} {
      foreach edge {rise fall} {
        if {$edge ni $found($pin,$role)} {
          puts "missing edge: $pin $role $edge"
          incr missing
        }
      }
    }
  }
  puts "constraint_edges_checked = [expr {4 * [llength $pins]}]"
  puts "constraint_edges_missing = $missing"
}

if {[catch constraint_edges message]} {
  puts "Error: [regsub {^Error: } $message {}]"
  exit 1
}

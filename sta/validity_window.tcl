proc window_ns {seconds} {
  return [sta::time_sta_ui $seconds]
}

# arrivals at a pin as {clock edge transition min_max mean sigma} records
proc window_pin_arrivals {pin} {
  # report_arrival reads the arrivals as they stand, without a timing update
  sta::find_timing
  # sta::with_output_to_variable swallows errors, so the redirection is done here
  sta::redirect_string_begin
  set failed [catch {report_arrival -report_variance -digits 6 $pin} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  set records {}
  foreach line [split [string trim $text] "\n"] {
    if {![regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$} $line -> clock edge rise_min rise_max fall_min fall_max]} {
      error "cannot read the arrival line '$line' at [get_full_name $pin]"
    }
    set edge [expr {$edge eq "^" ? "rise" : "fall"}]
    foreach {transition min_max field} [list rise min $rise_min rise max $rise_max fall min $fall_min fall max $fall_max] {
      if {$field eq "---"} {
        continue
      }
      if {![regexp {^(-?[0-9.]+)\[([0-9.]+)\]$} $field -> mean sigma]} {
        error "cannot read the arrival '$field' at [get_full_name $pin]"
      }
      lappend records [list $clock $edge $transition $min_max $mean $sigma]
    }
  }
  return $records
}

proc window_arrival {records clock edge transition min_max pin} {
  set found {}
  foreach record $records {
    if {[lrange $record 0 3] eq [list $clock $edge $transition $min_max]} {
      lappend found [lrange $record 4 5]
    }
  }
  if {[llength $found] != 1} {
    error "no single $min_max $transition arrival from the $edge edge of $clock at $pin"
  }
  return [lindex $found 0]
}

proc window_clock {records pin} {
  set clocks {}
  foreach record $records {
    set clock [lindex $record 0]
    if {[lsearch -exact $clocks $clock] < 0} {
      lappend clocks $clock
    }
  }
  if {[llength $clocks] == 0} {
    error "no arrival from a clock at $pin"
  }
  if {[llength $clocks] > 1} {
    error "[llength $clocks] clocks reach $pin, expected one"
  }
  return [lindex $clocks 0]
}

# -from with -through loses its paths after a full timing update in OpenSTA 3.1, so the
# read and the reset are told apart by their transition through the macro pin alone.
# Each search frees the path ends of the one before, so only numbers are returned.
proc window_read_setup {macro_pin data_pin} {
  set ends [find_timing_paths -rise_through $macro_pin -to $data_pin -path_delay max]
  if {[llength $ends] != 1} {
    error "no setup path end from the read at [get_full_name $macro_pin] to [get_full_name $data_pin]"
  }
  set end [lindex $ends 0]
  return [list [window_ns [$end data_required_time]] [window_ns [$end margin]]]
}

proc window_reset_hold {macro_pin data_pin} {
  set ends [find_timing_paths -fall_through $macro_pin -to $data_pin -path_delay min]
  if {[llength $ends] != 1} {
    error "no hold path end from the reset at [get_full_name $macro_pin] to [get_full_name $data_pin]"
  }
  return [window_ns [[lindex $ends 0] margin]]
}

proc check_validity_window {{macro_cell sky130_sram_1kbyte_1rw1r_32x256_8} {bus dout1}} {
  set macros [get_cells -hierarchical -filter "ref_name == $macro_cell" *]
  if {[llength $macros] == 0} {
    error "no macro $macro_cell in the linked design"
  }

  set data_pins [dict create]
  foreach pin [all_registers -data_pins] {
    dict set data_pins [get_full_name $pin] $pin
  }

  # every register data pin that a macro output of the bus reaches
  set captures {}
  foreach macro $macros {
    foreach pin [get_pins -of_objects $macro -filter "direction == output"] {
      if {![string match "${bus}\\\[*" [get_property $pin lib_pin_name]]} {
        continue
      }
      foreach endpoint [get_fanout -from $pin -endpoints_only -flat] {
        set name [get_full_name $endpoint]
        if {[dict exists $data_pins $name]} {
          lappend captures [list $pin [dict get $data_pins $name]]
        }
      }
    }
  }
  if {[llength $captures] == 0} {
    error "no register captures $bus of $macro_cell"
  }

  set quantile [sta::pocv_quantile]
  set inside 0
  set outside {}
  foreach capture $captures {
    lassign $capture macro_pin data_pin
    set macro_name [get_full_name $macro_pin]
    set data_name [get_full_name $data_pin]

    # window from the read's latest rise to the earliest reset after the next rising edge
    set records [window_pin_arrivals $macro_pin]
    set clock_name [window_clock $records $macro_name]
    set clock [get_clocks $clock_name]
    foreach record $records {
      if {[lindex $record 1] eq [lindex $record 2]} {
        error "$macro_name [lindex $record 2]s after the [lindex $record 1] edge of $clock_name, so the read and the reset cannot be told apart"
      }
    }
    lassign [window_arrival $records $clock_name fall rise max $macro_name] read_mean read_sigma
    lassign [window_arrival $records $clock_name rise fall min $macro_name] reset_mean reset_sigma
    set period [window_ns [$clock period]]
    lassign [$clock waveform] rise_edge fall_edge
    set rise_edge [window_ns $rise_edge]
    set fall_edge [window_ns $fall_edge]
    set next_rise [expr {$rise_edge + $period * (floor(($fall_edge - $rise_edge) / $period) + 1)}]
    set window_start [expr {$read_mean + $quantile * $read_sigma}]
    set window_end [expr {$next_rise + $reset_mean - $quantile * $reset_sigma - $rise_edge}]

    # capture edge with setup from the read, hold from the reset
    lassign [window_read_setup $macro_pin $data_pin] setup_limit setup
    set hold [window_reset_hold $macro_pin $data_pin]
    set hold_limit [expr {$setup_limit + $setup + $hold}]

    if {$window_start <= $setup_limit && $hold_limit <= $window_end} {
      incr inside
    } else {
      lappend outside [format "outside window: %s reads %s, valid %.6f to %.6f ns, setup limit %.6f ns, hold limit %.6f ns" \
                         $data_name $macro_name $window_start $window_end $setup_limit $hold_limit]
    }
  }

  puts "window_captures_inside = $inside"
  puts "window_captures_outside = [llength $outside]"
  foreach line $outside {
    puts $line
  }
}

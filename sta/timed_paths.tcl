source [file join [file dirname [info script]] load_design.tcl]
source [file join [file dirname [info script]] validity_window.tcl]

proc figure {name value} {
  puts [format "%s = %.6f" $name $value]
}

# worst setup path at a pin as its end transition and its slack as report_checks prints it.
# PathEnd slack in OpenSTA 3.1 adds the quantile's sigma to the slack under POCV.
proc worst_setup {pin} {
  set worst {}
  foreach path_end [find_timing_paths -to $pin -path_delay max -group_path_count 100 -endpoint_path_count 100] {
    set slack [expr {[window_ns [$path_end data_required_time]] - [window_ns [$path_end data_arrival_time]]}]
    if {$worst eq "" || $slack < [lindex $worst 1]} {
      set transition [expr {[$path_end end_transition] eq "^" ? "rise" : "fall"}]
      set worst [list $transition $slack]
    }
  }
  if {$worst eq ""} {
    error "no setup path ends at [get_full_name $pin]"
  }
  return $worst
}

proc edge_time {clock edge} {
  set index [expr {$edge eq "rise" ? 0 : 1}]
  return [window_ns [lindex [$clock waveform] $index]]
}

proc timed_paths {} {
  load_path_design
  set clock [get_clocks clk]
  set launch_clock [get_clocks clk_launch]

  check_validity_window

  # launch path
  set address [get_pins macro/addr1\[0\]]
  lassign [worst_setup $address] transition launch_slack
  set records [window_pin_arrivals $address]
  lassign [window_arrival $records clk_launch rise $transition max [get_full_name $address]] launch_mean
  figure launch_ns [expr {$launch_mean - [edge_time $launch_clock rise]}]
  figure launch_slack_ns $launch_slack

  # read path
  set data [get_pins capture/D]
  set records [window_pin_arrivals $data]
  lassign [window_arrival $records clk fall rise max [get_full_name $data]] read_mean read_sigma
  figure read_ns [expr {$read_mean - [edge_time $clock fall]}]
  figure read_sigma_ns $read_sigma
  figure read_slack_ns [lindex [worst_setup $data] 1]
}

if {[catch timed_paths message]} {
  puts "Error: [regsub {^Error: } $message {}]"
  exit 1
}

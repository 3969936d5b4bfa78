proc environment {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc load_path_design {} {
  foreach name {VIEW CELLS DESIGN PERIOD_NS HIGH_NS CLOCK_SLEW_NS} {
    set $name [environment $name]
  }

  # POCV must be set before the first timing update, so it comes first
  sta::set_pocv_mode normal
  if {[sta::pocv_mode] ne "normal"} {
    error "POCV mode is [sta::pocv_mode], not normal"
  }

  read_liberty $VIEW
  read_liberty $CELLS
  read_verilog $DESIGN
  link_design path_top
  set_cmd_units -time ns

  foreach port {clk clk_launch} {
    if {[llength [get_ports -quiet $port]] == 0} {
      error "path_top has no port $port"
    }
  }

  # clk_launch is the inverse of clk, so the launch flop fires on the falling edge of clk
  create_clock -name clk -period $PERIOD_NS -waveform [list 0 $HIGH_NS] [get_ports clk]
  create_clock -name clk_launch -period $PERIOD_NS -waveform [list $HIGH_NS $PERIOD_NS] [get_ports clk_launch]
  # an ideal clock reaches its pins with the clock's own slew of 0, so the input transition is propagated
  set_propagated_clock [all_clocks]
  set_input_transition $CLOCK_SLEW_NS [get_ports {clk clk_launch}]
}

source [file join [file dirname [info script]] .. .. sta load_design.tcl]

# slack and arrival of the worst setup path at a pin as report_checks prints them
proc checks_figures {name pin} {
  sta::redirect_string_begin
  set failed [catch {report_checks -to $pin -path_delay max -format end -digits 6} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  set pattern [format {%s \([^)]*\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)} [string map {[ \\[ ] \\]} $pin]]
  if {![regexp $pattern $text -> required arrival slack]} {
    error "report_checks printed no end line for $pin: $text"
  }
  puts "${name}_checks_arrival_ns = $arrival"
  puts "${name}_checks_slack_ns = $slack"
}

if {[catch {
  load_path_design
  checks_figures launch macro/addr1\[0\]
  checks_figures read capture/D
} message]} {
  puts "Error: [regsub {^Error: } $message {}]"
  exit 1
}

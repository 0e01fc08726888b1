# The flow rows' figures from the stock flow's own logs and reports
# usage: tclsh flow/figures.tcl LOG_DIR REPORT_DIR RESULT_DIR

proc fail {message} {
  puts stderr "flow figures: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { fail "no $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# last value of a pattern's first group
proc last_match {pattern text what} {
  set matches [regexp -all -inline -line -- $pattern $text]
  if {[llength $matches] == 0} { fail "no $what" }
  return [lindex $matches end]
}

# lines between a report section's title and the next rule of equals signs
proc section {report title} {
  set lines [split $report \n]
  set start [lsearch -exact $lines $title]
  if {$start < 0} { fail "no section '$title'" }
  set body {}
  foreach line [lrange $lines [expr {$start + 1}] end] {
    if {[string match ====* $line]} break
    lappend body $line
  }
  return [join $body \n]
}

proc number {value what} {
  if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
    fail "$what reads '$value'"
  }
  return $value
}

if {[llength $argv] != 3} { fail "usage: figures.tcl LOG_DIR REPORT_DIR RESULT_DIR" }
lassign $argv log_dir report_dir result_dir

# the run timed both libraries with the derate and the 1 MHz clock
set report_log [read_text [file join $log_dir 6_report.log]]
foreach corner {slow fast} {
  if {![regexp -line "^read_liberty -corner $corner \\S+" $report_log]} {
    fail "the final report did not read the $corner library"
  }
}
set final_sdc [read_text [file join $result_dir 6_final.sdc]]
if {![regexp -line {^set_timing_derate -early 0\.950*$} $final_sdc] ||
    ![regexp -line {^set_timing_derate -late 1\.050*$} $final_sdc]} {
  fail "the final constraints have no 5 % derate"
}
if {![regexp -line {^create_clock -name clk -period 1000\.0* \[get_ports \{clk\}\]$} $final_sdc]} {
  fail "the final constraints have no 1000 ns clock on clk"
}

# routing DRC, from the router's last count and its report
set route_log [read_text [file join $log_dir 5_2_route.log]]
set drc [last_match {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $route_log "DRC count"]
set drc_report [read_text [file join $report_dir 5_route_drc.rpt]]
set listed [regexp -all -line {^violation type:} $drc_report]
if {$listed != $drc} { fail "the router counted $drc violations and its report lists $listed" }

# antennas, from the last check after routing
read_text [file join $report_dir drt_antennas.log]
set antenna_nets [last_match {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $route_log \
                    "antenna count"]

# setup from the worst slack, hold from the worst path of each group
set finish [read_text [file join $report_dir 6_finish.rpt]]
set setup [last_match {^worst slack max (\S+)$} [section $finish "finish report_worst_slack"] \
             "worst setup slack"]
set setup [number $setup "worst setup slack"]
set hold_paths [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$} \
                  [section $finish "finish report_checks -path_delay min"]]
if {[llength $hold_paths] == 0} { fail "no hold path in the final report" }
set hold {}
foreach {line slack} $hold_paths {
  set slack [number $slack "a hold slack"]
  if {$hold eq {} || $slack < $hold} { set hold $slack }
}

puts "violations = [expr {$drc + $antenna_nets}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"

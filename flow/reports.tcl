# ROUTING VIOLATIONS
# The router writes its report even when it is empty, and its log ends with the count, so both
# must agree. Takes the texts of 5_route_drc.rpt and 5_2_route.log.
proc drc_violations {report log} {
  set drc [regexp -all -line {^\s*violation type:} $report]
  set counts [regexp -all -inline -line {Number of violations = (\d+)} $log]
  if {![llength $counts]} { error "no violation count in 5_2_route.log" }
  if {[lindex $counts end] != $drc} {
    error "5_route_drc.rpt lists $drc violations, 5_2_route.log counts [lindex $counts end]"
  }
  return $drc
}

# The antenna report lists only the nets that break the rule, so the count is taken from the
# check's summary line, the last one in the router's log.
proc antenna_violations {log} {
  set found [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $log]
  if {![llength $found]} { error "no antenna check in 5_2_route.log" }
  lindex $found end
}

# TIMING
# Returns the worst setup and hold slack of one library's OpenSTA output. No path at all gives
# a slack of 1e30, so a slack beyond 1e6 ns counts as missing.
proc worst_slacks {output corner} {
  set slacks {}
  foreach check {setup hold} {
    if {![regexp -line "^worst $check (\\S+)$" $output -> slack] || ![string is double -strict $slack]
      || !($slack == $slack && abs($slack) <= 1e6)} {
      error "no $check slack at $corner"
    }
    lappend slacks $slack
  }
  return $slacks
}

# FIGURES
# The slacks come as one a library, and the smallest of each kind is reported.
proc flow_figures {drc antenna setup hold} {
  list "route_violations = [expr {$drc + $antenna}]" \
    [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]] \
    [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
}

source [file join [file dirname [info script]] check.tcl]
source flow/reports.tcl

set report [slurp tests/cases/flow_drc_3.rpt]
set log [slurp tests/cases/flow_route_3.log]

# ROUTING VIOLATIONS
test flow_drc_count {
    set drc [drc_violations $report $log]
    expect {$drc == 3} "counted $drc, not 3"
    return $drc
}

# the router's count falls to 3 in one log and rises to 3 in the other, and only the last counts
test flow_drc_last_count {
    set drc [drc_violations $report [slurp tests/cases/flow_route_rising.log]]
    expect {$drc == 3} "counted $drc, not 3"
    return $drc
}

test flow_drc_empty_report {
    set drc [drc_violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n"]
    expect {$drc == 0} "counted $drc, not 0"
    return $drc
}

test flow_drc_no_count {
    expect_error {drc_violations $report [slurp tests/cases/flow_route_no_count.log]} "no violation count*"
}

test flow_drc_report_short {
    expect_error {drc_violations "" $log} "5_route_drc.rpt lists 0 violations, 5_2_route.log counts 3"
}

test flow_drc_report_long {
    set fewer [string map {"= 3." "= 2."} $log]
    expect_error {drc_violations $report $fewer} "5_route_drc.rpt lists 3 violations, 5_2_route.log counts 2"
}

test flow_antenna_count {
    set antenna [antenna_violations $log]
    expect {$antenna == 2} "counted $antenna, not 2"
    set antenna [antenna_violations [slurp tests/cases/flow_route_rising.log]]
    expect {$antenna == 6} "counted $antenna, not 6"
    return $antenna
}

test flow_antenna_missing {
    expect_error {antenna_violations [slurp tests/cases/flow_route_no_antenna.log]} "no antenna check*"
}

# TIMING
proc slacks {file corner} { worst_slacks [slurp tests/cases/$file] $corner }

test flow_slacks {
    set slacks [slacks flow_sta_slow.txt slow]
    expect {$slacks eq {19.522071622931836 0.33263054363515226}} "gave $slacks"
    return $slacks
}

# The worst setup comes from the slow library and the worst hold from the fast one, and the
# libraries are tried in both orders.
test flow_figures {
    lassign [slacks flow_sta_slow.txt slow] slow_setup slow_hold
    lassign [slacks flow_sta_fast.txt fast] fast_setup fast_hold
    set expected [list "route_violations = 5" "setup_slack_ns = 19.5221" "hold_slack_ns = 0.1188"]
    set lines [flow_figures 3 2 [list $slow_setup $fast_setup] [list $slow_hold $fast_hold]]
    expect {$lines eq $expected} "slow first gave $lines"
    set lines [flow_figures 3 2 [list $fast_setup $slow_setup] [list $fast_hold $slow_hold]]
    expect {$lines eq $expected} "fast first gave $lines"
    join $lines ", "
}

test flow_negative_slack {
    lassign [slacks flow_sta_negative.txt slow] setup hold
    lassign [slacks flow_sta_fast.txt fast] fast_setup fast_hold
    set lines [flow_figures 0 0 [list $fast_setup $setup] [list $fast_hold $hold]]
    set expected [list "route_violations = 0" "setup_slack_ns = -0.2512" "hold_slack_ns = 0.0402"]
    expect {$lines eq $expected} "gave $lines"
    join $lines ", "
}

test flow_no_hold_slack {
    expect_error {slacks flow_sta_no_hold.txt fast} "no hold slack at fast"
}

test flow_huge_slack {
    expect_error {slacks flow_sta_huge.txt slow} "no hold slack at slow"
}

test flow_garbled_slack {
    expect_error {slacks flow_sta_garbled.txt slow} "no setup slack at slow"
}

test flow_nan_slack {
    expect_error {worst_slacks "worst setup NaN\nworst hold 0.33\n" slow} "no setup slack at slow"
}

puts DONE

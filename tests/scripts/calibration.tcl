source [file join [file dirname [info script]] check.tcl]
source benches/calibration/boundary.tcl

set lsb 41.8e-9

# SYNTHETIC AMPLIFIER
# The residual is slope * x + curve * x^2 with x the offset current from the boundary in LSB, so
# its zero is the boundary. The kept code is 16 below the boundary and 17 above it, and its upper
# bits change one LSB either side.
proc synthetic {boundary slope curve current} {
    global lsb currents
    lappend currents [expr {$current / $lsb}]
    set x [expr {$current / $lsb - $boundary}]
    dict create trim_code [expr {min(max(17 + int(floor($x)), 0), 31)}] \
        residual_v [expr {$slope * $x + $curve * $x * $x}]
}

# Runs the boundary search and the codes either side. Returns the boundary in LSB, the two codes
# and the offset currents of the trials in LSB.
proc search {boundary slope curve} {
    global lsb currents
    set currents {}
    set trial [list synthetic $boundary $slope $curve]
    set found [find_boundary $trial $lsb]
    lassign [codes_around $trial $found $lsb] below above
    list [expr {$found / $lsb}] $below $above $currents
}

proc same_currents {currents expected} {
    if {[llength $currents] != [llength $expected]} { return 0 }
    foreach current $currents value $expected {
        if {![near $current $value 1e-9]} { return 0 }
    }
    return 1
}

# LINEAR RESIDUAL
# The secant is exact on a straight residual, and the trials must step half an LSB towards the
# boundary and then sit 0.1 LSB either side of it.
test calibration_linear_above {
    lassign [search 0.3 0.05 0] found below above currents
    expect {[near $found 0.3 1e-9]} "boundary at $found LSB, not 0.3"
    expect {$below == 16 && $above == 17} "codes $below and $above, not 16 and 17"
    expect {[near [lindex $currents 1] 0.5 1e-12]} "second trial at [lindex $currents 1] LSB, not +0.5"
    expect {[same_currents [lrange $currents 3 end] {0.2 0.4}]} "codes read at [lrange $currents 3 end] LSB"
    expect {[llength $currents] == 5} "[llength $currents] trials, not 5"
    format "boundary %.6f LSB, codes %d and %d, trials at %s LSB" $found $below $above $currents
}

test calibration_linear_below {
    lassign [search -0.6 0.05 0] found below above currents
    expect {[near $found -0.6 1e-9]} "boundary at $found LSB, not -0.6"
    expect {$below == 16 && $above == 17} "codes $below and $above, not 16 and 17"
    expect {[near [lindex $currents 1] -0.5 1e-12]} "second trial at [lindex $currents 1] LSB, not -0.5"
    expect {[same_currents [lrange $currents 3 end] {-0.7 -0.5}]} "codes read at [lrange $currents 3 end] LSB"
    format "boundary %.6f LSB, trials at %s LSB" $found $currents
}

# CURVED RESIDUAL
# Both cases put the first two trials at -0.45 and +0.05 LSB from the boundary, in opposite
# order. The second secant must reuse the trial with the smaller residual: it then lands within
# 5e-5 LSB, and with the other one about 5e-4 LSB away.
test calibration_curved_start_closer {
    lassign [search -0.05 0.05 0.01] found below above currents
    expect {[near $found -0.05 1.5e-4]} "boundary at $found LSB, not -0.05"
    expect {$below == 16 && $above == 17} "codes $below and $above, not 16 and 17"
    format "boundary %.6f LSB" $found
}

test calibration_curved_step_closer {
    lassign [search 0.45 0.05 0.01] found below above currents
    expect {[near $found 0.45 1.5e-4]} "boundary at $found LSB, not 0.45"
    expect {$below == 16 && $above == 17} "codes $below and $above, not 16 and 17"
    format "boundary %.6f LSB" $found
}

# SEARCH FAILURES
test calibration_flat_residual {
    expect_error {search 0.3 0 0} "*does not move*"
}

test calibration_upper_bits_step {
    expect_error {search 1.2 0.05 0} "upper bits changed within half an LSB"
}

test calibration_upper_bits_estimate {
    expect_error {search 1.7 0.05 0} "upper bits changed at the first estimate"
}

# GARBLED TRIALS
proc garbled {figures current} { return $figures }

test calibration_trial_no_residual {
    expect_error {find_boundary {garbled {trim_code 16}} $lsb} "no residual_v*"
}

test calibration_trial_nan_residual {
    expect_error {find_boundary {garbled {trim_code 16 residual_v NaN}} $lsb} "residual NaN V*"
}

test calibration_trial_huge_residual {
    expect_error {find_boundary {garbled {trim_code 16 residual_v 1e30}} $lsb} "residual 1e30 V*"
}

test calibration_trial_fractional_code {
    expect_error {find_boundary {garbled {trim_code 16.5 residual_v 0.01}} $lsb} "trim code 16.5*"
}

# GAIN DECK
test calibration_amplifier {
    set pair [amplifier {lsb_current 4.18e-08 gm 3.125e-05}]
    expect {$pair eq {3.125e-05 4.18e-08}} "gave $pair, not gm then LSB current"
    return $pair
}

test calibration_amplifier_negative_gm {
    expect_error {amplifier {gm -3.125e-05 lsb_current 4.18e-08}} "*must both be positive"
}

test calibration_amplifier_zero_lsb {
    expect_error {amplifier {gm 3.125e-05 lsb_current 0}} "*must both be positive"
}

test calibration_amplifier_no_lsb {
    expect_error {amplifier {gm 3.125e-05}} "the gain deck gave no lsb_current"
}

# FIGURES
test calibration_figures {
    set lines [calibration_figures 3.125e-05 4.18e-08 [expr {-0.6 * 4.18e-08}] 16 17]
    set expected [list "lsb_mv = 1.3376" "gm_us = 31.250" "boundary_lsb = -0.6000" "code_below = 16" \
        "code_above = 17" "code_step = 1"]
    expect {$lines eq $expected} "gave $lines"
    join $lines ", "
}

# LOG LINES
# The bench reads each figure from ngspice's log through read_figures.
set env(SIGNOFF_DIR) $scratch
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
source benches/simulate.tcl

test calibration_log {
    set figures [read_figures cal3 [slurp tests/cases/cal_good.log] {trim_code residual_v}]
    expect {[dict get $figures trim_code] == 17 && [dict get $figures residual_v] == -0.00123} \
        "gave $figures"
    return $figures
}

test calibration_log_garbled_residual {
    expect_error {read_figures cal3 [slurp tests/cases/cal_garbled.log] {trim_code residual_v}} \
        "cal3 gave no residual_v*"
}

# WHOLE BENCH
# calibrate.tcl runs against a stand-in for ngspice that answers from the synthetic amplifier,
# so the printed figures and the exit on a broken log are those of the bench itself.
set bin [file join $scratch bin]
write $bin/ngspice "#!/bin/sh\nexec tclsh [file join $root tests scripts ngspice_standin.tcl] \"\$@\"\n"
file attributes $bin/ngspice -permissions 0755

proc bench {settings} {
    global env bin scratch
    set work [file join $scratch calibration]
    file delete -force $work
    file mkdir $work
    set saved [list $env(PATH) $env(SIGNOFF_DIR)]
    set env(PATH) $bin:$env(PATH)
    set env(SIGNOFF_DIR) $work
    set env(NGSPICE_STANDIN) $settings
    set failed [catch {exec tclsh benches/calibration/calibrate.tcl 2>@1} output]
    lassign $saved env(PATH) env(SIGNOFF_DIR)
    list $failed $output
}

test calibration_bench {
    lassign [bench {gm 3.125e-05 lsb 4.18e-08 boundary_lsb 0.3 slope_v 0.05 garble 0}] failed output
    expect {!$failed} "exited with an error: $output"
    set expected "lsb_mv = 1.3376\ngm_us = 31.250\nboundary_lsb = 0.3000\ncode_below = 16\ncode_above = 17\ncode_step = 1\ncal_runs = 5"
    expect {$output eq $expected} "printed $output"
    set currents [lmap current [slurp $scratch/calibration/currents.txt] {expr {$current / 4.18e-08}}]
    expect {[same_currents $currents {0 0.5 0.3 0.2 0.4}]} "trials at $currents LSB"
    string map {\n ", "} $output
}

test calibration_bench_garbled_residual {
    lassign [bench {gm 3.125e-05 lsb 4.18e-08 boundary_lsb 0.3 slope_v 0.05 garble 1}] failed output
    expect {$failed} "exited without an error: $output"
    expect {[string match "calibration: cal1 gave no residual_v*" $output]} "printed $output"
    return $output
}

puts DONE

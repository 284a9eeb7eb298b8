source [file join [file dirname [info script]] check.tcl]
source benches/calibration/boundary.tcl
source benches/calibration/sweep.tcl

# SEEDED HEADER
set corner_header {* fast_hot
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerMOShv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerHBT.lib hbt_bcs
.lib /kit/cornerDIO.lib dio_ff
.option seed=1 
.temp 85}

test decision_header {
    set text [seeded_header $corner_header 12]
    foreach line {
        ".lib /kit/cornerMOSlv.lib mos_ff_mismatch" ".lib /kit/cornerMOShv.lib mos_ff_mismatch"
        ".lib /kit/cornerRES.lib res_bcs_mismatch" ".lib /kit/cornerCAP.lib cap_bcs_mismatch"
        ".lib /kit/cornerHBT.lib hbt_bcs_mismatch" ".lib /kit/cornerDIO.lib dio_ff" ".option seed=12"
    } {
        expect {$line in [split $text \n]} "no line \"$line\" in $text"
    }
    expect {[llength [split $text \n]] == 9} "[llength [split $text \n]] lines, not 9"
    return "seed 12, five sections with mismatch, diodes without"
}

test decision_header_drawn_already {
    expect_error {seeded_header [string map {"mos_ff\n" "mos_ff_mismatch\n"} $corner_header] 3} "*draws mismatch already*"
}

test decision_header_no_seed {
    expect_error {seeded_header [string map {".option seed=1 " ""} $corner_header] 3} "*0 seed lines*"
}

test decision_header_missing_section {
    expect_error {seeded_header [string map {".lib /kit/cornerCAP.lib cap_bcs\n" ""} $corner_header] 3} "*4 model sections*"
}

test decision_header_bad_seed {
    expect_error {seeded_header $corner_header 0} "*no sample number*"
}

# RUN CODES
test decision_codes {
    expect {[code_params 31] eq {b0 1 b1 1 b2 1 b3 1 b4 0 hb 0}} "31 gave [code_params 31]"
    expect {[code_params 32] eq {b0 0 b1 0 b2 0 b3 0 b4 1 hb 1}} "32 gave [code_params 32]"
    expect {[code_params 33] eq {b0 0 b1 0 b2 0 b3 0 b4 1 hb 0}} "33 gave [code_params 33]"
    expect {[code_params 6] eq {b0 1 b1 1 b2 0 b3 0 b4 0 hb 1}} "6 gave [code_params 6]"
    return "31, 32, 33 and 6"
}

test decision_code_out_of_range {
    expect_error {code_params 64} "*no code*"
}

test decision_code_garbled {
    expect_error {code_params 3x} "*no code*"
}

# LONGEST STEP
test decision_longest_first {
    lassign [longest_step {1 -0.9e-3 2 -0.6e-3 3 0.5e-3}] draw step
    expect {$draw == 1 && [near $step 0.9e-3 1e-12]} "draw $draw, step $step"
    format "draw %d, %.2e V" $draw $step
}

test decision_longest_last {
    lassign [longest_step {1 -0.5e-3 2 -0.6e-3 3 0.9e-3}] draw step
    expect {$draw == 3 && [near $step 0.9e-3 1e-12]} "draw $draw, step $step"
    format "draw %d, %.2e V" $draw $step
}

test decision_longest_garbled {
    expect_error {longest_step {1 -0.5e-3 2 nan 3 0.9e-3}} "*no number*"
}

test decision_longest_none {
    expect_error {longest_step {}} "no draws"
}

# DECISION WALK
# The synthetic calibration keeps 16 from the grid step given on, 15 below it, and counts its runs.
proc flip_at {first k} {
    global trials
    lappend trials $k
    expr {$k >= $first ? 16 : 15}
}

proc walk {first reach} {
    global trials
    set trials {}
    lassign [decision_walk [list flip_at $first] $reach 40] codes low high
    list [dict keys $codes] $low $high $trials
}

test decision_walk_up {
    lassign [walk 6 10] steps low high trials
    expect {$low == 5 && $high == 6} "change between $low and $high, not 5 and 6"
    expect {$steps eq [lsort -integer -unique $steps] && [lindex $steps 0] == -5 && [lindex $steps end] == 16} \
        "steps $steps"
    expect {[llength $trials] == 22} "[llength $trials] calibrations, not 22"
    return "steps -5 to 16, change between 5 and 6"
}

test decision_walk_down {
    lassign [walk -3 10] steps low high trials
    expect {$low == -4 && $high == -3} "change between $low and $high, not -4 and -3"
    expect {[lindex $steps 0] == -14 && [lindex $steps end] == 7} "steps $steps"
    expect {[lrange $trials 0 3] eq {0 -1 -2 -3}} "walked $trials"
    expect {[llength $trials] == 22} "[llength $trials] calibrations, not 22"
    return "steps -14 to 7, change between -4 and -3"
}

test decision_walk_no_change {
    expect_error {walk 100 10} "*did not change within 40*"
}

test decision_walk_garbled {
    expect_error {decision_walk {apply {{k} {return 15.5}}} 10 40} "*no code*"
}

# FIGURES
# Points 0.03 mV apart with the change between steps 1 and 2, offsets after trim given.
proc points {offsets} {
    set points {}
    set k 0
    foreach offset $offsets {
        lappend points [list $k [expr {($k - 1.5) * 0.03e-3}] [expr {$k < 2 ? 15 : 16}] $offset]
        incr k
    }
    return $points
}

test decision_figures_known {
    set figures [decision_figures [points {0.8e-3 0.83e-3 -0.3e-3 -0.27e-3}] 1 2]
    expect {[near [dict get $figures decision] 0 1e-12]} "decision [dict get $figures decision]"
    expect {[near [dict get $figures worst] 0.83e-3 1e-12] && [dict get $figures worst_code] == 15} \
        "worst [dict get $figures worst] at [dict get $figures worst_code]"
    expect {[near [dict get $figures spacing] 0.03e-3 1e-12]} "spacing [dict get $figures spacing]"
    expect {[near [dict get $figures below] 0.045e-3 1e-12] && [near [dict get $figures above] 0.045e-3 1e-12]} \
        "reach [dict get $figures below] and [dict get $figures above]"
    return "decision 0, worst 0.83 mV at 15"
}

test decision_figures_worst_other_order {
    set figures [decision_figures [points {0.8e-3 0.3e-3 -0.91e-3 -0.27e-3}] 1 2]
    expect {[near [dict get $figures worst] -0.91e-3 1e-12] && [dict get $figures worst_code] == 16} \
        "worst [dict get $figures worst] at [dict get $figures worst_code]"
    return "worst -0.91 mV at 16"
}

test decision_figures_not_rising {
    set points [points {0.8e-3 0.83e-3 -0.3e-3 -0.27e-3}]
    lset points 2 1 -1e-3
    expect_error {decision_figures $points 1 2} "*does not rise*"
}

test decision_figures_gap {
    set points [points {0.8e-3 0.83e-3 -0.3e-3 -0.27e-3}]
    expect_error {decision_figures [lreplace $points 1 1] 0 2} "*follows*"
}

test decision_figures_garbled {
    expect_error {decision_figures [points {0.8e-3 x -0.3e-3 -0.27e-3}] 1 2} "*no number*"
}

test decision_figures_no_change {
    expect_error {decision_figures [points {0.8e-3 0.83e-3 -0.3e-3 -0.27e-3}] 5 6} "*no point at grid step 5*"
}

puts DONE

# GAIN AND LSB
# Takes gm and lsb_current from the gain deck's figures and returns them as a pair.
proc amplifier {figures} {
    foreach key {gm lsb_current} {
        if {![dict exists $figures $key]} { error "the gain deck gave no $key" }
    }
    set gm [dict get $figures gm]
    set lsb [dict get $figures lsb_current]
    if {![finite $gm] || ![finite $lsb] || $gm <= 0 || $lsb <= 0} {
        error "gm $gm S and LSB current $lsb A must both be positive"
    }
    list $gm $lsb
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# ONE CALIBRATION
# A whole-regulator run of the calibration deck in the global cal_deck with a current into V1.
# Returns its figures trim_code and residual_v.
proc calibrate {current} {
    global cal_deck runs
    incr runs
    set body [regsub -line {^\.param ios=.*$} $cal_deck ".param ios=$current"]
    simulate cal$runs $body {trim_code residual_v} 1
}

# ONE TRIAL
# trial is a command prefix that takes the offset current in A and returns the figures trim_code
# and residual_v of one whole calibration. Returns the code and the residual as a pair.
proc trial_point {trial current} {
    set figures [{*}$trial $current]
    foreach key {trim_code residual_v} {
        if {![dict exists $figures $key]} { error "no $key at an offset current of $current A" }
    }
    set code [dict get $figures trim_code]
    set residual [dict get $figures residual_v]
    if {![finite $code] || $code != floor($code) || $code < 0 || $code > 31} {
        error "trim code $code at an offset current of $current A is no code"
    }
    # V1 - VR cannot leave the supply, so anything beyond 10 V is a broken measurement
    if {![finite $residual] || abs($residual) > 10} {
        error "residual $residual V at an offset current of $current A is no voltage"
    }
    list [expr {int($code)}] $residual
}

# BOUNDARY
# V1 - VR before the last strobe falls to zero where bit 0 changes, and the upper bits hold for an
# LSB either side of it, so a secant on that residual finds the boundary. The first step goes half
# an LSB towards it. Returns the offset current of the boundary in A.
proc find_boundary {trial lsb} {
    lassign [trial_point $trial 0] code r0
    set upper [expr {$code >> 1}]
    set i0 0.0
    set i1 [expr {($r0 > 0 ? -0.5 : 0.5) * $lsb}]
    lassign [trial_point $trial $i1] code r1
    if {$code >> 1 != $upper} { error "upper bits changed within half an LSB" }

    set i2 [secant $i0 $r0 $i1 $r1]
    lassign [trial_point $trial $i2] code r2
    if {$code >> 1 != $upper} { error "upper bits changed at the first estimate" }

    # keep the point closer to zero residual with the new one
    if {abs($r0) < abs($r1)} {
        set i1 $i0
        set r1 $r0
    }
    secant $i2 $r2 $i1 $r1
}

proc secant {i0 r0 i1 r1} {
    if {$r1 == $r0} { error "the residual does not move with the offset current" }
    expr {$i0 - $r0 * ($i1 - $i0) / ($r1 - $r0)}
}

# CODES 0.1 LSB EITHER SIDE
proc codes_around {trial boundary lsb} {
    set below [lindex [trial_point $trial [expr {$boundary - 0.1 * $lsb}]] 0]
    set above [lindex [trial_point $trial [expr {$boundary + 0.1 * $lsb}]] 0]
    list $below $above
}

# FIGURES
proc calibration_figures {gm lsb boundary below above} {
    list [format "lsb_mv = %.4f" [expr {$lsb / $gm * 1e3}]] \
        [format "gm_us = %.3f" [expr {$gm * 1e6}]] \
        [format "boundary_lsb = %.4f" [expr {$boundary / $lsb}]] \
        [format "code_below = %d" $below] \
        [format "code_above = %d" $above] \
        [format "code_step = %d" [expr {$above - $below}]]
}

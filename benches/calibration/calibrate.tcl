source [file join [pwd] benches/simulate.tcl]

set gain_deck [slurp $root/benches/calibration/gain.sp]
set cal_deck [slurp $root/benches/calibration/cal.sp]
set runs 0

proc calibrate {current} {
    global cal_deck runs
    incr runs
    set body [regsub -line {^\.param ios=.*$} $cal_deck ".param ios=$current"]
    return [simulate cal$runs $body {trim_code residual_v} 1]
}

if {[catch {
    # GAIN AND LSB
    set amplifier [simulate gain $gain_deck {gm lsb_current}]
    set gm [dict get $amplifier gm]
    set lsb [dict get $amplifier lsb_current]
    if {$gm <= 0 || $lsb <= 0} { error "gm $gm S and LSB current $lsb A must both be positive" }

    # BOUNDARY
    # V1 - VD before the last strobe falls to zero where bit 0 changes, and the upper bits hold
    # for an LSB either side of it, so a secant on that residual finds the boundary. The first
    # step goes half an LSB towards it.
    set first [calibrate 0]
    set r0 [dict get $first residual_v]
    set upper [expr {int([dict get $first trim_code]) >> 1}]
    set i0 0.0
    set i1 [expr {($r0 > 0 ? -0.5 : 0.5) * $lsb}]
    set second [calibrate $i1]
    set r1 [dict get $second residual_v]
    if {(int([dict get $second trim_code]) >> 1) != $upper} { error "upper bits changed within half an LSB" }
    for {set pass 0} {$pass < 2} {incr pass} {
        if {$r1 == $r0} { error "the residual does not move with the offset current" }
        set estimate [expr {$i0 - $r0 * ($i1 - $i0) / ($r1 - $r0)}]
        if {$pass == 1} break
        set third [calibrate $estimate]
        if {(int([dict get $third trim_code]) >> 1) != $upper} { error "upper bits changed at the first estimate" }
        # keep the point closer to zero residual with the new one
        if {abs($r0) < abs($r1)} { set i1 $i0; set r1 $r0 }
        set i0 $estimate
        set r0 [dict get $third residual_v]
    }

    # CODES 0.1 LSB EITHER SIDE
    set below [dict get [calibrate [expr {$estimate - 0.1 * $lsb}]] trim_code]
    set above [dict get [calibrate [expr {$estimate + 0.1 * $lsb}]] trim_code]
} message]} {
    puts stderr "calibration: $message"
    exit 1
}

puts [format "lsb_mv = %.4f" [expr {$lsb / $gm * 1e3}]]
puts [format "gm_us = %.3f" [expr {$gm * 1e6}]]
puts [format "boundary_lsb = %.4f" [expr {$estimate / $lsb}]]
puts [format "code_below = %d" [expr {int($below)}]]
puts [format "code_above = %d" [expr {int($above)}]]
puts [format "code_step = %d" [expr {int($above) - int($below)}]]
puts "cal_runs = $runs"

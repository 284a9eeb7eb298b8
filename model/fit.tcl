# NELDER-MEAD
# Minimises the command prefix cost over a parameter list, from x0 with the given steps, for a
# fixed number of iterations.
proc nelder_mead {cost x0 steps iterations} {
    set cost [list evaluate $cost]
    set n [llength $x0]
    set simplex [list $x0]
    for {set i 0} {$i < $n} {incr i} {
        set x $x0
        lset x $i [expr {[lindex $x $i] + [lindex $steps $i]}]
        lappend simplex $x
    }
    set values {}
    foreach x $simplex { lappend values [{*}$cost $x] }

    for {set k 0} {$k < $iterations} {incr k} {
        # order
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set best [lindex $simplex 0]
        set worst [lindex $simplex end]

        # centroid of all but the worst
        set centre {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach x [lrange $simplex 0 end-1] { set sum [expr {$sum + [lindex $x $j]}] }
            lappend centre [expr {$sum / $n}]
        }

        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [{*}$cost $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [{*}$cost $expanded]
            if {$fe < $fr} {
                lset simplex end $expanded; lset values end $fe
            } else {
                lset simplex end $reflected; lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset simplex end $reflected; lset values end $fr
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [{*}$cost $contracted]
            if {$fc < [lindex $values end]} {
                lset simplex end $contracted; lset values end $fc
            } else {
                # shrink towards the best
                for {set i 1} {$i <= $n} {incr i} {
                    set x [lmap b $best y [lindex $simplex $i] {expr {0.5 * ($b + $y)}}]
                    lset simplex $i $x
                    lset values $i [{*}$cost $x]
                }
            }
        }
    }
    set order [lsort -real -indices $values]
    return [list [lindex $simplex [lindex $order 0]] [lindex $values [lindex $order 0]]]
}

# A cost that is no number stops the fit, so that a broken run never passes for a poor one.
proc evaluate {cost x} {
    set value [{*}$cost $x]
    if {![string is double -strict $value] || $value != $value} { error "the cost at $x is no number: $value" }
    return $value
}

# COMPLEX ARITHMETIC
# A complex number is a pair {re im}.
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0.0} { error "complex division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc carg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}

# MAIN PATH
# G(s) = g0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)), fitted on the complex log of the measured one
proc path {g0 f1 fz f2 f} {
    set num [list 1.0 [expr {$f / $fz}]]
    set den [cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
    set value [cdiv $num $den]
    list [expr {$g0 * [lindex $value 0]}] [expr {$g0 * [lindex $value 1]}]
}

proc path_cost {g0 points x} {
    lassign $x l1 lz l2
    set sum 0.0
    foreach {f measured} $points {
        set ratio [cdiv [path $g0 [expr {10 ** $l1}] [expr {10 ** $lz}] [expr {10 ** $l2}] $f] $measured]
        set sum [expr {$sum + log([cabs $ratio]) ** 2 + [carg $ratio] ** 2}]
    }
    return $sum
}

# GATE NODE
# VG to ground with VOUT held, against VSG, from a flat list of VSG and capacitance pairs; straight
# between the points and flat beyond the ends, as in the model
proc gate_capacitance {table vsg} {
    foreach {v0 c0} [lrange $table 0 1] break
    if {$vsg <= $v0} { return $c0 }
    foreach {v1 c1} [lrange $table 2 end] {
        if {$vsg <= $v1} { return [expr {$c0 + ($c1 - $c0) * ($vsg - $v0) / ($v1 - $v0)}] }
        set v0 $v1; set c0 $c1
    }
    return $c0
}

proc gate_table {p} {
    set table {}
    for {set k 0} {[dict exists $p [format gate_vsg_%02d $k]]} {incr k} {
        lappend table [dict get $p [format gate_vsg_%02d $k]] [dict get $p [format gate_c_%02d $k]]
    }
    return $table
}

# VOUT of the gate deck less its operating point: a parabola of 5 ns pieces from 200 ns, held
# after 80 ns; a step in 150 ns, held; a fall of 150 mV in a given time; or an output whose slope
# grows steadily
proc drive {shape t} {
    lassign $shape kind value
    set x [expr {max($t - 200e-9, 0.0)}]
    switch $kind {
        hold - lift { return [expr {$value * min($x, 150e-9) / 150e-9}] }
        slow { return [expr {-0.15 * min($x, $value) / $value}] }
        climb { return [expr {-0.5 * $value * $x * $x}] }
    }
    set x [expr {min($x, 80e-9)}]
    set k [expr {int($x / 5e-9)}]
    if {$k >= 16} { return [expr {-0.5 * $value * 6400e-18}] }
    set a [expr {-0.5 * $value * ($k * 5e-9) ** 2}]
    set b [expr {-0.5 * $value * (($k + 1) * 5e-9) ** 2}]
    expr {$a + ($b - $a) * ($x - $k * 5e-9) / 5e-9}
}

# DETECTORS
# A detector's input is the output's slope through two lags. Under a slope that grows as
# rate * x from zero, that input is rate * y(x), with y as below.
proc lagged_ramp {rate tau_in tau x} {
    if {abs($tau_in - $tau) < 1e-3 * max($tau_in, $tau)} {
        set tau [expr {0.5 * ($tau_in + $tau)}]
        return [expr {$rate * ($x - 2 * $tau + ($x + 2 * $tau) * exp(-$x / $tau))}]
    }
    expr {$rate * ($x - $tau_in - $tau
        + ($tau_in ** 2 * exp(-$x / $tau_in) - $tau ** 2 * exp(-$x / $tau)) / ($tau_in - $tau))}
}

# The dead zone is the input at the onset found in the gate deck, taken through the detector's
# own lags so that it does not depend on how fast the onset run steepened.
proc dead_zone {p side onset} {
    lassign $onset rate time
    set tau [dict get $p ${side}_tau]
    set tau_in [expr {$side eq "rise" ? [dict get $p rise_tau_in] : $tau}]
    lagged_ramp $rate $tau_in $tau [expr {max($time - 200e-9, 0.0)}]
}

# The gate node alone, as the model integrates it (the main path, two lags on the slope, a dead
# zone and a limit for each detector), with VOUT driven and VSG starting at vsg0. Returns VG less
# its operating point at the sample times.
proc gate_response {p shape vsg0 times} {
    global pi vdd
    set dt [expr {[lindex $shape 0] eq "parabola" ? 0.2e-9 : 1e-9}]
    set steps [expr {int(([lindex $times end] - 200e-9) / $dt) + 1}]
    set y1 0.0; set y2 0.0; set dvg 0.0; set slope 0.0; set vo 0.0
    set a1 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p1] * $dt)}]
    set a2 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p2] * $dt)}]
    set kz [expr {1.0 / (2 * $pi * [dict get $p f_z] * $dt)}]
    set fd [expr {1.0 - exp(-$dt / [dict get $p fall_tau])}]
    set ri [expr {1.0 - exp(-$dt / [dict get $p rise_tau_in])}]
    set rd [expr {1.0 - exp(-$dt / [dict get $p rise_tau])}]
    foreach key {fall_gain fall_th fall_max rise_gain rise_th rise_max} { set $key [dict get $p $key] }
    set fall1 0.0; set fall2 0.0; set rise1 0.0; set rise2 0.0
    set sink [dict get $p i_sink]; set source [expr {-[dict get $p i_source]}]
    set g [dict get $p g_loop]; set cm [dict get $p c_miller]
    set gvg [dict get $p g_vg]; set table [gate_table $p]
    set floor [expr {$vsg0 - $vdd}]
    set out {}
    set next 0
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {200e-9 + $k * $dt}]
        while {$next < [llength $times] && [lindex $times $next] <= $t + 1e-13} {
            lappend out $dvg
            incr next
        }
        set last $y1
        set y1 [expr {min(max($y1 + ($g * (-$vo) - $y1) * $a1, $source), $sink)}]
        set y2 [expr {min(max($y2 + ($y1 + ($y1 - $last) * $kz - $y2) * $a2, $source), $sink)}]
        set fall1 [expr {$fall1 + (-$slope - $fall1) * $fd}]
        set fall2 [expr {$fall2 + ($fall1 - $fall2) * $fd}]
        set rise1 [expr {$rise1 + ($slope - $rise1) * $ri}]
        set rise2 [expr {$rise2 + ($rise1 - $rise2) * $rd}]
        set sinking [expr {min(max($fall_gain * ($fall2 - $fall_th), 0.0), $fall_max)}]
        set sourcing [expr {min(max($rise_gain * ($rise2 - $rise_th), 0.0), $rise_max)}]
        set igate [expr {$y2 + $sinking - $sourcing + $gvg * $dvg}]
        set new [drive $shape [expr {$t + $dt}]]
        set step [expr {$new - $vo}]
        set cvg [gate_capacitance $table [expr {$vsg0 - $dvg}]]
        # VG stops at the rails
        set dvg [expr {min(max($dvg + ($cm * $step - $igate * $dt) / $cvg, $floor), $vsg0)}]
        set vo $new
        set slope [expr {$step / $dt}]
    }
    return $out
}

# Squared error of VG over the runs, with the named parameters set from x (log10 of each), the
# dead zone following the lags, and each lag kept between 1 ns and 3 us.
proc gate_cost {p side onset names measured x} {
    foreach name $names value $x {
        if {[string match *_tau* $name] && ($value < -9.0 || $value > -5.52)} { return 1e9 }
        dict set p $name [expr {10 ** $value}]
    }
    dict set p ${side}_th [dead_zone $p $side $onset]
    set sum 0.0
    foreach {shape vsg0 times values} $measured {
        foreach m [gate_response $p $shape $vsg0 $times] v $values { set sum [expr {$sum + ($m - $v) ** 2}] }
    }
    return $sum
}

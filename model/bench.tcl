source [file join [pwd] benches/simulate.tcl]
source [file join [pwd] model/fit.tcl]

set vdd $env(SIGNOFF_VDD)
set pi 3.14159265358979

proc deck {name} {
    global root
    return [slurp [file join $root model blocks $name.sp]]
}

# lines of numbers that a deck echoed under a tag, as lists of the given length
proc rows {text tag count} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $tag && [llength $line] == $count + 1} {
            set values [lrange $line 1 end]
            foreach value $values {
                if {![string is double -strict $value]} { error "unparsed line: $line" }
            }
            lappend found $values
        }
    }
    if {![llength $found]} { error "no $tag lines" }
    return $found
}

proc table {path} {
    set found {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[string is double -strict [lindex $line 0]]} { lappend found $line }
    }
    if {![llength $found]} { error "$path holds no data" }
    return $found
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

# DETECTORS
# VOUT of the gate deck, from its operating point: a parabola of 5 ns pieces from 200 ns, held
# after 80 ns, or a step in 150 ns, held
proc drive {shape t} {
    lassign $shape kind value
    if {$kind eq "hold"} {
        return [expr {$value * min(max($t - 200e-9, 0.0), 150e-9) / 150e-9}]
    }
    if {$kind eq "slow"} {
        return [expr {-0.15 * min(max($t - 200e-9, 0.0), $value) / $value}]
    }
    set acc $value
    set x [expr {min(max($t - 200e-9, 0.0), 80e-9)}]
    set k [expr {int($x / 5e-9)}]
    if {$k >= 16} { return [expr {-0.5 * $acc * 6400e-18}] }
    set a [expr {-0.5 * $acc * ($k * 5e-9) ** 2}]
    set b [expr {-0.5 * $acc * (($k + 1) * 5e-9) ** 2}]
    expr {$a + ($b - $a) * ($x - $k * 5e-9) / 5e-9}
}

# The gate node alone, as the model integrates it (two lags on the slope, a dead zone, a
# limit), with VOUT driven and the main path following it. Returns VG less its operating
# point at the sample times.
proc gate_response {p shape times} {
    global pi
    set dt 0.2e-9
    set steps [expr {int(([lindex $times end] - 200e-9) / $dt) + 1}]
    set y1 0.0; set y2 0.0; set dvg 0.0; set slope 0.0; set vo 0.0
    set a1 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p1] * $dt)}]
    set a2 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p2] * $dt)}]
    set kz [expr {1.0 / (2 * $pi * [dict get $p f_z] * $dt)}]
    set fd [expr {1.0 - exp(-$dt / [dict get $p fall_tau])}]
    set rd [expr {1.0 - exp(-$dt / [dict get $p rise_tau])}]
    foreach key {fall_gain fall_th fall_max rise_gain rise_th rise_max} { set $key [dict get $p $key] }
    set fall1 0.0; set fall2 0.0; set rise1 0.0; set rise2 0.0
    set sink [dict get $p i_sink]; set source [expr {-[dict get $p i_source]}]
    set g [dict get $p g_loop]; set cvg [dict get $p c_vg]; set cm [dict get $p c_miller]
    set gvg [dict get $p g_vg]; set ceiling [dict get $p vsg_op]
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
        set rise1 [expr {$rise1 + ($slope - $rise1) * $rd}]
        set rise2 [expr {$rise2 + ($rise1 - $rise2) * $rd}]
        set sinking [expr {min(max($fall_gain * ($fall2 - $fall_th), 0.0), $fall_max)}]
        set sourcing [expr {min(max($rise_gain * ($rise2 - $rise_th), 0.0), $rise_max)}]
        set igate [expr {$y2 + $sinking - $sourcing + $gvg * $dvg}]
        set new [drive $shape [expr {$t + $dt}]]
        set step [expr {$new - $vo}]
        # VG stops at VIN
        set dvg [expr {min($dvg + ($cm * $step - $igate * $dt) / $cvg, $ceiling)}]
        set vo $new
        set slope [expr {$step / $dt}]
    }
    return $out
}

# squared error of VG over the runs, with the named parameters set from x (log10 unless "th")
proc gate_cost {p names measured x} {
    foreach name $names value $x {
        if {[string match *_th $name]} {
            if {$value < 0} { return 1e9 }
            dict set p $name [expr {$value * 1e6}]
        } else {
            dict set p $name [expr {10 ** $value}]
        }
    }
    set sum 0.0
    foreach {shape times values} $measured {
        foreach m [gate_response $p $shape $times] v $values { set sum [expr {$sum + ($m - $v) ** 2}] }
    }
    return $sum
}

if {[catch {
    set p [dict create]

    # PASS
    set currents {100u 200u 500u 1m 2m 5m 10m 15m 20m 25m 30m 35m 40m 45m 50m 60m 70m}
    set pass [simulate pass [deck pass] [concat [lmap c $currents {string cat vg_ $c}] \
        {vl_100u vl_1m vl_10m vl_50m ron}]]
    set k 0
    foreach c $currents {
        dict set p [format pass_vsg_%02d $k] [expr {$vdd - [dict get $pass vg_$c]}]
        incr k
    }
    dict set p pass_ron [dict get $pass ron]
    # the same currents with VOUT at 1.0 V need less VSG
    set shift 0.0
    foreach key {100u 1m 10m 50m} {
        set shift [expr {$shift + ([dict get $pass vl_$key] - [dict get $pass vg_$key]) / 0.2 / 4}]
    }
    dict set p pass_dibl $shift
    dict set p pass_vsd [expr {$vdd - 1.2}]

    # LOOP
    set loop [simulate loop_ac [deck loop_ac] {vg_op vout_op beta c_vg g_vg c_vout c_miller}]
    dict set p beta [dict get $loop beta]
    dict set p c_vg [dict get $loop c_vg]
    dict set p g_vg [dict get $loop g_vg]
    dict set p c_vout [dict get $loop c_vout]
    dict set p c_miller [expr {abs([dict get $loop c_miller])}]
    # current into VG against VOUT, less the Miller capacitor's own share
    set points {}
    foreach row [table [file join $work gate_vout_ac.txt]] {
        lassign $row f re - im
        if {$f > 8e6} break
        set w [expr {2 * $pi * $f}]
        set total [cmul [list $re $im] [list [dict get $p g_vg] [expr {$w * [dict get $p c_vg]}]]]
        lappend points $f [list [lindex $total 0] [expr {[lindex $total 1] - $w * [dict get $p c_miller]}]]
    }
    set g0 [cabs [lindex $points 1]]
    lassign [nelder_mead [list path_cost $g0 $points] {3.0 5.3 6.7} {0.3 0.3 0.3} 300] best residue
    lassign $best l1 lz l2
    dict set p g_loop $g0
    dict set p f_p1 [expr {10 ** $l1}]
    dict set p f_z [expr {10 ** $lz}]
    dict set p f_p2 [expr {10 ** $l2}]
    set path_fit_error [expr {sqrt($residue / ([llength $points] / 2))}]

    # GATE
    # The slew limits come first, from the held step; the detectors are then fitted on the
    # parabolas and the slow fall with the limits in place.
    set text [run_deck gate_tran [deck gate_tran]]
    dict set p vsg_op [expr {$vdd - [dict get $loop vg_op]}]
    foreach side {fall rise} { foreach key {gain th tau max} { dict set p ${side}_$key 0.0 } }
    dict set p fall_tau 1e-8
    dict set p rise_tau 1e-8
    set runs {fall {} rise {} sink {} source {}}
    foreach tag {ramp slow hold} {
        foreach row [rows $text $tag 3] {
            lassign $row value t vg
            switch $tag {
                ramp { set run [expr {$value > 0 ? "fall" : "rise"}] }
                slow { set run fall }
                hold { set run [expr {$value < 0 ? "sink" : "source"}] }
            }
            set shape [list [expr {$tag eq "ramp" ? "parabola" : $tag}] $value]
            dict lappend runs $run [list $shape $t [expr {$vg - [dict get $loop vg_op]}]]
        }
    }
    foreach run {fall rise sink source} {
        set measured {}
        foreach shape [lsort -unique [lmap row [dict get $runs $run] {lindex $row 0}]] {
            set rows [lsearch -all -inline -index 0 [dict get $runs $run] $shape]
            lappend measured $shape [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]
        }
        if {[llength $measured] == 0} { error "gate_tran gave no $run runs" }
        dict set runs $run $measured
    }

    # the slew limits from VG's slope late in the held step, where the detectors are idle
    foreach limit {sink source} {
        lassign [dict get $runs $limit] shape times values
        set early [lsearch -exact $times 900e-9]
        set late [lsearch -exact $times 1.7e-6]
        if {$early < 0 || $late < 0} { error "gate_tran gave no held $limit samples" }
        set slope [expr {([lindex $values $late] - [lindex $values $early]) / 8e-7}]
        # the driver's conductance to VIN takes its share of the limit, as in the model
        set vsg [expr {[dict get $p vsg_op] - ([lindex $values $late] + [lindex $values $early]) / 2}]
        set share [expr {[dict get $p g_vg] * $vsg}]
        dict set p i_$limit [expr {abs($slope) * [dict get $p c_vg] + ($limit eq "sink" ? $share : -$share)}]
    }

    # the fall detector's dead zone is the slope at its onset; the rest is fitted
    set onset [rows $text onset 1]
    dict set p fall_th [lindex $onset 0 0]
    foreach side {fall rise} keys {{gain tau max} {gain th tau max}} start {{-9.2 -7.2 -3.9} {-9.2 1.5 -7.9 -4.1}} \
        steps {{0.3 0.3 0.2} {0.3 0.3 0.3 0.2}} {
        set names [lmap key $keys {string cat ${side}_ $key}]
        lassign [nelder_mead [list gate_cost $p $names [dict get $runs $side]] $start $steps 150] best residue
        foreach name $names value $best {
            dict set p $name [expr {[string match *_th $name] ? $value * 1e6 : 10 ** $value}]
        }
        set ${side}_fit_mv [expr {sqrt($residue / ([llength [concat {*}[lmap {a b c} [dict get $runs $side] {set c}]]])) * 1e3}]
    }
    dict unset p vsg_op

    # DAC
    set dac [simulate dac [deck dac] {zero_v code16_v code31_v code0_v}]
    # the residual at FB is VREF - V(FB), and a higher code lowers it
    set lsb [expr {([dict get $dac code0_v] - [dict get $dac code31_v]) / 31.0}]
    if {$lsb <= 0} { error "a higher code must lower V1: LSB $lsb V" }
    dict set p lsb $lsb
    dict set p half_cell [expr {[dict get $dac zero_v] - [dict get $dac code16_v]}]
    dict set p offset [expr {[dict get $dac code16_v] + 0.5 * $lsb}]

    # SOFT-START, BIAS, SUPPLY MONITOR
    dict set p tau_ss [dict get [simulate softstart [deck softstart] {tau_ss}] tau_ss]
    dict set p t_bias [dict get [simulate bias [deck bias] {t_bias}] t_bias]
    set monitor [simulate supgood [deck supgood] {vin_on vin_off vddd_on vddd_off}]
    foreach key {vin_on vin_off vddd_on vddd_off} { dict set p $key [dict get $monitor $key] }

    # LINE AND SUPPLY CURRENT
    dict set p psr_1k_db [dict get [simulate psr [deck psr] {psr_1k_db}] psr_1k_db]
    dict set p vin_nom $vdd
    set supply [simulate supply [deck supply] {iq_run i_off}]
    dict set p iq_run [dict get $supply iq_run]
    dict set p iq_cal [dict get $supply iq_run]
    dict set p i_off [dict get $supply i_off]

    # PARAMETER FILE
    set handle [open [file join $work thuvel_model.params] w]
    dict for {key value} $p { puts $handle [format "%s %.6e" $key $value] }
    close $handle

    # MODEL ON THE LOAD STEP
    set build [file join $work loadstep_tb]
    exec -ignorestderr iverilog -g2012 -o $build -Ploadstep_tb.PARAM_FILE="[file join $work thuvel_model.params]" \
        -Ploadstep_tb.WAVE="[file join $work loadstep_model.txt]" -Ploadstep_tb.VDD=$vdd \
        $root/model/loadstep_tb.sv $root/model/thuvel_model.sv $root/rtl/thuvel_ctrl.sv
    set log [file join $work loadstep_model.log]
    if {[catch {exec vvp -n $build >& $log}]} { error "the model failed on the load step, see $log" }
    set text [slurp $log]
    if {![regexp -line {^model_undershoot_mv = (\S+)$} $text -> model_undershoot]} {
        error "the model printed no undershoot, see $log"
    }

    # TRANSISTORS ON THE LOAD STEP
    set transistors [simulate loadstep [slurp $root/benches/loadstep.sp] {undershoot_mv}]
    set undershoot [dict get $transistors undershoot_mv]
} message]} {
    puts stderr "model: $message"
    puts stderr $::errorInfo
    exit 1
}

dict for {key value} $p { puts [format "param_%s = %.6g" $key $value] }
puts [format "path_fit_error = %.3f" $path_fit_error]
puts [format "fall_fit_mv = %.2f" $fall_fit_mv]
puts [format "rise_fit_mv = %.2f" $rise_fit_mv]
puts [format "transistor_undershoot_mv = %.2f" $undershoot]
puts [format "model_undershoot_mv = %.2f" $model_undershoot]
puts [format "undershoot_error_pct = %.2f" [expr {abs($model_undershoot - $undershoot) / $undershoot * 100}]]

source [file join [pwd] benches/simulate.tcl]
source [file join [pwd] model/fit.tcl]

set vdd $env(SIGNOFF_VDD)
set pi 3.14159265358979

proc deck {name} {
    global root
    return [slurp [file join $root model blocks $name.sp]]
}

# lines of numbers that a deck wrote or echoed, as lists
proc rows {text tag} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $tag && [llength $line] > 1} {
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

# PASS DEVICE
# I = Is ln^2(1 + exp((VSG - Vt) / 2nUT)), fitted on log current
proc ekv {is vt nut vsg} {
    set x [expr {($vsg - $vt) / (2.0 * $nut)}]
    set l [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
    expr {$is * $l * $l}
}

proc pass_cost {points x} {
    lassign $x log_is vt nut
    if {$nut <= 0.005} { return 1e9 }
    set sum 0.0
    foreach {vsg current} $points {
        set sum [expr {$sum + (log([ekv [expr {exp($log_is)}] $vt $nut $vsg]) - log($current)) ** 2}]
    }
    return $sum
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
# The gate node alone, as the model integrates it, with VOUT ramped from its operating point and
# the main path following it. Returns VG less its operating point at the sample times.
proc gate_response {p rate gain threshold tau limit times} {
    global pi
    set dt 0.1e-9
    set y1 0.0; set y2 0.0; set current 0.0; set dvg 0.0; set slope 0.0
    set vo 0.0
    set a1 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p1] * $dt)}]
    set a2 [expr {1.0 - exp(-2 * $pi * [dict get $p f_p2] * $dt)}]
    set kz [expr {1.0 / (2 * $pi * [dict get $p f_z] * $dt)}]
    set ad [expr {1.0 - exp(-$dt / $tau)}]
    set sink [dict get $p i_sink]; set source [expr {-[dict get $p i_source]}]
    set g [dict get $p g_loop]; set cvg [dict get $p c_vg]; set cm [dict get $p c_miller]
    set gvg [dict get $p g_vg]
    set out {}
    set next 0
    set sign [expr {$rate < 0 ? -1.0 : 1.0}]
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {200e-9 + $k * $dt}]
        while {$next < [llength $times] && [lindex $times $next] <= $t + 1e-13} {
            lappend out $dvg
            incr next
        }
        set last $y1
        set y1 [expr {min(max($y1 + ($g * (-$vo) - $y1) * $a1, $source), $sink)}]
        set y2 [expr {min(max($y2 + ($y1 + ($y1 - $last) * $kz - $y2) * $a2, $source), $sink)}]
        set drive [expr {$sign * $slope - $threshold}]
        set target [expr {$drive > 0 ? min($gain * $drive, $limit) : 0.0}]
        set current [expr {$current + ($target - $current) * $ad}]
        # the fall detector sinks, the rise detector sources
        set igate [expr {$y2 + ($rate < 0 ? $current : -$current) + $gvg * $dvg}]
        set step [expr {$t < 260e-9 - 1e-13 ? $rate * $dt : 0.0}]
        set change [expr {($cm * $step - $igate * $dt) / $cvg}]
        set vo [expr {$vo + $step}]
        set dvg [expr {$dvg + $change}]
        set slope [expr {$step / $dt}]
    }
    return $out
}

proc detector_cost {p measured x} {
    lassign $x log_gain threshold log_tau log_limit
    if {$threshold < 0} { return 1e9 }
    set sum 0.0
    foreach {rate times values} $measured {
        set model [gate_response $p $rate [expr {10 ** $log_gain}] [expr {$threshold * 1e6}] \
            [expr {10 ** $log_tau}] [expr {10 ** $log_limit}] $times]
        foreach m $model v $values { set sum [expr {$sum + ($m - $v) ** 2}] }
    }
    return $sum
}

if {[catch {
    set p [dict create]

    # PASS
    set pass [simulate pass [deck pass] {vg_100u vg_1m vg_10m vg_50m ron}]
    set points {}
    foreach key {vg_100u vg_1m vg_10m vg_50m} current {100e-6 1e-3 10e-3 50e-3} {
        lappend points [expr {$vdd - [dict get $pass $key]}] $current
    }
    lassign [nelder_mead [list pass_cost $points] [list [expr {log(0.3)}] 0.5 0.04] {0.5 0.05 0.01} 400] best residue
    lassign $best log_is vt nut
    dict set p pass_is [expr {exp($log_is)}]
    dict set p pass_vt $vt
    dict set p pass_nut $nut
    dict set p pass_ron [dict get $pass ron]
    set pass_fit_error [expr {sqrt($residue / 4) * 100}]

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
    set text [run_deck gate_tran [deck gate_tran]]
    foreach key {sink_slope source_slope} {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value]} { error "gate_tran gave no $key" }
        set $key $value
    }
    dict set p i_sink [expr {abs($sink_slope) * [dict get $p c_vg]}]
    dict set p i_source [expr {abs($source_slope) * [dict get $p c_vg]}]
    set fall {}
    set rise {}
    foreach rate {-3e6 -8e6 3e6 8e6} {
        set times {}
        set values {}
        foreach row [rows $text ramp] {
            lassign $row r t vg
            if {$r == $rate} {
                lappend times $t
                lappend values [expr {$vg - [dict get $loop vg_op]}]
            }
        }
        if {$rate < 0} { lappend fall $rate $times $values } else { lappend rise $rate $times $values }
    }
    foreach side {fall rise} {
        lassign [nelder_mead [list detector_cost $p [set $side]] {-10.5 1.0 -8.3 -3.7} {0.3 0.5 0.3 0.3} 200] best residue
        lassign $best log_gain threshold log_tau log_limit
        dict set p ${side}_gain [expr {10 ** $log_gain}]
        dict set p ${side}_th [expr {$threshold * 1e6}]
        dict set p ${side}_tau [expr {10 ** $log_tau}]
        dict set p ${side}_max [expr {10 ** $log_limit}]
        set ${side}_fit_mv [expr {sqrt($residue / 22) * 1e3}]
    }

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
    exec iverilog -g2012 -o $build -Ploadstep_tb.PARAMS="[file join $work thuvel_model.params]" \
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
    exit 1
}

dict for {key value} $p { puts [format "param_%s = %.6g" $key $value] }
puts [format "pass_fit_error_pct = %.2f" $pass_fit_error]
puts [format "path_fit_error = %.3f" $path_fit_error]
puts [format "fall_fit_mv = %.2f" $fall_fit_mv]
puts [format "rise_fit_mv = %.2f" $rise_fit_mv]
puts [format "transistor_undershoot_mv = %.2f" $undershoot]
puts [format "model_undershoot_mv = %.2f" $model_undershoot]
puts [format "undershoot_error_pct = %.2f" [expr {abs($model_undershoot - $undershoot) / $undershoot * 100}]]

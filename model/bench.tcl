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

# time spent in each phase, ms
set phase_ms {}
set mark [clock milliseconds]
proc lap {phase} {
    global phase_ms mark
    dict incr phase_ms $phase [expr {[clock milliseconds] - $mark}]
    set mark [clock milliseconds]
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
    lap blocks
    dict set p beta [dict get $loop beta]
    dict set p g_vg [dict get $loop g_vg]
    dict set p c_vout [dict get $loop c_vout]
    dict set p c_miller [expr {abs([dict get $loop c_miller])}]
    # gate capacitance at 100 uA, 1, 5, 20 and 50 mA, against the pass device's VSG at each load
    set c_vg [dict get $loop c_vg]
    set gate [list [list 100e-6 $c_vg] {*}[rows [slurp [file join $work loop_ac.log]] gate 2]]
    set k 0
    foreach row $gate load {100e-6 1e-3 5e-3 20e-3 50e-3} index {0 3 5 8 14} {
        if {$row eq "" || abs([lindex $row 0] / $load - 1) > 1e-6} { error "loop_ac gave no gate capacitance at $load A" }
        dict set p [format gate_vsg_%02d $k] [dict get $p [format pass_vsg_%02d $index]]
        dict set p [format gate_c_%02d $k] [lindex $row 1]
        incr k
    }
    # current into VG against VOUT, less the Miller capacitor's own share
    set points {}
    foreach row [table [file join $work gate_vout_ac.txt]] {
        lassign $row f re - im
        if {$f > 8e6} break
        set w [expr {2 * $pi * $f}]
        set total [cmul [list $re $im] [list [dict get $p g_vg] [expr {$w * $c_vg}]]]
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
    # The slew limits come first, from the held steps; the detectors are then fitted with the
    # limits in place, the fall detector from 100 uA and the rise detector from 50 mA, where a
    # load step and its release begin.
    lap fits
    set text [run_deck gate_tran [deck gate_tran]]
    lap blocks
    foreach side {fall rise} { foreach key {gain th tau max} { dict set p ${side}_$key 0.0 } }
    dict set p fall_tau 1e-8
    dict set p rise_tau 1e-8
    dict set p rise_tau_in 1e-8
    # runs as lists of shape, VSG at rest, sample times and VG less its value at rest
    set records {}
    foreach tag {ramp slow hold lift climb} {
        foreach row [rows $text $tag 3] {
            lassign $row value t vg
            switch $tag {
                ramp { set run [expr {$value > 0 ? "fall" : "rise"}] }
                slow { set run fall }
                hold { set run [expr {$value < 0 ? "sink" : "source"}] }
                default { set run rise }
            }
            dict lappend records $run [list [list [expr {$tag eq "ramp" ? "parabola" : $tag}] $value] $t $vg]
        }
    }
    set runs {}
    foreach run {fall rise sink source} {
        if {![dict exists $records $run]} { error "gate_tran gave no $run runs" }
        set measured {}
        foreach shape [lsort -unique [lmap row [dict get $records $run] {lindex $row 0}]] {
            set rows [lsearch -all -inline -index 0 [dict get $records $run] $shape]
            set times [lmap row $rows {lindex $row 1}]
            if {[lindex $times 0] != 200e-9} { error "gate_tran: the $shape run does not start at its rest" }
            set rest [lindex $rows 0 2]
            lappend measured $shape [expr {$vdd - $rest}] $times [lmap row $rows {expr {[lindex $row 2] - $rest}}]
        }
        dict set runs $run $measured
    }

    # The slew limits from VG's slope late in the held steps, where the detectors are idle. The
    # source is read before VG nears VIN.
    foreach limit {sink source} end {1.7e-6 1.3e-6} {
        lassign [dict get $runs $limit] shape vsg0 times values
        set early [lsearch -exact $times 900e-9]
        set late [lsearch -exact $times $end]
        if {$early < 0 || $late < 0} { error "gate_tran gave no held $limit samples" }
        set slope [expr {([lindex $values $late] - [lindex $values $early]) / ($end - 900e-9)}]
        # the driver's conductance to VIN takes its share of the limit, as in the model
        set vsg [expr {$vsg0 - ([lindex $values $late] + [lindex $values $early]) / 2}]
        set share [expr {[dict get $p g_vg] * $vsg}]
        set capacitance [gate_capacitance [gate_table $p] $vsg]
        dict set p i_$limit [expr {abs($slope) * $capacitance + ($limit eq "sink" ? $share : -$share)}]
    }

    # Each detector's dead zone is its input at the onset that the gate deck found, under an
    # output whose slope grows by 0.1 V/us each us; the gain, the lags and the limit are fitted.
    # A detector that never turned on in that run gets the run's top slope as its dead zone.
    set notes {}
    foreach side {fall rise} node {DX DH} keys {{gain tau max} {gain tau_in tau max}} \
        start {{-9.2 -7.2 -3.9} {-9.2 -6.3 -8.0 -4.0}} steps {{0.3 0.3 0.2} {0.3 0.3 0.3 0.2}} {
        set found [rows $text ${side}_onset 2]
        if {[llength $found] != 1} { error "gate_tran gave [llength $found] $side onsets" }
        lassign [lindex $found 0] turned time
        set onset [list 0.1e12 $time]
        if {!$turned} {
            lappend notes [format "the %s detector did not turn on in its onset run (%s never reached its\
                level up to %.3f V/us), so its dead zone is set at that slope" $side $node \
                [expr {0.1e12 * ($time - 200e-9) * 1e-6}]]
        }
        set names [lmap key $keys {string cat ${side}_ $key}]
        lassign [nelder_mead [list gate_cost $p $side $onset $names [dict get $runs $side]] \
            $start $steps 150] best residue
        foreach name $names value $best { dict set p $name [expr {10 ** $value}] }
        dict set p ${side}_th [dead_zone $p $side $onset]
        set count [llength [concat {*}[lmap {shape vsg0 times values} [dict get $runs $side] {set values}]]]
        set ${side}_fit_mv [expr {sqrt($residue / $count) * 1e3}]
        set ${side}_onset_found $turned
    }
    lap fits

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

    # LIGHT-LOAD AND SUPPLY FLAGS
    # The flag benches themselves: the load ramp's thresholds and the delay of a step across them,
    # and the supply flag's trips on a slow VIN ramp with the monitor released.
    set flag [simulate llsense [slurp $root/benches/llsense_tb.sp] {rise_threshold_ma fall_threshold_ma delay_heavy_us}]
    dict set p ll_rise [expr {[dict get $flag rise_threshold_ma] * 1e-3}]
    dict set p ll_fall [expr {[dict get $flag fall_threshold_ma] * 1e-3}]
    dict set p ll_delay [expr {[dict get $flag delay_heavy_us] * 1e-6}]
    set supply_flag [simulate vinok [slurp $root/benches/vinok_tb.sp] {vin_rise_v vin_fall_v}]
    dict set p vinok_on [dict get $supply_flag vin_rise_v]
    dict set p vinok_off [dict get $supply_flag vin_fall_v]

    # RESIDUAL COMPARATOR
    # Its own benches at this corner: the trips at +0.5 and -0.5 LSB after auto-zero, from which the
    # window is their half-distance and the offset the negative of their centre (the model adds
    # the offset to REFI - FB), and the rms noise of one decision estimated from .noise. The +-1.5
    # LSB threshold is 2.7 times the window, the ratio that the rcomp_window bench reads in the loop
    # (2.4 to 3.0 over the corners).
    set trips [simulate rcomp_error [slurp $root/benches/rcomp_error.sp] {trip_plus_mv trip_minus_mv}]
    set plus [expr {[dict get $trips trip_plus_mv] * 1e-3}]
    set minus [expr {[dict get $trips trip_minus_mv] * 1e-3}]
    if {$plus <= $minus} { error "the +0.5 LSB trip $plus V lies below the -0.5 LSB trip $minus V" }
    dict set p rcomp_window [expr {($plus - $minus) / 2.0}]
    dict set p rcomp_wide [expr {2.7 * ($plus - $minus) / 2.0}]
    dict set p rcomp_offset [expr {-($plus + $minus) / 2.0}]
    set noise [simulate rcomp_noise [slurp $root/benches/rcomp_noise.sp] {noise_uv}]
    dict set p rcomp_noise [expr {[dict get $noise noise_uv] * 1e-6}]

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
    lap blocks

    # MODEL ON THE LOAD STEP
    set build [file join $work loadstep_tb]
    exec -ignorestderr iverilog -g2012 -o $build -Ploadstep_tb.PARAM_FILE="[file join $work thuvel_model.params]" \
        -Ploadstep_tb.WAVE="[file join $work loadstep_model.txt]" -Ploadstep_tb.VDD=$vdd \
        $root/model/loadstep_tb.sv $root/model/thuvel_model.sv $root/rtl/thuvel_ctrl.sv
    set log [file join $work loadstep_model.log]
    if {[catch {exec vvp -n $build >& $log}]} { error "the model failed on the load step, see $log" }
    set text [slurp $log]
    set model {}
    foreach key {undershoot_mv release_overshoot_mv release_dip_mv} {
        if {![regexp -line "^model_$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "the model printed no $key, see $log"
        }
        dict set model $key $value
    }
    lap model

    # TRANSISTORS ON THE LOAD STEP
    set transistors [simulate loadstep [slurp $root/benches/loadstep.sp] {undershoot_mv release_overshoot_mv release_dip_mv}]
    lap transistors
} message]} {
    puts stderr "model: $message"
    puts stderr $::errorInfo
    exit 1
}

foreach note $notes { puts "note: $note" }
dict for {key value} $p { puts [format "param_%s = %.6g" $key $value] }
puts [format "path_fit_error = %.3f" $path_fit_error]
puts [format "fall_fit_mv = %.2f" $fall_fit_mv]
puts [format "rise_fit_mv = %.2f" $rise_fit_mv]
puts [format "fall_onset_found = %d" $fall_onset_found]
puts [format "rise_onset_found = %d" $rise_onset_found]
foreach {figure key} {undershoot undershoot_mv overshoot release_overshoot_mv dip release_dip_mv} {
    set measured [dict get $transistors $key]
    set modelled [dict get $model $key]
    puts [format "transistor_%s = %.2f" $key $measured]
    puts [format "model_%s = %.2f" $key $modelled]
    puts [format "%s_error_pct = %.2f" $figure [expr {abs($modelled - $measured) / $measured * 100}]]
}
dict for {phase elapsed} $phase_ms { puts [format "%s_time_s = %.1f" $phase [expr {$elapsed / 1000.0}]] }

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config tests/thuvel_tests.toml

# LISTED MISSES
set misses {}
set handle [open tests/misses.txt]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $handle

set passed 0
set failed 0
set listed 0
proc report {name ok detail} {
    global passed failed listed misses
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
        if {[dict exists $misses $name]} { puts "     $name passes but is still listed in tests/misses.txt" }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "MISS $name (listed: [dict get $misses $name]): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# FIGURES OF ONE BENCH RUN
# Runs the bench through signoff sim and reads the "name = value" lines that its deck echoed.
proc bench_figures {config bench corner} {
    set out build/tests/$bench.$corner
    if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out 2>@1} output]} {
        error "signoff sim $bench failed: [lindex [split $output \n] 0]"
    }
    set log $out/spec/$bench/$corner/run.log
    if {![file exists $log]} { error "no run log at $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} { error "$bench: unreadable value '$value' for $key" }
            dict set figures $key $value
        }
    }
    return $figures
}

proc need {figures keys} {
    foreach key $keys {
        if {![dict exists $figures $key]} { error "figure $key missing" }
    }
}

# SEARCH TEST
if {[catch {exec tclsh tests/search/run.tcl 2>@1} output]} {
    report search 0 [lindex [split [string trim $output] \n] end-1]
} else {
    report search 1 [lindex [split [string trim $output] \n] end]
}

# CONTROLLER IN D_COSIM
if {[catch {
    set f [bench_figures $config ctrl_tb tt]
    need $f {trim ready_us outputs_high_off break_before_make_us}
    set ok [expr {[dict get $f trim] == 21 && abs([dict get $f ready_us] - 155.5) < 0.1
                  && [dict get $f outputs_high_off] == 0 && [dict get $f break_before_make_us] > 0.5}]
    report ctrl_cosim $ok "trim [dict get $f trim], READY at [dict get $f ready_us] us"
} message]} { report ctrl_cosim 0 $message }

# SUPPLY ORDER
foreach bench {vin_late vddd_late en_high} {
    if {[catch {
        set f [bench_figures $config $bench tt]
        need $f {vref_dev_mv vref_lowest_v vout_max_v vout_final_v vout_at_ready_v ready_us}
        set final [dict get $f vout_final_v]
        set ok [expr {[dict get $f vref_dev_mv] <= 1.0 && [dict get $f vref_lowest_v] > 0.4
                      && [dict get $f vout_max_v] <= 1.212
                      && $final >= 1.188 && $final <= 1.212
                      && abs([dict get $f vout_at_ready_v] - $final) <= 0.01 * $final}]
        report supply_$bench $ok [format "VREF moved %.3f mV while off, lowest %.3f V, highest VOUT %.4f V, READY at %.1f us with VOUT %.4f V, final %.4f V" \
            [dict get $f vref_dev_mv] [dict get $f vref_lowest_v] [dict get $f vout_max_v] [dict get $f ready_us] [dict get $f vout_at_ready_v] $final]
    } message]} { report supply_$bench 0 $message }
}
if {[catch {
    set f [bench_figures $config vin_loss tt]
    need $f {ready_us ready_low_us ready_max_without_vin_v}
    set ok [expr {[dict get $f ready_max_without_vin_v] < 0.1}]
    report supply_vin_loss $ok [format "READY at %.1f us, low at %.1f us, highest READY without VIN %.3f V" \
        [dict get $f ready_us] [dict get $f ready_low_us] [dict get $f ready_max_without_vin_v]]
} message]} { report supply_vin_loss 0 $message }

# BLOCK BENCHES
# Each block's own bench at the three corners, held to the block's requirements. The supply
# monitor's 2 uA budget is set at 2.5 V, so it is held at tt alone.
proc within {value low high} { expr {$value >= $low && $value <= $high} }
set block_checks {
    comp_tb {decisions_ok delay_ns ioff_na cin_ff kickback_peak_mv}
        {[dict get $f decisions_ok] == 6 && [dict get $f delay_ns] < 200 && [dict get $f ioff_na] < 10
         && [dict get $f cin_ff] < 60 && [dict get $f kickback_peak_mv] < 1}
    supgood_tb {vin_rise_v vin_fall_v vddd_rise_v ivin_ua rstb_vin_off_v edges_100us edges_10ms}
        {[within [dict get $f vin_rise_v] 1.55 1.75] && [within [dict get $f vin_fall_v] 1.0 1.40]
         && [within [dict get $f vddd_rise_v] 0.6 1.0] && ($corner ne "tt" || [dict get $f ivin_ua] <= 2)
         && [dict get $f rstb_vin_off_v] < 0.1 && [dict get $f edges_100us] == 1 && [dict get $f edges_10ms] == 1}
    lshift_tb {y_forced_v yb_forced_v y_vddd_off_v ydn_vin_off_v up_rise_ns up_fall_ns istatic_na}
        {[dict get $f y_forced_v] < 0.1 && [dict get $f yb_forced_v] > 1.3 && [dict get $f y_vddd_off_v] < 0.1
         && [dict get $f ydn_vin_off_v] < 0.1 && [dict get $f up_rise_ns] < 50 && [dict get $f up_fall_ns] < 50
         && [dict get $f istatic_na] < 10}
    softstart_tb {tau_us refi_run_error_mv}
        {[within [dict get $f tau_us] 5 12] && [dict get $f refi_run_error_mv] < 0.05}
    bias_tb {itail_1v4_change_pct iunit_1v4_change_pct ibias3_1v4_change_pct}
        {abs([dict get $f itail_1v4_change_pct]) < 5 && abs([dict get $f iunit_1v4_change_pct]) < 5
         && abs([dict get $f ibias3_1v4_change_pct]) < 5}
}
foreach {bench keys condition} $block_checks {
    foreach corner {tt slow_cold fast_hot} {
        if {[catch {
            set f [bench_figures $config $bench $corner]
            need $f $keys
            set detail {}
            foreach key $keys { lappend detail "$key [dict get $f $key]" }
            report $bench.$corner [expr $condition] [join $detail ", "]
        } message]} { report $bench.$corner 0 $message }
    }
}

# CALIBRATION STEP
if {[catch {exec tclsh tests/calibration/run.tcl 2>@1} output]} {
    report calibration_step 0 [lindex [split [string trim $output] \n] end-1]
} else {
    report calibration_step 1 [lindex [split [string trim $output] \n] end]
}

puts "listed misses: $listed"
puts "$passed passed, [expr {$failed + $listed}] failed"
exit [expr {$failed > 0}]

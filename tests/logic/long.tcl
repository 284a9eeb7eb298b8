#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. icarus.tcl]

set bench_name logic-long
set build build/logic_long
file mkdir $build

if {[catch {exec iverilog -V 2>@1} version] ||
    ![regexp {Icarus Verilog version (\d+)} $version -> major] || $major < 13} {
    stop "Icarus Verilog 13 or later is needed: [lindex [split $version \n] 0]"
}

# one image a tracking period
set sources {tests/logic/long_tb.sv model/thuvel_model.sv rtl/thuvel_ctrl.sv}
foreach period {65536 40} {
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -Itests/logic \
                    -Plong_tb.RECAL_PERIOD=$period -o $build/long_$period.vvp {*}$sources 2>@1} output]} {
        puts $output
        stop "iverilog failed"
    }
}

set runs {
    vin_sag_1s               65536
    drift_up_20_periods      65536
    random_edges_10000_steps 40
}

# A run that ends without its own verdict line counts as failed.
set passed 0
set failed 0
foreach {name period} $runs {
    set log [file join $build $name.log]
    set start [clock milliseconds]
    set status [catch {exec vvp -n $build/long_$period.vvp +case=$name > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set handle [open $log]
    set text [read $handle]
    close $handle
    set verdict FAIL
    foreach line [split $text \n] {
        if {[string match "NOTE *" $line] || [string match "FAIL *" $line]} { puts $line }
        if {[string match "PASS $name" $line]} { set verdict PASS }
        if {[string match "FAIL $name*" $line]} { set verdict FAIL }
    }
    if {$status} {
        puts "vvp ended with an error: $message"
        set verdict FAIL
    }
    puts [format "%s %s at a period of %d clocks, %.0f s" $verdict $name $period $seconds]
    if {$verdict eq "PASS"} { incr passed } else { incr failed }
}

puts "long runs: $passed passed, $failed failed"
exit [expr {$failed > 0}]

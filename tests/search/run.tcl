#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set build build/ctrl/search
set image $build/search_tb.vvp
set passed 0
set failed 0

proc result {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc summary {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Runs a command and returns its exit status and its output.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            set code -1
        }
    }
    return [list $code $output]
}

# COMPILE

file mkdir $build
lassign [run iverilog -g2012 -Wall -Wno-timescale -o $image \
             tests/search/search_tb.sv rtl/thuvel_ctrl.sv] code output
if {$code != 0} {
    puts $output
    result compile 0 "iverilog exited with $code"
    summary
}
result compile 1

# SEARCH AND SEQUENCE

lassign [run vvp -n $image +settings=tests/cases/search_sweep.txt] code output
set done 0
foreach line [split $output "\n"] {
    if {[regexp {^(PASS|FAIL) ([a-z0-9_]+)(: (.*))?$} $line -> verdict name -> detail]} {
        result $name [expr {$verdict eq "PASS"}] $detail
    } elseif {[regexp {^[a-z0-9_]+ = \S+$} $line]} {
        puts $line
    } elseif {[string match "DONE *" $line]} {
        set done 1
    }
}
result search_run [expr {$code == 0 && $done}] "vvp exited with $code before the end"

# BAD SETTINGS
# The test must stop with an error, never sweep on defaults.

foreach {name settings} {
    garbled_settings tests/cases/search_garbled.txt
    missing_settings tests/search/absent.txt
} {
    lassign [run vvp -n $image +settings=$settings] code output
    set stopped [expr {$code != 0 && [string match "*ERROR*" $output]}]
    result $name $stopped "vvp exited with $code on $settings"
}

summary

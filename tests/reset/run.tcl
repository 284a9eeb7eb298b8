#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

if {[info exists env(SIGNOFF_DIR)]} {
    set build $env(SIGNOFF_DIR)
} else {
    set build build/reset
}
set image [file join $build reset_tb.vvp]
set log [file join $build reset_tb.log]

proc stop {message} {
    puts stderr "reset: $message"
    exit 1
}

# COMPILE
# Icarus 13 or later: the bench uses SystemVerilog that Debian's Icarus 12 rejects.
if {[catch {exec iverilog -V 2>@1} version] ||
    ![regexp {Icarus Verilog version (\d+)} $version -> major] || $major < 13} {
    stop "Icarus Verilog 13 or later is needed: [lindex [split $version \n] 0]"
}

file mkdir $build
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image \
                tests/reset/reset_tb.sv rtl/thuvel_ctrl.sv 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}

# RUN

set status [catch {exec vvp -n $image > $log 2>@1} message]
set handle [open $log]
set text [read $handle]
close $handle
if {$status} {
    puts $text
    stop "vvp failed: $message"
}

# Each scenario prints its own count of unknown output bits, which must add up to the total.
set scenarios 0
set sum 0
foreach line [split $text \n] {
    if {[regexp {^(\S+)\s+unknown output bits (\d+) \(mask ([01]+)\)$} $line -> name bits mask]} {
        incr scenarios
        incr sum $bits
        if {$bits > 0} { puts $line }
    }
}
if {![regexp -line {^scenarios = (\d+)$} $text -> expected] ||
    ![regexp -line {^unknown_outputs = (\d+)$} $text -> unknown]} {
    puts $text
    stop "the test ended without its counts, see $log"
}
if {$scenarios != $expected || $unknown != $sum} {
    stop "$scenarios of $expected scenarios reported, $sum unknown bits against a total of $unknown"
}

puts "scenarios: $scenarios, each watching 15 output bits"
puts "unknown_outputs = $unknown"

#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

if {[info exists env(SIGNOFF_DIR)]} {
    set build $env(SIGNOFF_DIR)
} else {
    set build build/logic
}
set image [file join $build logic_tb.vvp]
set log [file join $build logic_tb.log]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# COMPILE
# Icarus 13 or later: the bench uses SystemVerilog that Debian's Icarus 12 rejects.
if {[catch {exec iverilog -V 2>@1} version] ||
    ![regexp {Icarus Verilog version (\d+)} $version -> major] || $major < 13} {
    stop "Icarus Verilog 13 or later is needed: [lindex [split $version \n] 0]"
}

# The model is compiled as it stands in the tree, with the controller it instantiates.
file mkdir $build
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image \
                tests/logic/logic_tb.sv model/thuvel_model.sv rtl/thuvel_ctrl.sv 2>@1} output]} {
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

set passed 0
set failed 0
foreach line [split $text \n] {
    if {[string match "PASS *" $line]} {
        incr passed
    } elseif {[string match "FAIL *" $line]} {
        incr failed
        puts $line
    }
}

# The counts must be printed by the bench and agree with its case lines.
if {![regexp -line {^cases = (\d+)$} $text -> cases] ||
    ![regexp -line {^failures = (\d+)$} $text -> failures]} {
    puts $text
    stop "the bench ended without its counts, see $log"
}
if {$cases != $passed + $failed || $failures != $failed} {
    stop "counts $cases cases and $failures failures against $passed PASS and $failed FAIL lines"
}

puts "cases = $cases"
puts "failures = $failures"

#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. icarus.tcl]

set text [icarus_run reset {tests/reset/reset_tb.sv rtl/thuvel_ctrl.sv}]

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
    stop "the test ended without its counts, see its log in the run folder"
}
if {$scenarios != $expected || $unknown != $sum} {
    stop "$scenarios of $expected scenarios reported, $sum unknown bits against a total of $unknown"
}

puts "scenarios: $scenarios, each watching 19 output bits"
puts "unknown_outputs = $unknown"

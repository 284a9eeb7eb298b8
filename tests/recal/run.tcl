#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. icarus.tcl]

set text [icarus_run recal {tests/recal/recal_tb.sv rtl/thuvel_ctrl.sv}]

foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} { puts $line }
}
if {![regexp -line {^cases = (\d+)$} $text -> cases] ||
    ![regexp -line {^checks = (\d+)$} $text -> checks] ||
    ![regexp -line {^failures = (\d+)$} $text -> failures]} {
    puts $text
    stop "the test ended without its counts, see its log in the run folder"
}

puts "checks: $checks"
puts "cases = $cases"
puts "failures = $failures"

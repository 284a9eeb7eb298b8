#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. icarus.tcl]

# The model is compiled as it stands in the tree, with the controller it instantiates. The
# bench includes its shared parts from tests/logic.
set text [icarus_run logic {-Itests/logic tests/logic/logic_tb.sv model/thuvel_model.sv rtl/thuvel_ctrl.sv}]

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
    stop "the bench ended without its counts, see its log in the run folder"
}
if {$cases != $passed + $failed || $failures != $failed} {
    stop "counts $cases cases and $failures failures against $passed PASS and $failed FAIL lines"
}

puts "cases = $cases"
puts "failures = $failures"

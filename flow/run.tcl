set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
source [file join $root flow reports.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { fail "missing $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
set flow_home $::env(FLOW_HOME)

# STOCK FLOW
# Every run starts from an empty build/flow and works inside it, so no stale
# result is measured and nothing lands in FLOW_HOME or in flow/.
file delete -force $work
file mkdir $work
cd $work

set variant base
set make [list make -f $flow_home/Makefile \
  DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=2 finish]

set start [clock seconds]
if {[catch {exec {*}$make >& $work/flow.log}]} {
  puts stderr [exec tail -n 40 $work/flow.log]
  fail "the stock flow failed, see build/flow/flow.log"
}
puts "flow took [expr {[clock seconds] - $start}] s"

set design thuvel_ctrl
set results $work/results/ihp-sg13g2/$design/$variant
set reports $work/reports/ihp-sg13g2/$design/$variant
set logs $work/logs/ihp-sg13g2/$design/$variant

# ROUTING VIOLATIONS
# drt_antennas.log is only checked for, because it lists only the nets that break the rule.
set drc_report [read_text $reports/5_route_drc.rpt]
set route_log [read_text $logs/5_2_route.log]
if {[catch {drc_violations $drc_report $route_log} drc]} { fail $drc }
read_text $reports/drt_antennas.log
if {[catch {antenna_violations $route_log} antenna]} { fail $antenna }

# TIMING
# Each library is loaded alone on the routed netlist and its extracted
# parasitics, with the committed SDC and its derate.
set platform $flow_home/platforms/ihp-sg13g2/lib
set libraries [dict create \
  slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib]

set timing {
  read_liberty $::env(THUVEL_LIB)
  read_verilog $::env(THUVEL_RESULTS)/6_final.v
  link_design thuvel_ctrl
  read_spef $::env(THUVEL_RESULTS)/6_final.spef
  set ::clock_tree_built 1
  read_sdc $::env(THUVEL_SDC)
  if {![check_setup -verbose]} { error "unconstrained or unclocked paths" }
  report_checks -path_delay max -format full_clock_expanded
  report_checks -path_delay min -format full_clock_expanded
  puts "worst setup [worst_slack -max]"
  puts "worst hold [worst_slack -min]"
}

set setup {}
set hold {}
dict for {corner library} $libraries {
  set ::env(THUVEL_LIB) $library
  set ::env(THUVEL_RESULTS) $results
  set ::env(THUVEL_SDC) $root/flow/thuvel_ctrl.sdc
  set log $work/timing_$corner.log
  set failed [catch {exec sta -no_init -no_splash -exit /dev/stdin << $timing 2>@1} output]
  set channel [open $log w]
  puts $channel $output
  close $channel
  if {$failed} { fail "OpenSTA failed at $corner, see build/flow/timing_$corner.log" }
  if {[catch {worst_slacks $output $corner} slacks]} { fail $slacks }
  lappend setup [lindex $slacks 0]
  lappend hold [lindex $slacks 1]
  puts [format "%s: setup slack %.4f ns, hold slack %.4f ns" $corner [lindex $setup end] [lindex $hold end]]
}

# FIGURES
puts [join [flow_figures $drc $antenna $setup $hold] \n]

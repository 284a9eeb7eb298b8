set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]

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
# The router writes its report even when it is empty, and its log ends with
# the count, so both must agree.
set drc [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read_text $logs/5_2_route.log]]
if {![llength $counts]} { fail "no violation count in 5_2_route.log" }
if {[lindex $counts end] != $drc} {
  fail "5_route_drc.rpt lists $drc violations, 5_2_route.log counts [lindex $counts end]"
}

# The antenna report lists only the nets that break the rule, so the count is
# taken from the check's summary line, the last one in the router's log.
read_text $reports/drt_antennas.log
set found [regexp -all -inline {ANT-0002\] Found (\d+) net violations} [read_text $logs/5_2_route.log]]
if {![llength $found]} { fail "no antenna check in 5_2_route.log" }
set antenna [lindex $found end]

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
  foreach check {setup hold} {
    if {![regexp -line "^worst $check (\\S+)$" $output -> slack] || ![string is double -strict $slack]
        || abs($slack) > 1e6} {
      fail "no $check slack at $corner"
    }
    lappend $check $slack
  }
  puts [format "%s: setup slack %.4f ns, hold slack %.4f ns" $corner [lindex $setup end] [lindex $hold end]]
}

# FIGURES
puts "route_violations = [expr {$drc + $antenna}]"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]   ;# level shifter input, 10 fF

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, which is the
# bare clock until the tree is built.
set outside [at_mean_arrival clk]
set budget 500

# comp and rcomp settle in the clock before their strobe edge
set strobed [get_ports {comp rcomp}]
set_input_delay {*}$outside -max $budget $strobed
set_input_delay {*}$outside -min 0 $strobed

# level shifters into the analog switches
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en, rstb, ll and vinok are asynchronous to clk and land on two-stage
# synchronisers, so they keep a bound on their wire and logic delay and no hold
# check. ll and vinok also clear the sticky flag latch directly, and the same
# bound holds on that path's recovery check.
set asynchronous [get_ports {en rstb ll vinok}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

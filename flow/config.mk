FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME   = thuvel_ctrl
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/thuvel_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/thuvel_ctrl.sdc

# The stock flow unsets SDC_FILE before the hooks of the tree stage run, so
# the constraints are passed to the POST_CTS_TCL hook under their own name.
export THUVEL_SDC    = $(FLOW_DIR)/thuvel_ctrl.sdc

# LIBRARIES
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too, so clusters stay at
# 8 sinks and the root gets buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair waits for the tree, so that the port budgets are measured
# against the built tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# FILL, WITHOUT DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

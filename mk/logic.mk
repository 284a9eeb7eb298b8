# LOGIC BENCH AND RESET TEST
# Each compiles the controller and the model from the tree into build/, outside signoff.

.PHONY: logic logic-long reset

logic:
	tclsh tests/logic/run.tcl

# tracking at the product period, a 1 s sag and a 20-period drift, and 10,000 steps of random
# edges at the bench period, outside CI
logic-long:
	tclsh tests/logic/long.tcl

reset:
	tclsh tests/reset/run.tcl

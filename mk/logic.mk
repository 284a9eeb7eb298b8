# LOGIC BENCH AND RESET TEST
# Both compile the controller and the model from the tree into build/, outside signoff.

.PHONY: logic reset

logic:
	tclsh tests/logic/run.tcl

reset:
	tclsh tests/reset/run.tcl

# Controller through the stock OpenROAD flow, with its slack and violations
.PHONY: flow

flow:
	tclsh flow/run.tcl

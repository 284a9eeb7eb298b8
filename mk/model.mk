# MODEL
# offset sweep through the model's calibration, too long for CI; writes doc/offset_sweep.csv
.PHONY: offset-sweep

offset-sweep: model/offset_sweep_tb.sv model/thuvel_model.sv rtl/thuvel_ctrl.sv
	mkdir -p build/sweep
	iverilog -g2012 -o build/sweep/sweep -Poffset_sweep_tb.RESULT=\"$(CURDIR)/doc/offset_sweep.csv\" $^
	vvp -n build/sweep/sweep | tee build/sweep/sweep.log
	grep -q '^misses = ' build/sweep/sweep.log

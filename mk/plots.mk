# DATASHEET PLOTS
# Run make plots without -j, because every bench run below already takes two cores.
PLOT_RUNS   := build/plots
PLOT_SIM    := set -o pipefail; signoff sim $(CONFIG) -j 2
PLOT_NEEDS  := $(CTRL_LIBRARY) build/layout/ea.gds $(wildcard spice/*.sp) benches/core_pins.inc
PLOT_STYLE  := doc/plots/style.gp
PLOT_FILES  := $(addprefix doc/plots/,psr.png loop.png enable.png offset.png dropout.png loadstep.png)

# the real-number model's load-step curve at tt: time in s, VOUT in V
LOADSTEP_MODEL ?= $(PLOT_RUNS)/model/spec/model/tt/loadstep_model.txt

.PHONY: plots

plots: $(PLOT_FILES) doc/ea_layout.png

# BENCH RUNS
$(PLOT_RUNS)/psr.done: benches/psr.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) psr --corner tt --at vdd=1.8,2.5,3.3 --out $(PLOT_RUNS)/psr | tee $(PLOT_RUNS)/psr.log
	touch $@

$(PLOT_RUNS)/stab.done: benches/stab.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) stab --corner tt --at iload=100u,50m --out $(PLOT_RUNS)/stab | tee $(PLOT_RUNS)/stab.log
	touch $@

# the nominal run draws the enable sequence, the 20 samples the trimmed offsets
$(PLOT_RUNS)/enable.done: benches/enable.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) enable --corner tt --samples 20 --out $(PLOT_RUNS)/enable | tee $(PLOT_RUNS)/enable.log
	touch $@

$(PLOT_RUNS)/offset_raw.done: benches/offset_raw.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) offset_raw --corner tt --samples 20 --out $(PLOT_RUNS)/offset_raw | tee $(PLOT_RUNS)/offset_raw.log
	touch $@

$(PLOT_RUNS)/dropout.done: benches/dropout.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) dropout --corner tt,slow_cold --out $(PLOT_RUNS)/dropout | tee $(PLOT_RUNS)/dropout.log
	touch $@

$(PLOT_RUNS)/loadstep.done: benches/loadstep.sp $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) loadstep --corner tt --out $(PLOT_RUNS)/loadstep | tee $(PLOT_RUNS)/loadstep.log
	touch $@

$(PLOT_RUNS)/offset.txt: doc/plots/offsets.tcl $(PLOT_RUNS)/offset_raw.done $(PLOT_RUNS)/enable.done
	tclsh $< $(PLOT_RUNS)/offset_raw/spec/offset_raw $(PLOT_RUNS)/enable/spec/enable 20 $@

# the model bench runs the model on the same load step
$(LOADSTEP_MODEL): model/thuvel_model.sv model/bench.tcl model/loadstep_tb.sv $(PLOT_NEEDS)
	mkdir -p $(PLOT_RUNS)
	signoff sim $(CONFIG) model --corner tt --out $(PLOT_RUNS)/model

# PICTURES
# gnuplot skips a missing data file with a warning, so every input is checked first.
PLOT_CHECK = for file in $(1); do test -s $$file || { echo "plots: $$file is missing or empty" >&2; exit 1; }; done

PSR_DATA := $(foreach vin,1.8 2.5 3.3,$(PLOT_RUNS)/psr/spec/psr/tt_vdd_$(vin)/psr.txt)
doc/plots/psr.png: doc/plots/psr.gp $(PLOT_STYLE) $(PLOT_RUNS)/psr.done
	$(call PLOT_CHECK,$(PSR_DATA))
	gnuplot -e "output='$@'; run='psr bench, tt'; files='$(PSR_DATA)'" $<

LOOP_DATA := $(foreach case,cext_0_iload_100u cext_100p_iload_100u cext_0_iload_50m cext_100p_iload_50m,$(PLOT_RUNS)/stab/spec/stab/tt_$(case)/loop.txt)
doc/plots/loop.png: doc/plots/loop.gp $(PLOT_STYLE) $(PLOT_RUNS)/stab.done
	$(call PLOT_CHECK,$(LOOP_DATA))
	gnuplot -e "output='$@'; run='stab bench, tt'; files='$(LOOP_DATA)'" $<

ENABLE_DATA := $(PLOT_RUNS)/enable/spec/enable/tt/enable.txt
doc/plots/enable.png: doc/plots/enable.gp $(PLOT_STYLE) $(PLOT_RUNS)/enable.done
	$(call PLOT_CHECK,$(ENABLE_DATA))
	gnuplot -e "output='$@'; run='enable bench, tt'; data='$(ENABLE_DATA)'" $<

doc/plots/offset.png: doc/plots/offset.gp $(PLOT_STYLE) $(PLOT_RUNS)/offset.txt
	$(call PLOT_CHECK,$(PLOT_RUNS)/offset.txt)
	gnuplot -e "output='$@'; run='offset_raw and enable benches, tt, 20 samples'; data='$(PLOT_RUNS)/offset.txt'" $<

DROPOUT_DATA := $(foreach corner,tt slow_cold,$(PLOT_RUNS)/dropout/spec/dropout/$(corner)/dropout.txt)
doc/plots/dropout.png: doc/plots/dropout.gp $(PLOT_STYLE) $(PLOT_RUNS)/dropout.done
	$(call PLOT_CHECK,$(DROPOUT_DATA))
	gnuplot -e "output='$@'; run='dropout bench, tt and slow_cold'; files='$(DROPOUT_DATA)'" $<

LOADSTEP_DATA := $(PLOT_RUNS)/loadstep/spec/loadstep/tt_cext_0/ls.txt
doc/plots/loadstep.png: doc/plots/loadstep.gp $(PLOT_STYLE) $(PLOT_RUNS)/loadstep.done $(LOADSTEP_MODEL)
	$(call PLOT_CHECK,$(LOADSTEP_DATA) $(LOADSTEP_MODEL))
	gnuplot -e "output='$@'; run='loadstep bench, tt, no external capacitor, and the model'; transistors='$(LOADSTEP_DATA)'; model='$(LOADSTEP_MODEL)'" $<

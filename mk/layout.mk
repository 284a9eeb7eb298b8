# Drawn error amplifier: Magic in batch, then the EXTBlock that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/ea.gds build/extracted/ea_sim.spice

build/layout/ea.gds: layout/ea.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f build/layout/ea.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ea.tcl </dev/null > ea.log 2>&1
	@grep -q "Generating output for cell ea" build/layout/ea.log || { tail -20 build/layout/ea.log; exit 1; }
	@! grep "Couldn't find label" build/layout/ea.log
	$(PYTHON_EXE) layout/extblock.py build/layout/ea.gds

# the netlist the loop benches simulate: signoff's own extraction less the dummies shorted on one net
build/extracted/ea_sim.spice: build/layout/ea.gds layout/shorted.tcl signoff/ea.toml
	signoff extract signoff/ea.toml ea
	tclsh layout/shorted.tcl build/extracted/ea.spice $@

# committed picture of the built layout
layout-png: build/layout/ea.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ea.gds doc/ea_layout.png

# CONTROLLER CO-SIMULATION LIBRARY

CTRL_BUILD   := build/ctrl
CTRL_LIBRARY := $(CTRL_BUILD)/thuvel_ctrl_cosim.so
CTRL_SOURCES := rtl/thuvel_ctrl_cosim.sv rtl/thuvel_ctrl.sv
CTRL_VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: ctrl ctrl-clean

ctrl: $(CTRL_LIBRARY)

# vlnggen works in the current directory and names its output after a .v
# source. With .sv sources only, the name comes out empty (.so and _obj_dir),
# so it runs inside the build folder and the library is renamed afterwards.
$(CTRL_LIBRARY): $(CTRL_SOURCES) mk/ctrl.mk
	mkdir -p $(CTRL_BUILD)
	rm -f $(CTRL_BUILD)/.so
	cd $(CTRL_BUILD) && ngspice -n $(CTRL_VLNGGEN) -- \
	  --top-module thuvel_ctrl_cosim --build-jobs 2 \
	  $(addprefix ../../,$(CTRL_SOURCES)) </dev/null
	mv $(CTRL_BUILD)/.so $@

ctrl-clean:
	rm -rf $(CTRL_BUILD)/_obj_dir $(CTRL_LIBRARY)

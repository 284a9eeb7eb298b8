# CONTROLLER CO-SIMULATION LIBRARIES

CTRL_SOURCES := rtl/thuvel_ctrl_cosim.sv rtl/thuvel_ctrl.sv
CTRL_VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

# the product period, and a short one for the tracking benches
CTRL_LIBRARY       := build/ctrl/thuvel_ctrl_cosim.so
CTRL_SHORT_LIBRARY := build/ctrl_short/thuvel_ctrl_cosim.so
CTRL_SHORT_PERIOD  := 40

.PHONY: ctrl ctrl-clean

ctrl: $(CTRL_LIBRARY) $(CTRL_SHORT_LIBRARY)

# vlnggen works in the current directory and names its output after a .v
# source. With .sv sources only, the name comes out empty (.so and _obj_dir),
# so it runs inside the library's folder and the library is renamed afterwards.
# $(1) holds extra Verilator options.
define ctrl_library
	mkdir -p $(@D)
	rm -f $(@D)/.so
	cd $(@D) && ngspice -n $(CTRL_VLNGGEN) -- \
	  --top-module thuvel_ctrl_cosim --build-jobs 2 $(1) \
	  $(addprefix ../../,$(CTRL_SOURCES)) </dev/null
	mv $(@D)/.so $@
endef

$(CTRL_LIBRARY): $(CTRL_SOURCES) mk/ctrl.mk
	$(call ctrl_library)

$(CTRL_SHORT_LIBRARY): $(CTRL_SOURCES) mk/ctrl.mk
	$(call ctrl_library,-GRECAL_PERIOD=$(CTRL_SHORT_PERIOD))

ctrl-clean:
	rm -rf $(dir $(CTRL_LIBRARY))_obj_dir $(CTRL_LIBRARY)
	rm -rf $(dir $(CTRL_SHORT_LIBRARY))_obj_dir $(CTRL_SHORT_LIBRARY)

# Thuvel build, benches and tests
SHELL  := /bin/bash
CONFIG := signoff/thuvel.toml
CORNER ?= tt
BENCHES := enable offset_raw trimdac stab startup dropout psr loadstep iq linetran stab_vg smallstep \
           recal_steps recal_carry llsense_tb vinok_tb mode_current drift rcomp_error rcomp_noise rcomp_window \
           rcomp_decide rcomp_kick decision v1level_tb

include mk/ctrl.mk
include mk/layout.mk
include mk/flow.mk
include mk/logic.mk
include mk/plots.mk
include mk/model.mk

.PHONY: all test signoff project-tests pending crossings crossings-core enable $(addprefix bench-,$(BENCHES)) clean

all: ctrl layout

# one bench at one corner while designing
$(addprefix bench-,$(BENCHES)): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# enable at typical, printing output, offset and settling time
enable: all
	signoff sim $(CONFIG) enable --corner tt | tee build/enable_tt.log
	@grep -o 'vout_v=[^,]*\|offset_mv=[^,]*\|t_settle_us=[^,]*' build/enable_tt.log

# every configuration in signoff/, the drawn ea first because it is short
CONFIGS := signoff/ea.toml $(CONFIG)

signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

project-tests: all
	tclsh tests/run_all.tcl

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: signoff project-tests pending

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_bcs,ff_wcs
crossings:
	mkdir -p build
	set -o pipefail; signoff sim tests/crossings/crossings.toml comp_tb supgood_tb lshift_tb softstart_tb bias_tb startup \
	  llsense_tb vinok_tb rcomp_noise rcomp_window rcomp_decide rcomp_kick v1level_tb \
	  --corner $(CROSSINGS) -j 2 --out build/crossings | tee build/crossings.log

# the regulation loop's benches at the same crossings, with the drawn ea
crossings-core: all
	mkdir -p build
	set -o pipefail; signoff sim tests/crossings/crossings.toml trimdac stab stab_vg psr loadstep linetran smallstep \
	  --corner $(CROSSINGS) -j 3 --out build/crossings-core | tee build/crossings-core.log

clean:
	rm -rf build

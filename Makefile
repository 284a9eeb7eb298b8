# Thuvel build, benches and tests
SHELL  := /bin/bash
CONFIG := signoff/thuvel.toml
CORNER ?= tt
BENCHES := enable offset_raw trimdac stab startup dropout psr loadstep iq linetran stab_vg smallstep

include mk/ctrl.mk

.PHONY: all test signoff project-tests pending enable $(addprefix bench-,$(BENCHES)) clean

all: ctrl

# one bench at one corner while designing
$(addprefix bench-,$(BENCHES)): bench-%: ctrl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# enable at typical, printing output, offset and settling time
enable: ctrl
	signoff sim $(CONFIG) enable --corner tt | tee build/enable_tt.log
	@grep -o 'vout_v=[^,]*\|offset_mv=[^,]*\|t_settle_us=[^,]*' build/enable_tt.log

signoff: all
	signoff run $(CONFIG)

project-tests: all
	tclsh tests/run_all.tcl

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: signoff project-tests pending

clean:
	rm -rf build

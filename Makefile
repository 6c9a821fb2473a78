# bohea-rail build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ldo_bias ldo_filter ldo_ea ldo_pass
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: all netlists typical tests signoff pending check crossings clean

all: typical

# Netlists from the schematics
netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist build/home/.xschem
	@echo "netlist: $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1 \
		|| { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }

# Typical corner, one bench after another, then its results table
typical: netlists
	@for bench in $(BENCHES); do \
		echo "typical: $$bench"; \
		signoff sim signoff/bohea_rail.toml $$bench --corner tt > build/typical.$$bench.log 2>&1 \
			|| { cat build/typical.$$bench.log; exit 1; }; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/bohea_rail.sim.$$bench/spec/table.md; done

# Own tests of the measurement scripts
tests:
	tclsh tests/all.tcl

# Sign-off of every configuration
signoff: netlists
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff: $$configuration"; \
		signoff run $$configuration; \
	done

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check: netlists tests signoff pending

# Crossings and design-review cases, outside CI
CROSSING_BENCHES := bias_startup ea_noise accuracy loadstep psrr
CROSSING_CORNERS := ss_cold_low fs_cold_low sf_cold_low ff_hot_low ff_cold_high ss_room_low sf_room_low \
	ss_hot_low sf_hot_low ss_passives_low sf_passives_low ff_passives_high fs_passives_high
CASES := dr1_dr5_headroom dr7_precharged_filter dr7_vin_dip dr8_bias_off dr9_vsense_open
CASE_CORNERS := tt ss_cold_low sf_cold_low ff_passives_high

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(bench)@%)) \
	$(foreach case,$(CASES),$(CASE_CORNERS:%=$(case)@%))

crossings: netlists
	@mkdir -p build/crossings
	@for run in $(CROSSING_RUNS); do \
		bench=$${run%@*}; corner=$${run#*@}; log=build/crossings/$$bench.$$corner.log; \
		signoff sim tests/cases/crossings.toml $$bench --corner $$corner > $$log 2>&1 \
			|| echo "crossings: $$bench at $$corner did not run to the end, see $$log"; \
		grep "^$$bench $$corner:" $$log || true; \
	done

clean:
	rm -rf build

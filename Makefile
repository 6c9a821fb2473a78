# bohea-rail build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ldo_bias ldo_filter ldo_ea ldo_pass ldo_chop
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := ldo_ea ldo_bias
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: all netlists layouts model model-sweeps datasheet layout-pictures curves schematic-signoff typical tests signoff pending check crossings clean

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

# Layouts from the Magic scripts
# Each script draws its cell from the kit's device generators and writes
# build/layout/CELL.mag and CELL.gds.
layouts: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout: $*"
	@rm -f build/layout/$*.mag build/layout/$*.gds
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
		|| { cat build/layout/$*.log; exit 1; }
	@for view in $@ build/layout/$*.gds; do \
		test -s $$view || { cat build/layout/$*.log; echo "layout: $$view was not written"; exit 1; }; \
	done

# Datasheet from its template and the last sign-off run
# Run `make signoff` (or `signoff run signoff/bohea_rail.toml`) first.
datasheet:
	tclsh scripts/datasheet.tcl doc/datasheet.in.md build/signoff/bohea_rail/spec/values.csv \
		signoff/pending doc/datasheet.md

# Verilog-A model, compiled by OpenVAF
model: build/model/bohea_rail.osdi

build/model/bohea_rail.osdi: model/bohea_rail.va
	@mkdir -p build/model
	@echo "model: $<"
	@openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# Layout pictures for the datasheet, committed in doc/
PYTHON_EXE ?= python3
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-pictures: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYER_PROPERTIES) doc $(DRAWN:%=build/layout/%.gds)

# Typical curves for the datasheet, committed in doc/
# Each run gets its own --out folder under build/curves, since two runs of one
# bench need their own; the benches write their curves there with wrdata.
CURVES_CONFIGURATION := signoff/bohea_rail.toml
CURVES_CORES ?= 2
CURVES_RUNS := noise@noise psrr@psrr loadstep@loadstep startup@startup \
	stability_0ma@stability@0 stability_1ma@stability@0.001 stability_5ma@stability@0.005

curves: netlists layouts
	@mkdir -p build/curves
	@for run in $(CURVES_RUNS); do \
		IFS=@ read -r name bench iload <<< "$$run"; \
		at=$${iload:+--at iload=$$iload}; \
		log=build/curves/$$name.log; \
		echo "curves: $$bench at tt$${at:+ $$at} into build/curves/$$name"; \
		signoff sim -j $(CURVES_CORES) $(CURVES_CONFIGURATION) $$bench --corner tt $$at --out build/curves/$$name > $$log 2>&1 \
			|| { cat $$log; echo "curves: $$bench did not run to its end, see $$log"; exit 1; }; \
		grep "^$$bench tt" $$log || { echo "curves: $$bench printed no figures, see $$log"; exit 1; }; \
	done
	tclsh scripts/plot_curves.tcl $(CURVES_CONFIGURATION) build/curves doc

# Long sweeps on the model, outside CI
# Each corner's parameters come from one model_psrr run into
# build/model_sweeps/CORNER; the tables and plots are written into doc/.
model-sweeps: netlists layouts model
	tclsh scripts/model_sweeps.tcl build/model_sweeps doc

# Typical corner, one bench after another, then its results table
typical: netlists layouts model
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
signoff: netlists layouts model
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff: $$configuration"; \
		signoff run $$configuration; \
	done

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check: netlists layouts model tests signoff pending

# Sign-off of the schematics alone, outside CI
# A copy of the configuration without its [[cell]] layout entries, named
# bohea_rail_schematic, for the table of schematic against extracted figures.
schematic-signoff: netlists
	@mkdir -p build/schematic
	@awk '/^\[\[cell\]\]/ {skip = 1; next} skip && /^$$/ {skip = 0; next} !skip' signoff/bohea_rail.toml \
		| sed 's/^include = /name = "bohea_rail_schematic"\ninclude = /' > build/schematic/bohea_rail.toml
	@grep -q '^layout' build/schematic/bohea_rail.toml && { echo "schematic-signoff: a layout key is left"; exit 1; } || true
	signoff run build/schematic/bohea_rail.toml

# Crossings and design-review cases, outside CI
CROSSING_BENCHES := bias_startup ea_noise accuracy loadstep psrr
CROSSING_CORNERS := ss_cold_low fs_cold_low sf_cold_low ff_hot_low ff_cold_high ss_room_low sf_room_low \
	ss_hot_low sf_hot_low ss_passives_low sf_passives_low ff_passives_high fs_passives_high
CASES := dr1_dr5_headroom dr7_precharged_filter dr7_vin_dip dr8_bias_off dr9_vsense_open \
	cr3_clock_stopped_high cr3_clock_stopped_low cr3_clock_absent_start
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

PDK_ROOT ?= $(error PDK_ROOT must point at the installed kits)
PYTHON ?= python3
YOSYS ?= yosys
KLAYOUT ?= klayout

BUILD := build
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PORT_PINS := clk rst_n clr_n ce we addr5 addr4 addr3 addr2 addr1 addr0 \
	d3 d2 d1 d0 go we_q row3 row2 row1 row0 col3 col2 col1 col0 \
	d_q3 d_q2 d_q1 d_q0 vddp vss

.PHONY: all deps logic logic-test flow layout pictures generated netlists benches test check demo clean
.DELETE_ON_ERROR:

GENERATED_SPICE := twinport.spice twinport_array.spice
GENERATED_BENCHES := function.sp power.sp iref_ramp.sp leakage.sp

# every configuration of signoff/, the locked limits and scratch copies left out
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

all: logic layout generated

# python packages and the tools the machine must provide
deps:
	sh scripts/install_deps.sh

# generated netlists and decks, committed with their generators
# make generated writes fresh copies into the build folder, which the sign-off compares
# with the committed ones; make netlists and make benches renew the committed ones
netlists:
	$(PYTHON) scripts/make_netlists.py spice

benches:
	$(PYTHON) scripts/make_benches.py benches

generated:
	mkdir -p $(BUILD)/generated/spice $(BUILD)/generated/benches
	$(PYTHON) scripts/make_netlists.py $(BUILD)/generated/spice
	$(PYTHON) scripts/make_benches.py $(BUILD)/generated/benches
	@for file in $(GENERATED_SPICE); do cmp -s spice/$$file $(BUILD)/generated/spice/$$file || \
		echo "note: spice/$$file differs from its generator's output, run make netlists"; done
	@for file in $(GENERATED_BENCHES); do cmp -s benches/$$file $(BUILD)/generated/benches/$$file || \
		echo "note: benches/$$file differs from its generator's output, run make benches"; done

test: all
	$(PYTHON) -m pytest -q tests

# what CI runs: unit tests, then the whole sign-off of each configuration, then what is still open
check: deps
	$(MAKE) test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
		echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole macro at the typical corner, words written and read
demo: deps
	$(MAKE) all
	$(PYTHON) scripts/demo.py

logic: $(BUILD)/rtl/twinport_port.v $(BUILD)/spice/twinport_port.spice

# the port logic's self-checking bench (Verilator) and reset test (Icarus) on the RTL, as the
# sign-off's logic bench runs them; fails on any failure or unknown output, work in build/logic
logic-test:
	$(PYTHON) tests/logic/run.py --strict --out $(BUILD)/logic

# synthesis
# abc hangs on a long TMPDIR, so it gets a short scratch folder of its own
$(BUILD)/rtl/twinport_port.v $(BUILD)/synth/twinport_port.json &: rtl/twinport_port.sv scripts/synth_port.tcl
	mkdir -p $(BUILD)/rtl $(BUILD)/synth
	scratch=$$(mktemp -d) && \
		LIBERTY=$(LIBERTY) BUILD=$(BUILD) TMPDIR=$$scratch \
		$(YOSYS) -q -l $(BUILD)/synth/yosys.log -c scripts/synth_port.tcl; \
		status=$$?; rm -rf $$scratch; exit $$status

# kit-cell netlist with supplies
$(BUILD)/spice/twinport_port.spice: $(BUILD)/synth/twinport_port.json scripts/spice_supplies.py
	mkdir -p $(BUILD)/spice
	$(PYTHON) scripts/spice_supplies.py $< $@.tmp --top twinport_port \
		--cells $(STDCELL_SPICE) --supplies vddp vss --pins "$(PORT_PINS)"
	mv $@.tmp $@

# the port logic through the stock OpenROAD flow at its slow and fast corners, on one core
# in about 1.5 minutes; the run stays in build/flow
flow: logic
	$(PYTHON) scripts/flow.py $(BUILD)/flow

# bitcell array from the kit's PCells
layout: $(BUILD)/layout/twinport_array.gds

$(BUILD)/layout/twinport_array.gds: layout/twinport_array.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r $< -rd output=$@.tmp
	mv $@.tmp $@

# the pictures in doc/, committed with their generator
pictures: $(BUILD)/layout/twinport_array.gds layout/render.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/render.py -rd gds=$< -rd folder=doc

# shortest bench of each block at the crossings of the ranges, and a trim taken at 25 C read at -40 and 85 C
# outside CI, two simulations at a time; about 75 minutes, and the summary goes to build/crossings/runs
.PHONY: crossings
crossings: logic layout
	$(PYTHON) scripts/crossings.py $(BUILD)/crossings

# production trim at 1.08 V on 1000 model dies at every corner, from the model bench's parameters
# and the 40 sa_offset samples of a sign-off run (make check); the histograms and yields go to
# build/production_trim
SIGNOFF_RUNS := $(BUILD)/signoff/twinport/spec
.PHONY: production-trim datasheet-plots datasheet-trim datasheet-model
production-trim:
	mkdir -p $(BUILD)/production_trim
	for corner in tt ss ff sf fs; do \
		$(PYTHON) scripts/production_trim.py $(SIGNOFF_RUNS) --corner $$corner \
			> $(BUILD)/production_trim/$$corner.log.tmp || exit 1; \
		mv $(BUILD)/production_trim/$$corner.log.tmp $(BUILD)/production_trim/$$corner.log; \
	done

# datasheet plots and trim table from the runs of a sign-off run (make check) and the production
# trim, both committed with their generators
datasheet-plots: production-trim
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) scripts/datasheet_plots.py --runs $(SIGNOFF_RUNS) --trim $(BUILD)/production_trim --out doc

datasheet-trim: production-trim
	$(PYTHON) scripts/datasheet_trim.py --trim $(BUILD)/production_trim --out doc/datasheet_trim.rst

datasheet-model:
	$(PYTHON) scripts/datasheet_model.py --runs $(SIGNOFF_RUNS) --out doc/datasheet_model.rst

clean:
	rm -rf $(BUILD)

PDK_ROOT ?= $(error PDK_ROOT must point at the installed kits)
PYTHON ?= python3
YOSYS ?= yosys

BUILD := build
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

PORT_PINS := clk rst_n clr_n ce we addr5 addr4 addr3 addr2 addr1 addr0 \
	d3 d2 d1 d0 go we_q row3 row2 row1 row0 col3 col2 col1 col0 \
	d_q3 d_q2 d_q1 d_q0 vddp vss

.PHONY: all logic clean
.DELETE_ON_ERROR:

all: logic

logic: $(BUILD)/rtl/twinport_port.v $(BUILD)/spice/twinport_port.spice

# synthesis
# abc writes its scratch files under TMPDIR, so it is kept inside the build folder
$(BUILD)/rtl/twinport_port.v $(BUILD)/synth/twinport_port.json &: rtl/twinport_port.sv scripts/synth_port.tcl
	mkdir -p $(BUILD)/rtl $(BUILD)/synth $(BUILD)/tmp
	LIBERTY=$(LIBERTY) BUILD=$(BUILD) TMPDIR=$(abspath $(BUILD)/tmp) \
		$(YOSYS) -q -l $(BUILD)/synth/yosys.log -c scripts/synth_port.tcl

# kit-cell netlist with supplies
$(BUILD)/spice/twinport_port.spice: $(BUILD)/synth/twinport_port.json scripts/spice_supplies.py
	mkdir -p $(BUILD)/spice
	$(PYTHON) scripts/spice_supplies.py $< $@.tmp --top twinport_port \
		--cells $(STDCELL_SPICE) --supplies vddp vss --pins "$(PORT_PINS)"
	mv $@.tmp $@

clean:
	rm -rf $(BUILD)

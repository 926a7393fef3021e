# mellow-sar build, simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mellow_sar.toml
CDAC_CONFIG := signoff/sar_cdac.toml
COMPARATOR_CONFIG := signoff/sar_comparator.toml
SAMPLER_CONFIG := signoff/sar_sampler.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL := rtl/sar_control.sv
COSIM := build/cosim/sar_control.so
SYNTH := build/synth/sar_control.spice

export TMPDIR := /tmp

.PHONY: all build cosim synth model plots cdac sim test signoff check dac-settling crossings mismatch power-async das-model layout layout-png clean

all: build

build: cdac layout cosim synth model

# Regenerate the capacitor array netlist
cdac: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py spice/sar_cdac.spice

# Draw the capacitor array, the comparator and the sampler
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: scripts/draw_cdac.py scripts/draw_comparator.py scripts/draw_sampler.py
	$(LAYOUT_PYTHON) scripts/draw_cdac.py build/gds/sar_cdac.gds
	$(LAYOUT_PYTHON) scripts/draw_comparator.py build/gds/sar_comparator.gds
	$(LAYOUT_PYTHON) scripts/draw_sampler.py build/gds/sar_sampler.gds

# Draw the datasheet's plots from a sign-off run (default: the last whole run)
PLOT_RUN ?= build/signoff/mellow_sar
PLOT_LABEL ?= $(PLOT_RUN)

plots:
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) --label "$(PLOT_LABEL)" --output doc/plots

# Render the drawn blocks for the documents
layout-png: scripts/draw_cdac.py scripts/draw_comparator.py scripts/draw_sampler.py
	$(LAYOUT_PYTHON) scripts/draw_cdac.py build/gds/sar_cdac.gds --png doc/sar_cdac_layout.png
	$(LAYOUT_PYTHON) scripts/draw_comparator.py build/gds/sar_comparator.gds --png doc/sar_comparator_layout.png
	$(LAYOUT_PYTHON) scripts/draw_sampler.py build/gds/sar_sampler.gds --png doc/sar_sampler_layout.png

# Verilate the controller for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/sar_control_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_control_cosim -Wall \
		../../rtl/sar_control_cosim.sv ../../$(RTL) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f build/cosim/.so || (cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1)
	mv build/cosim/.so $@
	@echo "built $@"

# Verilate the converter's real-number model and its testbench
MODEL := build/model/sar_adc_model

model: $(MODEL)

$(MODEL): rtl/sar_adc_model.sv tb/sar_adc_model_tb.sv $(RTL)
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing -O2 -Wno-fatal --top-module sar_adc_model_tb --Mdir build/model/obj \
		-o sar_adc_model tb/sar_adc_model_tb.sv rtl/sar_adc_model.sv $(RTL) > build/model/verilator.log 2>&1 \
		|| (cat build/model/verilator.log; exit 1)
	mv build/model/obj/sar_adc_model $@
	@echo "built $@"

# Synthesise the controller into kit cells for the power bench
FLOW_CONFIG := flow/sar_control/config.mk
FLOW_SYNTH := build/flow_synth
FLOW_NETLIST := $(FLOW_SYNTH)/results/sky130hd/sar_control/base/1_2_yosys.v

synth: $(SYNTH)

# ORFS runs as a make of its own, so that no flag or variable of this one reaches it.
$(SYNTH): $(RTL) $(FLOW_CONFIG) scripts/netlist_to_spice.py
	rm -rf $(FLOW_SYNTH) && mkdir -p $(FLOW_SYNTH) build/synth
	cd $(FLOW_SYNTH) && env -u MAKEFLAGS make -f "$(FLOW_HOME)/Makefile" DESIGN_CONFIG=$(CURDIR)/$(FLOW_CONFIG) \
		WORK_HOME=$(CURDIR)/$(FLOW_SYNTH) synth > flow.log 2>&1 || (tail -n 30 flow.log; exit 1)
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
		read_verilog $(FLOW_NETLIST); hierarchy -top sar_control; write_json build/synth/sar_control.json"
	$(PYTHON) scripts/netlist_to_spice.py build/synth/sar_control.json --top sar_control \
		--kit $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice --output $@

# Run the controller through ORFS to routing and print its figures
.PHONY: flow
flow:
	bash scripts/logic_flow.sh build/logic_flow_work

# Convert eight DC inputs at the typical corner and print the codes
sim: build
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt --out build/signoff/sim

# Settle the 256-unit pair at slow_cold (design review finding R1)
dac-settling: build
	$(SIGNOFF) sim $(CONFIG) dac_settling --corner slow_cold --out build/signoff/dac_settling

# Run each block's shortest bench where the ranges cross, outside CI
crossings: build
	$(SIGNOFF) run sweeps/crossings.toml -j 4 --out build/signoff/crossings

# Convert the eight DC inputs on three fixed mismatch seeds at tt, outside CI
mismatch: build
	$(SIGNOFF) run sweeps/mismatch.toml -j 3 --out build/signoff/mismatch

# Power in the asynchronous mode with the controller as kit cells at tt, outside CI
power-async: build
	$(SIGNOFF) run sweeps/power_async.toml --out build/signoff/power_async

# Weigh the detect-and-skip forms in the charge model at every corner, outside CI
# One corner at a time, because each corner runs two simulations at once.
das-model: build
	$(SIGNOFF) run sweeps/das_model.toml -j 1 --out build/signoff/das_model

test:
	$(PYTHON) -m pytest -q tests

# Judge every row, then print what is still open
# Runs are started in the order of the locked rows, which puts the asynchronous converter runs
# after the sampler and adc_dc runs, and signoff counts a command bench as one core while the
# converter benches run their block runs beside the transient. Half as many runs again as
# cores start the longest runs within the first minutes.
# The sampler's configuration runs beside the converter's, and its log is printed after it.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff: build
	status=0; \
	$(SIGNOFF) run $(CDAC_CONFIG) || status=1; \
	$(SIGNOFF) run $(COMPARATOR_CONFIG) -j 2 || status=1; \
	$(SIGNOFF) run $(SAMPLER_CONFIG) -j 3 > build/sar_sampler.log 2>&1 & sampler=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	wait $$sampler || status=1; cat build/sar_sampler.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: build test signoff

clean:
	rm -rf build

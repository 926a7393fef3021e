# mellow-sar build, simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mellow_sar.toml
CDAC_CONFIG := signoff/sar_cdac.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL := rtl/sar_control.sv
COSIM := build/cosim/sar_control.so
SYNTH := build/synth/sar_control.spice

export TMPDIR := /tmp

.PHONY: all build cosim synth cdac sim test signoff check dac-settling crossings mismatch layout layout-png clean

all: build

build: cdac layout cosim synth

# Regenerate the capacitor array netlist
cdac: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py spice/sar_cdac.spice

# Draw the capacitor array
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: scripts/draw_cdac.py
	$(LAYOUT_PYTHON) scripts/draw_cdac.py build/gds/sar_cdac.gds

# Render the capacitor array for the documents
layout-png: scripts/draw_cdac.py
	$(LAYOUT_PYTHON) scripts/draw_cdac.py build/gds/sar_cdac.gds --png doc/sar_cdac_layout.png

# Verilate the controller for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/sar_control_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_control_cosim -Wall \
		../../rtl/sar_control_cosim.sv ../../$(RTL) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f build/cosim/.so || (cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1)
	mv build/cosim/.so $@
	@echo "built $@"

# Synthesise the controller into kit cells for the power bench
synth: $(SYNTH)

$(SYNTH): $(RTL) scripts/synth.ys scripts/netlist_to_spice.py
	mkdir -p build/synth
	cp $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/synth/typical.lib
	yosys -q -l build/synth/yosys.log scripts/synth.ys
	$(PYTHON) scripts/netlist_to_spice.py build/synth/sar_control.json --top sar_control \
		--kit $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice --output $@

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

test:
	$(PYTHON) -m pytest -q tests

# Judge every row, then print what is still open
signoff: build
	status=0; \
	$(SIGNOFF) run $(CDAC_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: build test signoff

clean:
	rm -rf build

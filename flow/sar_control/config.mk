# sar_control for the stock ORFS flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_control
export PLATFORM = sky130hd
export NUM_CORES = 2

# Sources
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../../rtl/sar_control.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Map for area, because the netlist also feeds the power bench and the period leaves ample slack.
# The period is given here in ps, because ORFS would otherwise look for it in the SDC, where it is
# a Tcl variable in ns.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 71400

# Map synthesis onto the kit cells that the converter benches list, because a bench's netlist
# holds only the cells that its configuration names. The later stages may use any cell.
POWER_CELLS := a21oi_1 and2_1 buf_2 buf_4 buf_6 conb_1 dfrtn_1 dfrtp_1 dfstp_1 dfxtp_1 dlclkp_1 \
  ha_1 inv_1 inv_2 inv_4 mux2_1 nand2_1 nand3_1 nand4_1 nor2_1 nor2_2 nor3_1 o21ai_0 o21ai_1 \
  o22ai_1 or2_4 xnor2_1
LIBRARY_CELLS := $(shell sed -n 's/^ *cell *( *"\(sky130_fd_sc_hd__[a-z0-9_]*\)" *).*/\1/p' \
  $(KIT_LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib)
ifeq ($(MAKECMDGOALS),do-yosys)
export DONT_USE_CELLS += $(filter-out $(addprefix sky130_fd_sc_hd__,$(POWER_CELLS)),$(LIBRARY_CELLS))
endif

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# Build a tree for clk only, through its gates to every flip-flop behind them. Named as a root,
# clk would be built only up to the gates. The loop's flip-flops take valid through a gate for
# each pair, and a tree built before or after those gates would only delay the pairs, so
# pre_cts.tcl hides valid from the tree builder.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# Repair after the clock tree
# The port delays count from the clock tree's mean arrival, so the SDC is read again once the
# tree is built and the repair runs there. ORFS unsets SDC_FILE before that point.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_CONTROL_SDC = $(SDC_FILE)

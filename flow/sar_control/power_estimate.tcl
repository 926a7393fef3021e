# Controller power from a gate-level activity dump, an estimate

# Load the netlist at the typical corner
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(POWER_NETLIST)
link_design sar_control

# Clocks, for the timer only: every net takes its activity from the dump
create_clock -name clk -period 71.4 [get_ports clk]
create_clock -name valid -period 30.0 [get_ports valid]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks valid]
set_load 0.0023 [all_outputs]

# Annotate the activity of the dumped conversions
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

# Report the power by group and the largest consumers
report_power -digits 4
report_power -instances [get_cells *] -digits 4 > $::env(POWER_REPORT)

# sar_control timing

source /opt/signoff/sdc.tcl

# Clock
set period 71.4
create_clock -name clk -period $period [get_ports clk]

# The core's clkbuf_4 driving its 30 fF of wire delays the controller's clock by 0.33 ns at the
# slow corner, with a 0.13 ns edge. Both corners take the slow value, because an early and a late
# latency would charge their difference to every port's hold check.
set_clock_latency -source 0.33 [get_clocks clk]
set_input_transition 0.13 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads in the core
set decision_ports [get_ports {comp_p comp_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $decision_ports
set_load [get_property [lindex [get_lib_pins */sky130_fd_sc_hd__buf_2/A] 0] capacitance] [all_outputs]

# The comparator's decision arrives at most 10 ns after the falling edge at the slow corner, and
# its SR latch holds it until the next falling edge.
set decision_ns 10.0

# The DAC settles in up to 30 ns of the 35.7 ns high phase. The 5.7 ns left must also cover the
# core's buf_2, so the outputs must be out 5 ns after the rising edge.
set output_ready_ns 5.0

# Port delays from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max $decision_ns $decision_ports
set_input_delay {*}$outside -clock_fall -min 0 $decision_ports
set_output_delay {*}$outside -max [expr {$period - $output_ready_ns}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n asserts asynchronously and is released through the two-stage reset synchroniser, so no
# edge of clk times it. Its zero delay only marks the port as constrained.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

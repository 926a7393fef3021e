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

# The registering copy of the comparator's valid clocks the loop. Its shortest bit period, at the
# fast corner, is about 12 ns: a decision of about 1 ns, about 2.5 ns through the clock gate,
# delay cell and precharge, and T3 of at least 8.5 ns. It is high for about 1.3 ns of that.
# valid shares no phase with clk, and the only data that crosses is the loop's, which has stood
# still since run fell unless the conversion ends with ovr.
set valid_period 12.0
create_clock -name valid -period $valid_period -waveform {0 1.3} [get_ports valid]
set_input_transition 0.13 [get_ports valid]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks valid]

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

# run rises on the falling edge in cycle 3, so comp_en is also due 5 ns after a falling edge.
# A path launched on one edge of clk is checked only against the budget of that edge.
set run_port [get_ports comp_en]
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period - $output_ready_ns}] $run_port
set_output_delay {*}$outside -clock_fall -add_delay -min 0 $run_port
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through $run_port
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through $run_port

# The core delays its registering copy of valid, so comp_p and comp_n settle at the pins at
# least 1 ns before valid rises there, and they hold until the next decision, at least T3 later.
# valid stays high for about 1.3 ns and T3 keeps 2 ns over the DAC's settling, so the pairs may
# reach the switch cells up to 3.3 ns after valid rises. The controller's outputs are due in
# 3 ns, which leaves 0.3 ns to the core's buf_2. These budgets hold at the pins, so they count
# from valid at its port and charge the loop's clock gates to the controller.
set valid_lead_ns 1.0
set valid_hold_ns 8.5
set loop_ready_ns 3.0
set loop_ports [get_ports {comp_en cm[*] up_p[*] up_n[*]}]
set_input_delay -clock valid -add_delay -max [expr {$valid_period - $valid_lead_ns}] $decision_ports
set_input_delay -clock valid -add_delay -min $valid_hold_ns $decision_ports
set_output_delay -clock valid -add_delay -max [expr {$valid_period - $loop_ready_ns}] $loop_ports
set_output_delay -clock valid -add_delay -min 0 $loop_ports

# rst_n asserts asynchronously and is released through the two-stage reset synchroniser, so no
# edge of clk times it. async_en changes only while rst_n is low, and it reaches the clock gates
# only through the mode flip-flops. Their zero delays only mark the ports as constrained.
set static_ports [get_ports {rst_n async_en}]
set_input_delay {*}$outside 0 $static_ports
set_false_path -from $static_ports

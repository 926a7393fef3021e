* sar_valid_copy

.subckt sar_valid_copy in delayed out vdd vss

* The devices are listed from the output back to the input. Listed from the input, the same
* cell left adc_power's transient under KLU taking small steps from the hold edge on, and the
* run passed its 60-minute limit.

* drive out high while lagb and width are both low
* lagb rises before width falls at every reset, so out cannot pulse there. Minimum size, into
* the buf_2 that drives the controller's valid net.
xout_pb out width out_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_pa out_mid lagb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_nb out width vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_na out lagb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* raise the width node slowly once lagb is low
* The 3.5 um pfet with its gate held low ends the pulse 0.65 ns after it starts at fast_hot
* and 1.65 ns at slow_cold, about as long as valid itself stays high. Switch and reset are
* minimum size.
xwidth_r width vss width_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwidth_s width_mid lagb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwidth_n width lagb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert the lag node, minimum size
* No keeper: one fought the reset of the lag node and cost more than this inverter's
* short-circuit current on the slow ramp.
xlagb_p lagb lag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlagb_n lagb lag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* raise the lag node slowly, and empty it at once when start rises
* The 2 um pfet with its gate held low sets the lag. It charges only the next inverter, so
* its channel is the stage's largest load. It keeps the copy 1.59 ns behind comp_p and comp_n
* at fast_hot, and about 1.2 ns even if delayed rose with in. Switch and reset are minimum size.
xlag_r lag vss lag_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlag_s lag_mid start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlag_n lag start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start once in has fallen while delayed is still high
* delayed rises 0.3 to 0.6 ns after in and falls T3 after in falls, so start stays low for
* most of T3 and the copy needs no stretch of its own. inb falls well before delayed rises,
* and the lag stage filters what little of a start pulse that race could leave. Minimum size.
xstart_pb start delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pa start inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_nb start_mid delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_na start inb start_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert in, minimum size
xinb_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinb_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sar_valid_copy

* sar_line_buffer

.subckt sar_line_buffer in out vdd vss

* The devices are listed from the input on. Listed from the output back, the converter's
* asynchronous power run found no operating point.

* invert the input, minimum size
xin_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the line
* Regular-threshold devices of 0.5 um and 1 um bring a cm line (15 fF and two switch cells)
* to its cells 0.24 ns after the input at slow_cold, 0.015 ns later than the kit's buf_2 with
* its 1.3 um nfet and 2 um high-threshold pfet, for 9 fJ less a cycle at tt.
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends sar_line_buffer

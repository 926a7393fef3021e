* sar_delay

.subckt sar_delay in trim2 trim1 trim0 out vdd vss

* invert in, minimum size
xinb_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinb_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset the ramp while in is high
* 0.84 um empties the largest ramp from the supply to within 10 mV of ground inside the
* 1.3 ns that valid stays high, at slow_cold.
xreset ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* charge the ramp through a starved pfet
* It has no enable switch and runs from vdd, so it keeps its channel charge between
* firings. Two 8 um segments of 0.92 um set the range, and gave more trim margin at ss
* and ff than one 16 um device.
xstarve1 starve_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=8 ad=0.27 as=0.27 pd=2.42 ps=2.42
xstarve2 ramp vss starve_mid vdd sky130_fd_pr__pfet_01v8 w=0.92 l=8 ad=0.27 as=0.27 pd=2.42 ps=2.42

* base timing capacitor
* Sized against the 1 um unit below, so the first trim step stays under 14% of T3.
xcbase ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26

* trim capacitors of 1, 2 and 4 units, switched to ground
* The switches sit on the ground side so that an open leg adds only its junction in series
* to the ramp, and every leg then weighs its own units. Minimum switches, since the legs
* carry no more than a few uA. An open leg's bottom plate follows the ramp, so each reset
* drives it about 0.5 V below ground, where the switch's junction and channel clamp it.
xsw0 cap0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0a ramp cap0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw1 cap1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1a ramp cap1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1b ramp cap1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw2 cap2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2a ramp cap2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2b ramp cap2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2c ramp cap2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2d ramp cap2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* set the sense node while in is high
* 0.84 um keeps the rising edge under 0.35 ns at slow_cold.
xset_p sense inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the sense node up until the ramp nears vdd less a pfet threshold
* The trip follows the pfet threshold, so a slow pfet that charges the ramp slowly also
* trips it lower. From ff to ss at 1.8 V and 27 C, T3 spread 1.75 to 1.9 times with an
* nfet trip and 1.55 to 1.7 times with this one. Minimum size keeps the ramp load small.
xdet_p sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull the sense node down through a weak path once the ramp is up
* The two 8 um devices, gates tied high, hold the crowbar current through xdet_p near
* 1 uA, so the pfet alone sets the trip and the firing stays within its energy.
xsense_n1 sense ramp lim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlim1 lim1 vdd lim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlim2 lim2 vdd sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable the pull-down only while in is low, minimum size
xsense_n2 sense_mid inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert the sense node, minimum size
xsenseb_n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsenseb_p senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* snap the sense node low once it starts to fall
* It bypasses the weak path but shares the enable, so it never fights xset_p.
xkeep_n sense senseb sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the output
* 1.26 um drives the mux2_1 pin and 5 fF of wire within the rise budget.
xout_n out senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_p out senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

.ends sar_delay

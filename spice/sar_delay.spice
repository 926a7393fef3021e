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
* Two 8 um segments set the range, and gave more trim margin at ss and ff than one 16 um
* device. 0.8 um wide, so that code 7 still reaches 22 ns at ff with a code to spare.
xstarve1 starve_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.23 as=0.23 pd=2.18 ps=2.18
xstarve2 ramp vss starve_mid vdd sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad=0.23 as=0.23 pd=2.18 ps=2.18

* set the node between the starved pfets to vdd while in is high
* That node and the channels beside it rest at vdd but run near 1.6 V in the loop, and the
* charge between the two levels made the first firing of a conversion a quarter shorter
* than the later ones. Every firing now starts from vdd. 0.84 um gets within 10 mV of vdd
* in the 1.3 ns of valid, where 0.42 um left the first firing 2.5% short.
xmid_set starve_mid inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
* 0.84 um keeps the rising edge under 0.4 ns at slow_cold. High threshold, because the
* sense node rests low and the standard device leaked 37 nA there at fast_hot.
xset_p sense inb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the sense node up until the ramp nears vdd less a pfet threshold
* The trip follows the pfet threshold, so a slow pfet that charges the ramp slowly also
* trips it lower. From ff to ss at 1.8 V and 27 C, T3 spread 1.75 to 1.9 times with an
* nfet trip and 1.55 to 1.7 times with this one. 1 um long, as is the nfet below, which
* cut the current between the two while the ramp passes from 31 to 2 fJ a firing at tt,
* and moved the trip lower (spread 1.65 to 1.85 times).
xdet_p sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull the sense node down through a weak path once the ramp is up
* The two 8 um devices, gates tied high, bound that current at ff and 85 C.
xsense_n1 sense ramp lim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlim1 lim1 vdd lim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlim2 lim2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert the sense node
* The pfet only ends T3, so it is weak. That cuts the current through this stage while
* the sense node sags before the trip (28 to 13 fJ a firing at tt).
xsenseb_n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsenseb_p senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* snap the sense node low once it starts to fall
* Its own enable keeps it off while in is high, so it never fights xset_p. The weak path
* goes straight to ground, because on the enable its 8 um channels were charged by xset_p
* and emptied again in every firing (about 12 fJ at tt).
xkeep_n sense senseb sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable the snap only while in is low, minimum size
xsense_n2 sense_mid inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the output
* 1.26 um drives the mux2_1 pin and 5 fF of wire within the rise budget. High threshold,
* because the output rests low and the standard device leaked 64 nA there at fast_hot.
xout_n out senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_p out senseb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

.ends sar_delay

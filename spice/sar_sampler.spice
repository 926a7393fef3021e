* sar_sampler

.subckt sar_sampler vin vout sample sample_b vdd vss

* main switch, two fingers on a shared drain at vout
* 16 um keeps Ron under 100 Ohm at 1.5 V and slow_cold with body effect
xsw vin gate vout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=4.64 pd=8.58 ps=17.16

* boot capacitor, c0 on the boosted plate
* 16 x 16 um gives about 0.5 pF, over ten times the 40 fF gate node
xboot boost bottom sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* recharge to vdd during hold
* The well follows the boosted plate, so the drain junction never forward biases in track.
xcharge boost gate vdd boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 um keeps the plate within 0.1 V of vss while the gate charges through the boot capacitor
xground bottom release vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom plate release, NAND of sample and a copy delayed by three stages
* The gate draws its charge through the boot capacitor, and a floating bottom plate would be pulled
* below vss, so the plate is held at vss until the gate is up. At hold the plate is grounded at once,
* which pulls the gate down by vin and keeps the discharge cascode inside its drain rating.
xdelay1p delay1 sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1n delay1 sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay node loads, about 8 fF each
* They lengthen the release delay and damp the edges that the next stage couples back.
xload1 vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 vss delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND, delayed copy on the upper device
* With sample on the upper device the stack node floated 0.24 V below vss through the hold.
* The pull-up is 1 um so that the plate falls quickly at hold. The gate discharge runs into the
* plate and follows it, and a shorter fall shortens the time the input sees the grounding plate.
xreleasea release sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleaseb release delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleasec release delay3 stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleased stack sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boosted gate drive during track
* Minimum width: at hold this device joins the input to the grounding plate until its gate has
* fallen, and a wider one drew a signal-dependent dip from the 2 kOhm source while the switch was on.
xinput vin igate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass gate pgate boost boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boosted gate of the input and follower devices
* The main gate, with 16 um of switch on it, stays above the plate plus vdd for a moment at hold,
* which put 2.02 V across the input and follower devices. This node carries only their two minimum
* gates, so a minimum pass device charges it and 1 um of cascode into the discharge node keeps it
* on the falling plate.
xipass igate pgate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xicascode igate vdd middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass gate control
* The kick device starts track while the gate is still low; the follower then ties pgate to vin
* so the pass device sees vdd, not vin plus vdd. A minimum kick slows the gate's rise, which the
* bottom plate would otherwise follow below vss.
xfollow pgate igate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick pgate sample bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpullup pgate sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge at hold, into the bottom plate
* The cascode node is held at vdd during track, so the cascode sees about vin, not vin plus a threshold.
* At hold the discharge ends on the plate, not on vss. The cascode source then cannot fall below the
* plate, and the gate sits near the plate plus vdd, so the cascode sees at most about vdd however
* early the discharge starts. Discharging to vss put 2.22 V across the cascode at slow_cold.
* 16 um and 8 um let the gate follow the falling plate closely.
xcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoff middle discharge bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold middle discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local inverse of sample for the discharge
* The discharge must start with the plate grounding. Driven from sample_b, it lagged by the
* shared inverter and its wiring, and the held value followed the input dip for the difference.
xdischargep discharge sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischargen discharge sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sar_sampler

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
xground bottom release vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
xreleasea release sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleaseb release delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleasec release sample stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleased stack delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boosted gate drive during track
xinput vin gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass gate pgate boost boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass gate control
* The kick device starts track while the gate is still low; the follower then ties pgate to vin
* so the pass device sees vdd, not vin plus vdd.
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick pgate sample bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup pgate sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge at hold
* The cascode node is held at vdd during track, so the cascode sees about vin, not vin plus a threshold.
xcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff middle sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold middle sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sar_sampler

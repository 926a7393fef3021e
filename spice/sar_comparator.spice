* sar_comparator

.subckt sar_comparator inp inn clk outp outn valid vdd vss

* tail
* 4 um sets the integration current. Drawn and extracted, a 1 mV decision takes 1.64 ns at
* slow_cold, inside the 5 ns row with room for the drain wiring.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 28 um is sized with the drain capacitors for 225 uV of noise at fast_hot, a tenth under the
* budget. The 1/f part dominates there and only gate area lowers it, so the pair grew from
* 24 um while the capacitors shrank. Drawn and extracted, the comparator loads each top plate
* with 28.1 fF in precharge and 46.8 fF at the end of the evaluation (tt).
xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* integration capacitors on the pair drains
* The drawn drain nets carry about 16 fF of wiring each, which does most of the capacitors'
* work. A 0.5 x 0.5 um MOS capacitor (about 2 fF) adds what the extracted block still needs for
* 221 uV at fast_hot. Every decision discharges both, so it is no larger.
xcxp vss xp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
xcxn vss xn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58

* cross-coupled latch, ap falls when inp is above inn
* 2 um nfets regenerate in time. At 4 um their own noise at the drains rises by half.
xlnp ap an xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn an ap xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um pfets pull the losing side back to vdd well inside the decision time
xlpp ap an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn an ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* The input-pair drains are reset too, so no charge from the last decision is left on them.
* 1 um brings the latch nodes back within 0.8 ns at slow_cold.
xrap ap clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xran an clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um resets the drains and their capacitors well inside the 35.7 ns precharge.
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation buffers
* Two matched inverters a side keep the latch off ap and an. Both sides sit in the same
* state through precharge, so the load on ap and an does not depend on the stored bit.
* The first is near minimum to load ap and an lightly, the second is inv_1 size.
xb1np bp ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1pp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1nn bn an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1pn bn an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2np sp bp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xb2pp sp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2nn sn bn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xb2pn sn bn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND SR latch, set by sp low and reset by sn low
* Each NAND is 1 um throughout, enough to drive a buf_2 input and the wire to the controller.
xqpa outp sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqna outp sp qp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnb qp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpc outn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpd outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnc outn sn qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnd qn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision flag, high once either side has fallen, sized as the latch NANDs
xvpa valid sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpb valid sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvna valid sp qv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnb qv sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_comparator

* sar_dac_switch

.subckt sar_dac_switch bot cm up vreft vrefb vcm vdd vss

* invert cm, minimum size
xcmb_n cmb cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmb_p cmb cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* enable the VCM gate once cm is high and both reference gates are off
* The reference gates themselves are fed back, not their enable, so the VCM gate cannot
* close before a reference switch has opened. Series pfets are 1.26 um to keep the edge
* near that of an inverter.
xve_n1 vcm_en cmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xve_n2 vcm_en gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xve_n3 vcm_en gpi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xve_p1 ve1 cmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xve_p2 ve2 gn ve1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xve_p3 vcm_en gpi ve2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* drive the VCM gate, pfet gate first and nfet gate last
* The nfet gate is the last to turn off, so it alone is fed back to the reference enable.
* Twice-minimum inverters drive the 15 um pfet gate in about 100 ps at slow_cold.
xtgp_n tgp vcm_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtgp_p tgp vcm_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
xtgn_n tgn tgp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtgn_p tgn tgp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0

* enable the references once cm is low and the VCM gate is off
* Five gates lie between a falling cm and a reference gate (300 ps at fast_hot), so up
* can arrive well after cm without the old value reaching a reference switch.
xre_n1 ref_en cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xre_n2 ref_en tgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xre_p1 re1 cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xre_p2 ref_en tgn re1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreb_n ref_enb ref_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreb_p ref_enb ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull the pfet gate low while the references are enabled and up is high
* Series nfets are 0.84 um to give the 4 um switch gate an inverter-like edge.
xgp_n1 gp ref_en gp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp_n2 gp1 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp_p1 gp ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp_p2 gp up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgpi_n gpi gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgpi_p gpi gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull the nfet gate high while the references are enabled and up is low
* Series pfets are 1.68 um for the same reason.
xgn_n1 gn ref_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn_n2 gn up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn_p1 gn1 ref_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
xgn_p2 gn up gn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0

* reference switches
* Sized for the 256-unit pair: with the 10 Ohm source the step settles with a time
* constant of 1.8 ns at slow_cold, half the 3.8 ns that 0.1 LSB in 30 ns allows.
xsp bot gp vreft vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn bot gn vrefb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM transmission gate
* At slow_cold the nfet sees only 0.72 V of gate drive and carries almost nothing, so the
* pfet sets the resistance: 15 um gives about 1.4 kOhm there, which keeps the kick from
* the moving pair off the resting groups and adds an estimated 2 ns to the tracking time constant.
xtn bot tgn vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp bot tgp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends sar_dac_switch

whole top-plate node capacitance in a conversion

.include ../../spice/sar_adc_core.spice

* timing as in a conversion, controller outputs 0.5 ns after each rising edge
.param tclk=71.4n
.param lag=0.5n
.param vfs=1.2 vmid=0.9
.param level=-0.25
.csparam tclk={tclk}

.options klu

* supply and references, each through 10 Ohm
vsup vdd 0 {vdd}
vreft_src vreft_src 0 1.5
vrefb_src vrefb_src 0 0.3
vcm_src vcm_src 0 0.9
rreft vreft_src vreft 10
rrefb vrefb_src vrefb 10
rvcm vcm_src vcm 10

* clock through 50 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50

* input through 2 kOhm with 2 pF at each pin
vinp inp_src 0 {vmid+vfs*level/2}
vinn inn_src 0 {vmid-vfs*level/2}
rinp inp_src vinp 2k
rinn inn_src vinn 2k
cinp vinp 0 2p
cinn vinn 0 2p

* controller outputs: track for three cycles, then compare, and move pair 8 of the p side
* to VREFT and of the n side to VREFB in cycle 4
vsample sample 0 pwl(0 {vdd} {3*tclk+lag} {vdd} {3*tclk+lag+0.1n} 0)
vcompen comp_en 0 pwl(0 0 {3*tclk+lag} 0 {3*tclk+lag+0.1n} {vdd})
vcm8 cm8 0 pwl(0 {vdd} {4*tclk+lag} {vdd} {4*tclk+lag+0.1n} 0)
vupp8 upp8 0 pwl(0 0 {4*tclk+lag} 0 {4*tclk+lag+0.1n} {vdd})

xcore vinp vinn vreft vrefb vcm clk clk_ctl comp_p comp_n sample comp_en
+ cm8 vdd vdd vdd vdd vdd vdd vdd vdd
+ upp8 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ valid_reg 0 0 0 0
+ vdd vdd vdd vdd vdd 0 sar_adc_core
cloadp comp_p 0 5f
cloadn comp_n 0 5f

.control
save v(xcore.top_p) v(xcore.top_n) v(xcore.botp8) v(xcore.botn8)
let tend = 4.5 * tclk
tran 0.2n $&tend

* read the plates in the precharge before the decisions of cycles 3 and 4
foreach cycle 3 4
  let instant = ($cycle + 0.5) * tclk - 2n
  meas tran top_p find v(xcore.top_p) at=$&instant
  meas tran top_n find v(xcore.top_n) at=$&instant
  meas tran bottom_p find v(xcore.botp8) at=$&instant
  meas tran bottom_n find v(xcore.botn8) at=$&instant
  echo plates $cycle $&top_p $&top_n $&bottom_p $&bottom_n
end
.endc

.end

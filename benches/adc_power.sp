mellow-sar power at 1 MS/s with the controller as kit cells

.include ../spice/sar_adc_core.spice
.include sar_adc_gates.spice

* timing: conversion m tracks from 214.2 ns + m x 999.6 ns; power is averaged over
* conversions 1 and 2, after the first conversion from reset
.param tclk=71.4n
.param tconv={14*tclk}
.param tstep={3*tclk+5n}
.param l0=0.31 l1=-0.57 l2=0.18
.param vfs=1.2 vmid=0.9
.csparam tclk={tclk}
.csparam tconv={tconv}
.csparam level1={l1}
.csparam level2={l2}

* bit timing: 0 synchronous, 1 asynchronous at the delay's trim code
.param async_en=0
.param trim=0

.options klu

* supply and references, each through 10 Ohm
vsup vdd 0 {vdd}
vreft_src vreft_src 0 1.5
vrefb_src vrefb_src 0 0.3
vcm_src vcm_src 0 0.9
rreft vreft_src vreft 10
rrefb vrefb_src vrefb 10
rvcm vcm_src vcm 10

* clock and reset through 50 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 50

* static mode and trim pins
vasync async_en 0 {vdd*async_en}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* inputs through 2 kOhm with 2 pF at each pin
vinp inp_src 0 pwl(0 {vmid+vfs*l0/2}
+ {tstep+1*tconv} {vmid+vfs*l0/2} {tstep+1*tconv+1n} {vmid+vfs*l1/2}
+ {tstep+2*tconv} {vmid+vfs*l1/2} {tstep+2*tconv+1n} {vmid+vfs*l2/2})
vinn inn_src 0 pwl(0 {vmid-vfs*l0/2}
+ {tstep+1*tconv} {vmid-vfs*l0/2} {tstep+1*tconv+1n} {vmid-vfs*l1/2}
+ {tstep+2*tconv} {vmid-vfs*l1/2} {tstep+2*tconv+1n} {vmid-vfs*l2/2})
rinp inp_src vinp 2k
rinn inn_src vinn 2k
cinp vinp 0 2p
cinn vinn 0 2p

* converter, outputs into light loads
xadc vinp vinn vreft vrefb vcm clk rst_n async_en trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc ovr busy vdd 0 sar_adc
cdata9 data9 0 5f
cdata8 data8 0 5f
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
ceoc eoc 0 5f
covr ovr 0 5f
cbusy busy 0 5f

.control
save v(vdd) i(vsup) i(vreft_src) i(vrefb_src) i(vcm_src) v(eoc)
+ v.xadc.vcontrol#branch v.xadc.vcomparator#branch v.xadc.vsamplers#branch
+ v.xadc.vswitches#branch v.xadc.vdelay#branch
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
let tend = 3*tclk + 3*tconv + 10n
tran 2n $&tend

* average the power that the supply and the three references deliver
let tfrom = 3*tclk + tconv
let tto = 3*tclk + 3*tconv
let delivered = -(v(vdd) * i(vsup) + 1.5 * i(vreft_src) + 0.3 * i(vrefb_src) + 0.9 * i(vcm_src))
let supply = -(v(vdd) * i(vsup))
let references = -(1.5 * i(vreft_src) + 0.3 * i(vrefb_src) + 0.9 * i(vcm_src))
meas tran power avg delivered from=$&tfrom to=$&tto
meas tran supply_power avg supply from=$&tfrom to=$&tto
meas tran reference_power avg references from=$&tfrom to=$&tto
let power_uw = power * 1e6
let supply_uw = supply_power * 1e6
let reference_uw = reference_power * 1e6
print power_uw supply_uw reference_uw

* split the supply's share by block
let controller = v(vdd) * v.xadc.vcontrol#branch
let comparator = v(vdd) * v.xadc.vcomparator#branch
let samplers = v(vdd) * v.xadc.vsamplers#branch
let switches = v(vdd) * v.xadc.vswitches#branch
let delay = v(vdd) * v.xadc.vdelay#branch
meas tran controller_power avg controller from=$&tfrom to=$&tto
meas tran comparator_power avg comparator from=$&tfrom to=$&tto
meas tran samplers_power avg samplers from=$&tfrom to=$&tto
meas tran switches_power avg switches from=$&tfrom to=$&tto
meas tran delay_power avg delay from=$&tfrom to=$&tto
let controller_uw = controller_power * 1e6
let comparator_uw = comparator_power * 1e6
let samplers_uw = samplers_power * 1e6
let switches_uw = switches_power * 1e6
let delay_uw = delay_power * 1e6
let rest_uw = supply_uw - controller_uw - comparator_uw - samplers_uw - switches_uw - delay_uw
print controller_uw comparator_uw samplers_uw switches_uw delay_uw rest_uw

* count the eoc pulses
* The first conversion after reset raises none, so a working controller gives exactly two,
* for the second and third inputs.
let half = v(vdd)[0] / 2
let high = v(eoc) gt half
let points = length(high)
let eoc_pulses = 0
let index = 1
while index < points
  if high[index] > high[index - 1]
    let eoc_pulses = eoc_pulses + 1
  end
  let index = index + 1
end
print eoc_pulses

* read the codes at the rising edges of eoc against the ideal transfer
* The tolerance of the project row covers the gain error that the plan's top-plate
* parasitic allows (range at least 96.5%, 10 LSB at 57% of full scale) and 2 LSB of offset.
if eoc_pulses = 2
  let worst = 0
  let k = 1
  while k <= 2
    meas tran teoc when v(eoc)=$&half rise=$&k
    let code = 0
    let bit = 9
    while bit >= 0
      meas tran level find v(data$&bit) at=$&teoc
      if level > half
        let code = code + 2^bit
      end
      let bit = bit - 1
    end
    if k = 1
      let expected = floor(512 + 512 * level1)
    else
      let expected = floor(512 + 512 * level2)
    end
    echo gate-level conversion $&k: code $&code, ideal $&expected
    if abs(code - expected) > worst
      let worst = abs(code - expected)
    end
    let k = k + 1
  end
  let gate_code_error_lsb = worst
  print gate_code_error_lsb
else
  echo gate-level conversion: $&eoc_pulses eoc pulses, two expected, so no code is judged
end
.endc

.end

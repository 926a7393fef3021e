mellow-sar DC conversions on transistors

.include ../spice/sar_adc_core.spice
.include sar_adc_cosim.spice

* timing: reset is released before the third clock edge, so conversion m tracks from
* 214.2 ns + m x 999.6 ns; conversion 0 raises no eoc and is discarded
.param tclk=71.4n
.param tconv={14*tclk}
.param tstart={3*tclk}
.param tstep={tstart+5n}
.csparam tclk={tclk}
.csparam tconv={tconv}
.csparam tstart={tstart}

* differential inputs as fractions of full scale, spread unevenly within 95%
.param l0=0 l1=-0.94 l2=0.62 l3=-0.43 l4=0.07 l5=0.94 l6=-0.71 l7=0.36 l8=-0.12

* conversion 9 repeats conversion 4, because the held top plates float
.param l9=l4
.param vfs=1.2 vmid=0.9

* bit timing: 0 synchronous, 1 asynchronous at the delay's trim code
.param async_en=0
.param trim=0
.csparam async_en={async_en}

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
+ {tstep+2*tconv} {vmid+vfs*l1/2} {tstep+2*tconv+1n} {vmid+vfs*l2/2}
+ {tstep+3*tconv} {vmid+vfs*l2/2} {tstep+3*tconv+1n} {vmid+vfs*l3/2}
+ {tstep+4*tconv} {vmid+vfs*l3/2} {tstep+4*tconv+1n} {vmid+vfs*l4/2}
+ {tstep+5*tconv} {vmid+vfs*l4/2} {tstep+5*tconv+1n} {vmid+vfs*l5/2}
+ {tstep+6*tconv} {vmid+vfs*l5/2} {tstep+6*tconv+1n} {vmid+vfs*l6/2}
+ {tstep+7*tconv} {vmid+vfs*l6/2} {tstep+7*tconv+1n} {vmid+vfs*l7/2}
+ {tstep+8*tconv} {vmid+vfs*l7/2} {tstep+8*tconv+1n} {vmid+vfs*l8/2}
+ {tstep+9*tconv} {vmid+vfs*l8/2} {tstep+9*tconv+1n} {vmid+vfs*l9/2})
vinn inn_src 0 pwl(0 {vmid-vfs*l0/2}
+ {tstep+1*tconv} {vmid-vfs*l0/2} {tstep+1*tconv+1n} {vmid-vfs*l1/2}
+ {tstep+2*tconv} {vmid-vfs*l1/2} {tstep+2*tconv+1n} {vmid-vfs*l2/2}
+ {tstep+3*tconv} {vmid-vfs*l2/2} {tstep+3*tconv+1n} {vmid-vfs*l3/2}
+ {tstep+4*tconv} {vmid-vfs*l3/2} {tstep+4*tconv+1n} {vmid-vfs*l4/2}
+ {tstep+5*tconv} {vmid-vfs*l4/2} {tstep+5*tconv+1n} {vmid-vfs*l5/2}
+ {tstep+6*tconv} {vmid-vfs*l5/2} {tstep+6*tconv+1n} {vmid-vfs*l6/2}
+ {tstep+7*tconv} {vmid-vfs*l6/2} {tstep+7*tconv+1n} {vmid-vfs*l7/2}
+ {tstep+8*tconv} {vmid-vfs*l7/2} {tstep+8*tconv+1n} {vmid-vfs*l8/2}
+ {tstep+9*tconv} {vmid-vfs*l8/2} {tstep+9*tconv+1n} {vmid-vfs*l9/2})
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
save v(eoc) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(vdd) v(ovr)
+ v(xadc.sample) v(xadc.comp_en) v(xadc.comp_p) v(xadc.comp_n) v(xadc.valid_reg) v(busy)
let tend = tstart + 10 * tconv + 50n
tran 2n $&tend

* read each code at the rising edge of eoc, and the top-plate common mode at each decision
let half = v(vdd)[0] / 2
let shift = 0
let k = 1
while k <= 9
  let tbegin = tstart + k * tconv
  meas tran teoc when v(eoc)=$&half rise=$&k
  let thold = tbegin + 3 * tclk
  meas tran vinp_held find v(inp_src) at=$&thold
  meas tran vinn_held find v(inn_src) at=$&thold
  let vd = vinp_held - vinn_held
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(data$&bit) at=$&teoc
    if level > half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  meas tran ovr_level find v(ovr) at=$&teoc
  echo overrun $&k $&ovr_level
  if k = 4
    let repeated = code
  end
  if k < 9
    echo conversion $&k $&vd $&code
  else
    let repeat_code_difference = abs(code - repeated)
  end
  let cycle = 3
  while cycle <= 12
    let tdecide = tbegin + (cycle + 1) * tclk - 6.4n
    meas tran ptop find v(xadc.xcore.top_p) at=$&tdecide
    meas tran ntop find v(xadc.xcore.top_n) at=$&tdecide
    let common = (ptop + ntop) / 2
    if cycle = 3
      let first = common
    end
    if abs(common - first) > shift
      let shift = abs(common - first)
    end
    let cycle = cycle + 1
  end
  let k = k + 1
end
let top_cm_shift_mv = shift * 1000
print top_cm_shift_mv repeat_code_difference

* keep the bit loop's edges for the asynchronous figures
if async_en > 0
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt v(xadc.sample) v(xadc.comp_en) v(xadc.comp_p) v(xadc.comp_n) v(xadc.valid_reg) v(busy)
end
.endc

.end

comparator decision time at 1 mV

.include ../spice/sar_comparator.spice

.param vcm_level=0.9
.param sign=1
.param overdrive=1m
.param store=0.15

* supplies
* The comparator has its own supply source, so its charge per decision can be read alone.
vsupply vdd 0 {vdd}
vcomp vdd_comp 0 {vdd}
vground vss 0 0

* system clock through 50 Ohm, high first (precharge)
vclock clock_source 0 pulse({vdd} 0 35.2n 1n 1n 34.7n 71.4n)
rclock clock_source clock 50

* comparator clock gate as in the core, comp_en held high
xgate clock vss vss vss vdd vdd comp_clk sky130_fd_sc_hd__nor2_1

* top plates
* The top plates float as in a conversion. The 1 TOhm paths stand for the open sampler and
* set the 1 mV input at the operating point. The bottom plates sit at VCM through 10 Ohm,
* except during the first evaluation, which stores the opposite bit with a large input.
vbiasp biasp 0 {vcm_level + sign*overdrive/2}
vbiasn biasn 0 {vcm_level - sign*overdrive/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbotp botp_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level - sign*store/2} 80n {vcm_level - sign*store/2} 81n {vcm_level})
vbotn botn_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level + sign*store/2} 80n {vcm_level + sign*store/2} 81n {vcm_level})
rbotp botp_source botp 10
rbotn botn_source botn 10

* comparator and its loads
xdut inp inn comp_clk outp outn valid vdd_comp vss sar_comparator
xbufp outp vss vss vdd vdd outp_buffered sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd outn_buffered sky130_fd_sc_hd__buf_2
xbufv valid vss vss vdd vdd valid_buffered sky130_fd_sc_hd__buf_2
cloadp outp_buffered vss 10f
cloadn outn_buffered vss 10f
cloadv valid_buffered vss 10f

.options klu

.control
set wr_singlescale
save comp_clk outp outn outp_buffered outn_buffered inp inn vdd i(vcomp)

* run both input signs, each after the opposite stored bit
* The charge is taken over the measured evaluation and the precharge after it.
let worst = 0
let worst_buffered = 0
let worst_charge = 0
foreach polarity 1 -1
  alterparam sign = $polarity
  reset
  tran 10p 180n 0 10p
  let half = v(vdd)[0]/2
  let clock_level = v(comp_clk)/half
  if $polarity > 0
    let out_level = v(outp)/half
    let buffered_level = v(outp_buffered)/half
  else
    let out_level = v(outn)/half
    let buffered_level = v(outn_buffered)/half
  end
  meas tran clock_edge when clock_level=1 rise=2
  meas tran out_edge when out_level=1 rise=1 from=100n
  meas tran buffered_edge when buffered_level=1 rise=1 from=100n
  let delay = (out_edge - clock_edge)*1e9
  let delay_buffered = (buffered_edge - clock_edge)*1e9
  echo "sign $polarity: latch output $&delay ns, after buf_2 $&delay_buffered ns"
  if delay > worst
    let worst = delay
  end
  if delay_buffered > worst_buffered
    let worst_buffered = delay_buffered
  end

  meas tran charge integ i(vcomp) from=107.1n to=178.5n
  if -charge*1e15 > worst_charge
    let worst_charge = -charge*1e15
  end
end

let delay_ns = worst
let delay_buffered_ns = worst_buffered
let comparator_charge_fc = worst_charge
let comparator_power_uw = comparator_charge_fc*1e-15*v(vdd)[0]*10e6*1e6
print delay_ns delay_buffered_ns comparator_charge_fc comparator_power_uw
.endc

.end

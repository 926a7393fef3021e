comparator trip point on its DAC load

.include ../../spice/sar_adc_core.spice

* timing as in a conversion, controller outputs 0.5 ns after each rising edge
* The operating point is a settled precharge, so the first decision starts after 5 ns. It is
* cut to 5 ns, which left the trip point at tt within the search's 20 uV and saves 40% of
* the run. The precharge before the second decision is a whole half cycle.
.param tclk=71.4n
.param lag=0.5n
.param tfirst=5n
.param tshort=5n
.param vfs=1.2 vmid=0.9
.param tsecond={tfirst+tshort+tclk/2}
.csparam tsecond={tsecond}

* configuration of the second decision: 1 every pair towards the +full-scale end, -1 every
* pair towards the -full-scale end, 0 every pair at VCM
* The held difference is the trial added to an aim that nearly cancels the configuration's
* step, so the control section bisects a small number that it passes on in full.
.param configuration=0
.param trial=0
.param aim={configuration*vfs*511/512*0.98}

.options klu

* supply and references, each through 10 Ohm
vsup vdd 0 {vdd}
vreft_src vreft_src 0 1.5
vrefb_src vrefb_src 0 0.3
vcm_src vcm_src 0 0.9
rreft vreft_src vreft 10
rrefb vrefb_src vrefb 10
rvcm vcm_src vcm 10

* clock through 50 Ohm with 1 ns edges, high first so that the comparator starts in precharge
vclk clk_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+1n} 0 {tfirst+tshort} 0 {tfirst+tshort+1n} {vdd}
+ {tsecond} {vdd} {tsecond+1n} 0)
rclk clk_src clk 50

* inputs at VCM through 2 kOhm with 2 pF at each pin
vinp inp_src 0 {vmid}
vinn inn_src 0 {vmid}
rinp inp_src vinp 2k
rinn inn_src vinn 2k
cinp vinp 0 2p
cinn vinn 0 2p

* held plates
* The samplers stay open, and the trial's difference is set on the floating plates at the
* operating point and released at the start of the transient.
.ic v(xcore.top_p)={vmid+(aim+trial)/2} v(xcore.top_n)={vmid-(aim+trial)/2}

* controller outputs: decide first with every pair at VCM, as a conversion does, then move
* every pair at once on the rising edge
* Towards the +full-scale end the p side goes to VREFB and the n side to VREFT, as a run of
* ones leaves them.
vsample sample 0 0
vcompen comp_en 0 {vdd}
.param tmove={tfirst+tshort+lag}
vcm cm 0 pwl(0 {vdd} {tmove} {vdd} {tmove+0.1n} {vdd*(1-abs(configuration))})
vupp upp 0 pwl(0 0 {tmove} 0 {tmove+0.1n} {vdd*max(-configuration, 0)})
vupn upn 0 pwl(0 0 {tmove} 0 {tmove+0.1n} {vdd*max(configuration, 0)})

* core: samplers held open, every pair on the same three controller outputs
xcore vinp vinn vreft vrefb vcm clk clk_ctl comp_p comp_n sample comp_en
+ cm cm cm cm cm cm cm cm cm
+ upp upp upp upp upp upp upp upp upp
+ upn upn upn upn upn upn upn upn upn
+ valid_reg 0 0 0 0
+ vdd vdd vdd vdd vdd 0 sar_adc_core
cloadp comp_p 0 5f
cloadn comp_n 0 5f

.control
save v(xcore.top_p) v(xcore.top_n) v(xcore.cmp_outp) v(xcore.cmp_valid) v(vdd)
let tend = tsecond + 8n
let tplates = tsecond - 2n
let tsave = tplates - 1n

* bisect on the held difference
* Each trial reads the plates 2 ns before the second decision and that decision at the end.
* The first trial aims 8 mV above zero plates and gives the trial that zeroes them, and the
* rest bisect 16 mV either side of it. Steps are held to 50 ps: at 200 ps the trip point moved
* by 0.8 mV, and 20 ps took the same decisions as 50 ps.
let range = 16m
let steps = 11
let trial_value = 8m
let low = 0
let high = 0
let k = 0
let plates_uv = 0
let one = 0
let decided = 0
let half = 0
let last = 0
while k <= steps
  if k > 0
    let trial_value = (low + high) / 2
  end
  set trial_text = "$&trial_value"
  alterparam trial = $trial_text
  reset
  tran 50p $&tend $&tsave 50p
  meas tran top_p find v(xcore.top_p) at=$&tplates
  meas tran top_n find v(xcore.top_n) at=$&tplates
  let plates_uv = (top_p - top_n) * 1e6
  let half = v(vdd)[0] / 2
  let last = length(v(xcore.cmp_valid)) - 1
  let decided = 0
  if v(xcore.cmp_valid)[last] > half
    let decided = 1
  end
  let one = 0
  if v(xcore.cmp_outp)[last] > half
    let one = 1
  end
  echo "trial $&k $&plates_uv $&one $&decided"
  if k = 0
    let low = trial_value - plates_uv * 1e-6 - range
    let high = trial_value - plates_uv * 1e-6 + range
  else
    if one
      let high = trial_value
    else
      let low = trial_value
    end
  end
  let k = k + 1
end
.endc

.end

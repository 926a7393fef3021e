comparator trip point on its DAC load

.include ../../spice/sar_adc_core.spice

* timing as in a conversion, controller outputs 0.5 ns after each rising edge
* The operating point is a settled precharge, so the first decision starts after 2 ns, which
* moved no trip point by more than 0.5 uV from a start at 5 ns. The first decision lasts
* 5 ns, which left the trip point at tt within 20 uV of a whole half cycle and saves 40% of
* the run. The precharge before the second decision stays a whole half cycle: the pair's
* drains keep some 20 uV of the first decision at its end, and a 25 ns precharge moved the
* trip point by 14 uV at tt and 9 uV at slow_cold. The second decision gets 12 ns, because the
* drawn comparator left a trial within a few uV of its trip point undecided after 6 ns at slow_cold.
.param tclk=71.4n
.param lag=0.5n
.param tfirst=2n
.param tshort=5n
.param tsettle={tclk/2}
.param ttail=12n
.param vfs=1.2 vmid=0.9
.param tsecond={tfirst+tshort+tsettle}
.csparam tsecond={tsecond}
.csparam ttail={ttail}

* configuration of the second decision: 1 every pair towards the +full-scale end, -1 every
* pair towards the -full-scale end, 0 every pair at VCM
* The held difference is the trial added to an aim that nearly cancels the configuration's
* step, so the control section searches a small number that it passes on in full.
.param configuration=0
.param trial=0
.param aim={configuration*vfs*511/512*0.98}

* search: the plates that the first trial aims at and their offset from the trial (zero when
* unknown), the most trials, the bracket aimed at, and the largest latch difference taken as
* linear in the plates
.param guess=0
.param offset=0
.param trials=10
.param width=10u
.param linear=50m
.csparam guess={guess}
.csparam offset={offset}
.csparam trials={trials}
.csparam width={width}
.csparam linear={linear}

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
save v(xcore.top_p) v(xcore.top_n) v(xcore.xcmp.ap) v(xcore.xcmp.an) v(xcore.cmp_outp) v(xcore.cmp_valid) v(vdd)
let tend = tsecond + ttail
let tplates = tsecond - 2n
let tsave = tplates - 1n

* read-out levels
* Besides the plates 2 ns before the second decision and the decision itself, each trial
* reads the latch difference where the latch's common mode falls through each level (a
* fraction of vdd). Near the trip point every read-out is linear in the plates, and its zero
* lies nearer the trip point the later its level, while its linear range shrinks. At the first
* level the read-out gains about 6 V/V at every corner.
let levels = vector(5)
let levels[0] = 0.95
let levels[1] = 0.9
let levels[2] = 0.8
let levels[3] = 0.7
let levels[4] = 0.6
let first_gain = 6

* trial records
let held = vector(trials)
let values = vector(trials)
let ones = vector(trials)
let read0 = vector(trials)
let read1 = vector(trials)
let read2 = vector(trials)
let read3 = vector(trials)
let read4 = vector(trials)
let read = vector(5)
let here = vector(5)
let there = vector(5)

* Steps are held to 50 ps through the whole run: at 200 ps the trip point moved by 0.8 mV,
* and 20 ps took the same decisions as 50 ps.
let k = 0
let trial_value = guess - offset
let done = 0
while done = 0
  set trial_text = "$&trial_value"
  alterparam trial = $trial_text
  reset
  tran 50p $&tend $&tsave 50p

  * read the plates and the decision
  meas tran top_p find v(xcore.top_p) at=$&tplates
  meas tran top_n find v(xcore.top_n) at=$&tplates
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

  * read the latch at each level
  let common = v(xcore.xcmp.ap) + v(xcore.xcmp.an)
  let latch = v(xcore.xcmp.ap) - v(xcore.xcmp.an)
  let j = 0
  while j < 5
    let crossing = 2 * levels[j] * v(vdd)[0]
    meas tran at_level when common=$&crossing fall=1 from=$&tsecond
    meas tran read_level find latch at=$&at_level
    let read[j] = read_level
    let j = j + 1
  end

  * record the trial
  let held[k] = top_p - top_n
  let values[k] = trial_value
  let ones[k] = one
  let read0[k] = read[0]
  let read1[k] = read[1]
  let read2[k] = read[2]
  let read3[k] = read[3]
  let read4[k] = read[4]
  let trial_uv = trial_value * 1e6
  let plates_uv = held[k] * 1e6
  let mv0 = read[0] * 1e3
  let mv1 = read[1] * 1e3
  let mv2 = read[2] * 1e3
  let mv3 = read[3] * 1e3
  let mv4 = read[4] * 1e3
  echo "trial $&k $&trial_uv $&plates_uv $&one $&decided $&mv0 $&mv1 $&mv2 $&mv3 $&mv4"

  * find the highest 0 and the lowest 1
  let have_low = 0
  let have_high = 0
  let low = 0
  let high = 0
  let i = 0
  while i <= k
    if ones[i]
      if (have_high = 0) | (held[i] < high)
        let high = held[i]
      end
      let have_high = 1
    else
      if (have_low = 0) | (held[i] > low)
        let low = held[i]
      end
      let have_low = 1
    end
    let i = i + 1
  end
  let newest = k
  let k = k + 1
  if have_low & have_high
    if high - low < width * 1.001
      let done = 1
    end
  end
  if k >= trials
    let done = 1
  end

  if done = 0
    * estimate the trip point
    * A trial far from the trip point steps with the first level's usual gain. Once the
    * earlier trial nearest the trip point reads within a quarter of the linear range at the
    * first level, a secant through it and the newest trial is taken on the latest level at
    * which both read linearly.
    let estimate = held[newest] + read0[newest] / first_gain
    let other = -1
    let i = 0
    while i < newest
      if abs(read0[i]) <= linear / 4
        if other < 0
          let other = i
        else
          if abs(read0[i]) < abs(read0[other])
            let other = i
          end
        end
      end
      let i = i + 1
    end
    if other >= 0
      let here[0] = read0[newest]
      let here[1] = read1[newest]
      let here[2] = read2[newest]
      let here[3] = read3[newest]
      let here[4] = read4[newest]
      let there[0] = read0[other]
      let there[1] = read1[other]
      let there[2] = read2[other]
      let there[3] = read3[other]
      let there[4] = read4[other]
      let level = 0
      let j = 1
      while j < 5
        if (abs(here[j]) <= linear) & (abs(there[j]) <= linear)
          let level = j
        end
        let j = j + 1
      end
      let slope = (here[level] - there[level]) / (held[newest] - held[other])
      if slope < 0
        let estimate = held[newest] - here[level] / slope
      end
    end

    * bisect once six trials have both decisions
    * The drawn comparator's read-outs can cross zero tens of uV from the trip point, where the
    * secant then stalls on one side of the bracket.
    if have_high & have_low & (k >= 6)
      let estimate = (low + high) / 2
    end

    * keep the estimate half a bracket inside the decisions so far
    let margin = width / 4
    if have_high & (estimate > high - 2 * margin)
      let estimate = high - 2 * margin
    end
    if have_low & (estimate < low + 2 * margin)
      let estimate = low + 2 * margin
    end

    * step a quarter bracket past the estimate, towards the nearer decision of the other kind
    let aim_plates = estimate - margin
    if have_high & have_low
      if high - estimate > estimate - low
        let aim_plates = estimate + margin
      end
    else
      if have_low
        let aim_plates = estimate + margin
      end
    end
    let trial_value = values[newest] + aim_plates - held[newest]
  end
end
echo "trials_run = $&k"
.endc

.end

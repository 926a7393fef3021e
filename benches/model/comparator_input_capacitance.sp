comparator input capacitance in precharge and in evaluation

.include ../../spice/sar_comparator.spice

* The inputs are driven apart by 1 V AC around their bias, so each input's current gives the
* capacitance that a top plate sees while the two plates step in opposite directions, as they
* do in a conversion.
.param vmid=0.9
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vclock clk 0 0
vinp inp 0 dc {vmid} ac 0.5
vinn inn 0 dc {vmid} ac 0.5 180
xdut inp inn clk outp outn valid vdd 0 sar_comparator
cloadp outp 0 5f
cloadn outn 0 5f
cloadv valid 0 5f

.control
let scale = 1e15 / (2 * pi * 1e6 * 0.5)
let vmid = 0.9

* precharge at five plate levels, each input in turn at the level and its twin mirrored about VCM
foreach level 300 600 900 1200 1500
  let level_at = $level / 1000
  let level_mirrored = 2 * vmid - level_at
  alter vinp dc = $&level_at
  alter vinn dc = $&level_mirrored
  ac lin 1 1meg 1meg
  let cap = abs(imag(i(vinp))) * scale
  echo precharge_inp_ff_$level = $&cap
end
foreach level 300 600 900 1200 1500
  let level_at = $level / 1000
  let level_mirrored = 2 * vmid - level_at
  alter vinp dc = $&level_mirrored
  alter vinn dc = $&level_at
  ac lin 1 1meg 1meg
  let cap = abs(imag(i(vinn))) * scale
  echo precharge_inn_ff_$level = $&cap
end

* evaluation, tail on, both plates at VCM
* The operating point is the balanced latch with its drains discharged to about 20 mV, the
* end of the evaluation, where the pair is in triode. The figure is therefore the largest load
* of the evaluation, above what the plates see while the drains integrate.
alter vinp dc = $&vmid
alter vinn dc = $&vmid
alter vclock dc = $&supply
ac lin 1 1meg 1meg
let cap_p = abs(imag(i(vinp))) * scale
let cap_n = abs(imag(i(vinn))) * scale
echo evaluation_inp_ff = $&cap_p
echo evaluation_inn_ff = $&cap_n
.endc

.end

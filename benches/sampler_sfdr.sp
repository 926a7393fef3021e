* sampler_sfdr: bootstrapped samplers into their DAC load, 31 cycles in 64 conversions

.include ../spice/sar_sampler.spice
.include ../spice/sar_cdac.spice
.include ../spice/sar_dac_switch.spice
.include ../spice/sar_comparator.spice

.param amplitude=0.5348
.param frequency=484.375k
.param period=1u
.param delay=5n
.param track=213n
.param conversions=66
.csparam period={period}
.csparam delay={delay}
.csparam opens={delay + track + 2n}
.csparam conversions={conversions}

.options klu

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vreft_source vreft_source 0 1.5
vrefb_source vrefb_source 0 0.3
vcm_source vcm_source 0 0.9
rreft vreft_source vreft 10
rrefb vrefb_source vrefb 10
rvcm vcm_source vcm 10

* input, -1 dBFS in antiphase
vinp_source vinp_source 0 sin(0.9 {amplitude} {frequency} 0 0 0)
vinn_source vinn_source 0 sin(0.9 {-amplitude} {frequency} 0 0 0)
rinp vinp_source vinp 2k
rinn vinn_source vinn 2k
cinp vinp vss 2p
cinn vinn vss 2p

* sample clock, track 214 ns of every 1 us
* The drivers and their wire loads are those of sar_adc_core.
vsample_source sample_source 0 pulse(0 {vdd} {delay} 1n 1n {track} {period})
rsample sample_source sample_in 50
xbuffer sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xinverter sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_2
cwsample sample vss 20f
cwsample_b sample_b vss 20f

* samplers
xsp vinp top_p sample sample_b vdd vss sar_sampler
xsn vinn top_n sample sample_b vdd vss sar_sampler

* arrays
xdacp top_p botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm sar_cdac
xdacn top_n botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm sar_cdac

* bottom plates held at VCM
xswp8 botp8 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp7 botp7 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp6 botp6 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp5 botp5 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp4 botp4 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp3 botp3 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp2 botp2 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp1 botp1 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswp0 botp0 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn8 botn8 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn7 botn7 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn6 botn6 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn5 botn5 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn4 botn4 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn3 botn3 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn2 botn2 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn1 botn1 vdd vss vreft vrefb vcm vdd vss sar_dac_switch
xswn0 botn0 vdd vss vreft vrefb vcm vdd vss sar_dac_switch

* comparator on the top plates, clock held low
* Precharge is the comparator's bias while the samplers track, so its input pair loads each
* plate as it does in the converter.
xcomparator top_p top_n vss outp outn valid vdd vss sar_comparator

.control
save v(top_p) v(top_n) v(vinp) v(vinn) v(sample) v(sample_b) v(vdd) v(vss)
+ v(xsp.boost) v(xsp.bottom) v(xsp.delay1) v(xsp.delay2) v(xsp.delay3) v(xsp.discharge) v(xsp.gate) v(xsp.igate) v(xsp.middle) v(xsp.pgate) v(xsp.release) v(xsp.stack)
+ v(xsn.boost) v(xsn.bottom) v(xsn.delay1) v(xsn.delay2) v(xsn.delay3) v(xsn.discharge) v(xsn.gate) v(xsn.igate) v(xsn.middle) v(xsn.pgate) v(xsn.release) v(xsn.stack)

* run every conversion
* A print step of one period puts the linearized points 5 ns before each track starts.
let stop = conversions * period
tran $&period $&stop 0 2n

* find the largest terminal voltages of both samplers
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.gate) - v(top_p))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.gate) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.release) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample_b) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample_b) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay1) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay1) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay2) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay2) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay3) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay3) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.delay3) - v(xsp.stack))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.igate) - v(xsp.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.pgate) - v(xsp.boost))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(vdd) - v(xsp.middle))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample) - v(xsp.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.discharge) - v(xsp.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsp.discharge) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.gate) - v(top_n))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.gate) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.release) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay1) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay1) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay2) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay2) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay3) - v(vss))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay3) - v(vdd))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.delay3) - v(xsn.stack))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.igate) - v(xsn.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.pgate) - v(xsn.boost))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(vdd) - v(xsn.middle))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(sample) - v(xsn.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.discharge) - v(xsn.bottom))))
let vgs_max_v = max(vgs_max_v, vecmax(abs(v(xsn.discharge) - v(vdd))))

let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.gate) - v(vinp))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.gate) - v(xsp.boost))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.release) - v(xsp.bottom))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample_b) - v(xsp.delay1))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay1) - v(xsp.delay2))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay2) - v(xsp.delay3))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay1) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay2) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay3) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsp.release))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.delay3) - v(xsp.release))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsp.stack))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.igate) - v(vinp))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.pgate) - v(xsp.gate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.pgate) - v(xsp.igate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(vdd) - v(xsp.igate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.igate) - v(xsp.pgate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsp.pgate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(vdd) - v(xsp.gate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsp.discharge) - v(xsp.middle))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsp.discharge))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.gate) - v(vinn))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.gate) - v(xsn.boost))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.release) - v(xsn.bottom))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample_b) - v(xsn.delay1))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay1) - v(xsn.delay2))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay2) - v(xsn.delay3))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay1) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay2) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay3) - v(vss))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsn.release))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.delay3) - v(xsn.release))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsn.stack))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.igate) - v(vinn))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.pgate) - v(xsn.gate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.pgate) - v(xsn.igate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(vdd) - v(xsn.igate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.igate) - v(xsn.pgate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsn.pgate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(vdd) - v(xsn.gate))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(xsn.discharge) - v(xsn.middle))))
let vgd_max_v = max(vgd_max_v, vecmax(abs(v(sample) - v(xsn.discharge))))

let vds_max_v = max(vds_max_v, vecmax(abs(v(vinp) - v(top_p))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.boost) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.bottom) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay1) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay1) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay2) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay2) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay3) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.delay3) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(vss) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.release) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.release) - v(xsp.stack))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.stack) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(vinp) - v(xsp.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.gate) - v(xsp.boost))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.igate) - v(xsp.boost))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.igate) - v(xsp.middle))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.pgate) - v(xsp.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.pgate) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.gate) - v(xsp.middle))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.middle) - v(xsp.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.middle) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.discharge) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsp.discharge) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(vinn) - v(top_n))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.boost) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.bottom) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay1) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay1) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay2) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay2) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay3) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.delay3) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.release) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.release) - v(xsn.stack))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.stack) - v(vss))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(vinn) - v(xsn.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.gate) - v(xsn.boost))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.igate) - v(xsn.boost))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.igate) - v(xsn.middle))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.pgate) - v(xsn.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.pgate) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.gate) - v(xsn.middle))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.middle) - v(xsn.bottom))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.middle) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.discharge) - v(vdd))))
let vds_max_v = max(vds_max_v, vecmax(abs(v(xsn.discharge) - v(vss))))
echo vgs_max_v = $&vgs_max_v
echo vgd_max_v = $&vgd_max_v
echo vds_max_v = $&vds_max_v

* find the largest change of the held value in each hold but the first two
* Each window starts 20 ns after the switches open and ends 1 ns before the next track starts.
* At slow_cold the charge injection takes about 5 ns to settle, so a start 2 ns after the edge
* read the tail of the pedestal as droop. The values are reset first, so a failed measure
* gives a change of about 1 kV instead of the last good one.
let difference = v(top_p) - v(top_n)
let k = 2
while k < conversions
  let begin = k * period + opens + 20n
  let end = (k + 1) * period + delay - 1n
  let start = 1e3
  let highest = 1e3
  let lowest = -1e3
  meas tran start find difference at=$&begin
  meas tran highest max difference from=$&begin to=$&end
  meas tran lowest min difference from=$&begin to=$&end
  let change = max(highest - start, start - lowest)
  echo droop $&k $&change
  let k = k + 1
end

* print the input pins' difference 4 ns and 2 ns before each switch opens
* The pins are read before the sample edge, because the plate grounding at hold draws a dip
* from the source while the switch is still on.
let pins = v(vinp) - v(vinn)
let k = 2
while k < conversions
  let early = k * period + opens - 4n
  let late = k * period + opens - 2n
  meas tran pin_early find pins at=$&early
  meas tran pin_late find pins at=$&late
  echo pin $&k $&pin_early $&pin_late
  let k = k + 1
end

* print the held differential value of each conversion but the first two
linearize v(top_p) v(top_n)
let held = v(top_p) - v(top_n)
let k = 3
while k <= conversions
  let index = k - 1
  let value = held[k]
  echo held $&index $&value
  let k = k + 1
end
.endc

.end

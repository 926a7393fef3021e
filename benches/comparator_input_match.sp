comparator input capacitance difference between the two inputs

.include ../spice/sar_comparator.spice

* The plates sit at VCM, where common-mode charge recovery holds them through a conversion,
* and are driven apart by 1 V AC, as the two arrays step them. Each input's current gives the
* capacitance that its top plate sees from the comparator.
.param vmid=0.9
.csparam supply={vdd}

* supplies and inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 0
vinp inp 0 dc {vmid} ac 0.5
vinn inn 0 dc {vmid} ac 0.5 180

* comparator and its loads
xdut inp inn clk outp outn valid vdd vss sar_comparator
xbufp outp vss vss vdd vdd outp_buffered sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd outn_buffered sky130_fd_sc_hd__buf_2
xbufv valid vss vss vdd vdd valid_buffered sky130_fd_sc_hd__buf_2

.control
let scale = 1e15/(2*pi*1e6*0.5)

* precharge, clock low
* Each analysis opens a plot of its own, so the figures are carried on as variables.
ac lin 1 1meg 1meg
let precharge_inp_ff = abs(imag(i(vinp)))*scale
let precharge_inn_ff = abs(imag(i(vinn)))*scale
let precharge_difference_ff = abs(precharge_inp_ff - precharge_inn_ff)
print precharge_inp_ff precharge_inn_ff precharge_difference_ff
set precharge_difference = "$&precharge_difference_ff"

* evaluation, clock high
* The operating point is the balanced latch with the pair's drains discharged, the end of the
* evaluation, where the pair is in triode and loads the plates most.
alter vclock dc = $&supply
ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6*0.5)
let evaluation_inp_ff = abs(imag(i(vinp)))*scale
let evaluation_inn_ff = abs(imag(i(vinn)))*scale
let evaluation_difference_ff = abs(evaluation_inp_ff - evaluation_inn_ff)
print evaluation_inp_ff evaluation_inn_ff evaluation_difference_ff

* larger of the two
let input_difference_ff = $precharge_difference
if evaluation_difference_ff > input_difference_ff
  let input_difference_ff = evaluation_difference_ff
end
print input_difference_ff
.endc

.end

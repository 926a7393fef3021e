comparator input-referred noise of the integration phase

* This is an estimate from .noise and covers the integration phase only. The devices are
* linearised where the integration ends (clock low, tail on, plates at 0.9 V through their
* conversion impedance, pair drains at the level where their difference peaks). The noise
* density at the drains, referred to the top-plate difference, is integrated from 244 Hz (the
* lowest bin of a 4096-point record at 1 MS/s, slower drift counts as offset) up to 1/(2 T).
* T is the effective integration time (integral of h)^2 / (integral of h^2), where h is the
* latch's sensitivity to its input over time. h is found in transient on the clocked latch,
* one short slice of input at a time, and the slices must add up to the response to a steady
* input.

.include ../spice/sar_comparator.spice

.param vcm_level=0.9
.param steady=0
.param slice_start=0
.param slice=0
.param slice_width=10p
.param linear_clock={vdd}
.param drain_hold={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clocked latch: system clock through 50 Ohm, precharge first
vclock clock_source 0 pulse({vdd} 0 2n 1n 1n 34.7n 71.4n)
rclock clock_source clock 50
xgate clock vss vss vss vdd vdd comp_clk sky130_fd_sc_hd__nor2_1

* clocked latch: floating top plates
* The steady input is set at the operating point through 1 TOhm (the open sampler). Slices of
* input arrive through the bottom plates, which otherwise sit at VCM through 10 Ohm.
vbiasp biasp 0 {vcm_level + steady/2}
vbiasn biasn 0 {vcm_level - steady/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbotp botp_source 0 pwl(0 {vcm_level} {slice_start} {vcm_level} {slice_start + 1p} {vcm_level + slice/2}
+ {slice_start + slice_width} {vcm_level + slice/2} {slice_start + slice_width + 1p} {vcm_level})
vbotn botn_source 0 pwl(0 {vcm_level} {slice_start} {vcm_level} {slice_start + 1p} {vcm_level - slice/2}
+ {slice_start + slice_width} {vcm_level - slice/2} {slice_start + slice_width + 1p} {vcm_level})
rbotp botp_source botp 10
rbotn botn_source botn 10

* clocked latch and its loads
xdut inp inn comp_clk outp outn valid vdd vss sar_comparator
xbufp outp vss vss vdd vdd outp_buffered sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd outn_buffered sky130_fd_sc_hd__buf_2
xbufv valid vss vss vdd vdd valid_buffered sky130_fd_sc_hd__buf_2
cloadp outp_buffered vss 10f
cloadn outn_buffered vss 10f
cloadv valid_buffered vss 10f

* linearised latch: clock low for .noise, so the tail is on
* The copy rests in precharge through the transients, because an inductor that carries the
* tail current into a transient drives the drain as a current source.
vclock_linear clock_linear_source 0 {linear_clock}
rclock_linear clock_linear_source clock_linear 50
xgate_linear clock_linear vss vss vss vdd vdd comp_clk_linear sky130_fd_sc_hd__nor2_1

* linearised latch: top plates, bottom plates driven apart by vdiff
vbias_linear bias_linear 0 {vcm_level}
rbiasp_linear bias_linear inp_linear 1T
rbiasn_linear bias_linear inn_linear 1T
xcapp_linear inp_linear botp_linear sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn_linear inn_linear botn_linear sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vcm_linear cm_linear 0 {vcm_level}
vdiff diff 0 dc 0 ac 1
ebotp_linear botp_linear_source cm_linear diff 0 0.5
ebotn_linear botn_linear_source cm_linear diff 0 -0.5
rbotp_linear botp_linear_source botp_linear 10
rbotn_linear botn_linear_source botn_linear 10

* linearised latch: hold the integrating nodes
* The pair's drains would discharge at DC, so each is held through 1 H, which is noiseless and
* open across the band. The latch nodes sit at vdd until the integration ends.
vdrain drain_level 0 {drain_hold}
ldrainp drain_level xlin.xp 1
ldrainn drain_level xlin.xn 1
vlatchp vdd xlin.ap 0
vlatchn vdd xlin.an 0

* linearised latch and its loads
xlin inp_linear inn_linear comp_clk_linear outp_linear outn_linear valid_linear vdd vss sar_comparator
xbufp_linear outp_linear vss vss vdd vdd outp_linear_buffered sky130_fd_sc_hd__buf_2
xbufn_linear outn_linear vss vss vdd vdd outn_linear_buffered sky130_fd_sc_hd__buf_2
xbufv_linear valid_linear vss vss vdd vdd valid_linear_buffered sky130_fd_sc_hd__buf_2
cloadp_linear outp_linear_buffered vss 10f
cloadn_linear outn_linear_buffered vss 10f
cloadv_linear valid_linear_buffered vss 10f

.control
save vdd comp_clk xdut.xp xdut.xn xdut.ap xdut.an inp inn
+ xlin.xp xlin.xn inp_linear inn_linear
set steady_input = 0.1m
set slices = 28
set lowest = 244

* time the evaluation with a steady input
* Slices start as the gated clock passes 10% of vdd, below the tail threshold.
* The latch is observed once its difference reaches 10 mV, still far from saturation. The run
* lasts to 8 ns, because the loaded drains delay that point past 4 ns at slow_cold.
alterparam steady = $steady_input
alterparam slice = 0
reset
tran 1p 8n 2.5n 2p
let half = v(vdd)[0]/2
let clock_level = v(comp_clk)/half
let drains = v(xdut.xn) - v(xdut.xp)
let latch = v(xdut.an) - v(xdut.ap)
let at_peak = drains ge vecmax(drains)
let level = mean((v(xdut.xn) + v(xdut.xp))/2*at_peak)/mean(at_peak)
let drain_gain = vecmax(drains)/(v(inp)[0] - v(inn)[0])
meas tran clock_edge when clock_level=0.2 rise=1
meas tran observe when latch=10m rise=1
let first = clock_edge
let step = floor((observe - first)/$slices*1e13)*1e-13
let stop = first + $slices*step
set first_time = "$&first"
set step_time = "$&step"
set stop_time = "$&stop"
set drain_level = "$&level"
set gain_value = "$&drain_gain"
meas tran steady_response find latch at=$stop_time
set steady_value = "$&steady_response"
echo "clock edge $&clock_edge s, drains peak at $&level V with gain $&drain_gain"
echo "slices of $&step s from $&first s, latch read at $&stop s"

* response with no input
alterparam steady = 0
reset
tran 1p $stop_time 2.5n 2p
let last = length(time) - 1
let rest = v(xdut.an)[last] - v(xdut.ap)[last]
set rest_value = "$&rest"

* sensitivity, one slice of input at a time
set sum = 0
set sum_squares = 0
set index = 0
repeat $slices
  let start = $first_time + $index*$step_time
  set start_time = "$&start"
  alterparam slice_start = $start_time
  alterparam slice_width = $step_time
  alterparam slice = $steady_input
  reset
  tran 1p $stop_time 2.5n 2p
  let last = length(time) - 1
  let response = v(xdut.an)[last] - v(xdut.ap)[last] - $rest_value
  let total = $sum + response
  let total_squares = $sum_squares + response^2
  set sum = "$&total"
  set sum_squares = "$&total_squares"
  echo "slice at $start_time s adds $&response V"
  let next = $index + 1
  set index = "$&next"
end

* effective integration time
let slice_sum = $sum
let tiling = slice_sum/($steady_value - $rest_value)
let window = slice_sum^2*$step_time/$sum_squares
let top = 1/(2*window)
set top_frequency = "$&top"
set tiling_value = "$&tiling"
set window_value = "$&window"
echo "slices add up to $&tiling of the steady response"
echo "effective integration time $&window s, noise bandwidth $&top Hz"

* noise of the linearised latch, referred to the top-plate difference
alterparam linear_clock = 0
alterparam drain_hold = $drain_level
reset

* check that the holding elements reach the copy's own nodes
* An element on a dotted node name that the netlist lacks makes a new node without an error,
* and the copy would then rest unheld.
op
let hold_current = min(min(abs(i(vlatchp)), abs(i(vlatchn))), min(abs(i(ldrainp)), abs(i(ldrainn))))
set hold_value = "$&hold_current"
echo "smallest current through the holding elements $&hold_current A"

ac dec 40 $lowest $top_frequency
let gain = mag((v(xlin.xn) - v(xlin.xp))/(v(inp_linear) - v(inn_linear)))
set gain_plot = $curplot
noise v(xlin.xn, xlin.xp) vdiff dec 40 $lowest $top_frequency
setplot previous
let density = (onoise_spectrum/{$gain_plot}.gain)^2
let points = length(frequency)
let widths = frequency[1, points - 1] - frequency[0, points - 2]
let heights = (density[1, points - 1] + density[0, points - 2])/2
let variance = mean(widths*heights)*(points - 1)
let white = sqrt(density[points - 1])*1e9
let white_uv = sqrt(density[points - 1]*(frequency[points - 1] - frequency[0]))*1e6
echo "density at the top of the band $&white nV/sqrt(Hz), $&white_uv uV if the band were white"

* report only when the slices tile the steady response
let tiling = $tiling_value
let held = $hold_value
if held < 1u
  echo "the holding elements carry no current, so the copy's nodes were not reached and no figure is given"
else
if abs(tiling - 1) < 0.1
  let noise_uv = sqrt(variance)*1e6
  let integration_ps = $window_value*1e12
  let drain_gain = $gain_value
  print noise_uv integration_ps drain_gain
else
  echo "the slices do not add up to the steady response, so no figure is given"
end
end
.endc

.end

comparator offset at one mismatch seed

.include ../spice/sar_comparator.spice

.param vcm_level=0.9
.param trial=0

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* system clock through 50 Ohm, high first (precharge)
vclock clock_source 0 pulse({vdd} 0 5.2n 1n 1n 34.7n 71.4n)
rclock clock_source clock 50

* comparator clock gate as in the core, comp_en held high
xgate clock vss vss vss vdd vdd comp_clk sky130_fd_sc_hd__nor2_1

* top plates
* The trial input is set at the operating point through 1 TOhm (the open sampler), and the
* plates float through the evaluation. The bottom plates sit at VCM through 10 Ohm.
vbiasp biasp 0 {vcm_level + trial/2}
vbiasn biasn 0 {vcm_level - trial/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbot bot_source 0 {vcm_level}
rbotp bot_source botp 10
rbotn bot_source botn 10

* comparator and its loads
xdut inp inn comp_clk outp outn valid vdd vss sar_comparator
xbufp outp vss vss vdd vdd outp_buffered sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd outn_buffered sky130_fd_sc_hd__buf_2
xbufv valid vss vss vdd vdd valid_buffered sky130_fd_sc_hd__buf_2
cloadp outp_buffered vss 10f
cloadn outn_buffered vss 10f
cloadv valid_buffered vss 10f

.options klu

.control
save outp outn valid inp inn vdd

* bisect the trip point
* Each trial is one transient with one evaluation, which starts between 6 and 7 ns and has
* at least 5 ns to decide, the decision time that the delay row allows. The SR latch starts
* with outn high, so a trial counts as decided only where valid is high as well.
* Only the evaluation is saved, so the first point gives the precharged plate difference.
set range = 0.1
set low = -$range
set high = $range
set undecided = 0
repeat 16
  let middle = ($low + $high)/2
  set trial_value = "$&middle"
  alterparam trial = $trial_value
  reset
  tran 20p 12n 5n 20p
  let half = v(vdd)[0]/2
  let last = length(v(outp)) - 1
  let split = abs(v(outp)[last] - v(outn)[last])
  let plate_error_uv = (v(inp)[0] - v(inn)[0] - middle)*1e6
  let trial_mv = middle*1e3
  if (split < half) | (v(valid)[last] < half)
    let count = $undecided + 1
    set undecided = "$&count"
    echo "$&trial_mv mV: no decision at the end of the evaluation"
  end
  if v(outp)[last] > half
    set high = $trial_value
    echo "$&trial_mv mV gives 1, plate off by $&plate_error_uv uV"
  else
    set low = $trial_value
    echo "$&trial_mv mV gives 0, plate off by $&plate_error_uv uV"
  end
end

* report only a trip point found inside the search range
let trip_mv = ($low + $high)/2*1e3
let bracket_uv = ($high - $low)*1e6
let limit_mv = 0.99*$range*1e3
echo "trip point $&trip_mv mV within $&bracket_uv uV"
if $undecided > 0
  echo "$undecided trials ended undecided, so no figure is given"
else
  if abs(trip_mv) < limit_mv
    let offset_signed_mv = trip_mv
    let offset_mv = abs(trip_mv)
    print offset_signed_mv offset_mv
  else
    echo "trip point is outside the search range, so no figure is given"
  end
end
.endc

.end

comparator trip point after a stored 0 and a stored 1

.include ../spice/sar_comparator.spice

.param vcm_level=0.9
.param trial=0
.param stored_bit=0
.param store=0.15

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* system clock through 50 Ohm, high first (precharge)
vclock clock_source 0 pulse({vdd} 0 35.2n 1n 1n 34.7n 71.4n)
rclock clock_source clock 50

* comparator clock gate as in the core, comp_en held high
xgate clock vss vss vss vdd vdd comp_clk sky130_fd_sc_hd__nor2_1

* top plates
* The trial input is set at the operating point through 1 TOhm (the open sampler) and the
* plates then float. The bottom plates step through 10 Ohm for the first evaluation only,
* which stores the wanted bit with 150 mV, and are back at VCM 27 ns before the second one.
vbiasp biasp 0 {vcm_level + trial/2}
vbiasn biasn 0 {vcm_level - trial/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbotp botp_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level + (2*stored_bit - 1)*store/2} 80n {vcm_level + (2*stored_bit - 1)*store/2} 81n {vcm_level})
vbotn botn_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level - (2*stored_bit - 1)*store/2} 80n {vcm_level - (2*stored_bit - 1)*store/2} 81n {vcm_level})
rbotp botp_source botp 10
rbotn botn_source botn 10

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
save outp inp inn vdd

* bisect the trip point after each stored bit
* Each trial is one transient: the first evaluation stores the bit, the second decides on the
* trial input. Only the second evaluation is saved, from 105 ns, so its first point gives the
* plate difference that the comparator really sees.
set range = 0.05
set store_failures = 0
foreach stored 0 1
  set low = -$range
  set high = $range
  repeat 15
    let middle = ($low + $high)/2
    set trial_value = "$&middle"
    alterparam trial = $trial_value
    alterparam stored_bit = $stored
    reset
    tran 20p 125n 105n 20p
    let half = v(vdd)[0]/2
    let last = length(v(outp)) - 1
    let decision = v(outp)[last]
    let plate_error_uv = (v(inp)[0] - v(inn)[0] - middle)*1e6
    let trial_mv = middle*1e3
    let held_error = abs(v(outp)[0]/v(vdd)[0] - $stored)
    if held_error > 0.1
      let failures = $store_failures + 1
      set store_failures = "$&failures"
      echo "after $stored: the first evaluation did not store the bit"
    end
    if decision > half
      set high = $trial_value
      echo "after $stored: $&trial_mv mV gives 1, plate off by $&plate_error_uv uV"
    else
      set low = $trial_value
      echo "after $stored: $&trial_mv mV gives 0, plate off by $&plate_error_uv uV"
    end
  end
  let trip = ($low + $high)/2*1e3
  let bracket = ($high - $low)*1e6
  if $stored > 0
    set trip_after_1 = "$&trip"
  else
    set trip_after_0 = "$&trip"
  end
  echo "after $stored: trip $&trip mV within $&bracket uV"
end

* report only a trip point found inside the search range, after a stored bit
let trip_after_0_mv = $trip_after_0
let trip_after_1_mv = $trip_after_1
let limit_mv = 0.99*$range*1e3
if $store_failures > 0
  echo "$store_failures trials began without the wanted bit, so no figure is given"
else
if abs(trip_after_0_mv) < limit_mv
  if abs(trip_after_1_mv) < limit_mv
    let memory_mv = abs(trip_after_1_mv - trip_after_0_mv)
    print trip_after_0_mv trip_after_1_mv memory_mv
  else
    echo "trip point after a stored 1 is outside the search range"
  end
else
  echo "trip point after a stored 0 is outside the search range"
end
end
.endc

.end

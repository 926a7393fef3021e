sar_delay at one trim code, fired as the asynchronous loop fires it

* sar_delay, sar_valid_copy and the kit cells come from the cell netlist of the run

* condition and code, replaced by the trim search
* The header's .temp and vdd give the corner. This deck runs at its own supply and
* temperature instead, so the search can emulate the test condition on the corner's process.
.param supply=1.8
.param temperature=27
.param code=0
.csparam supply={supply}
.csparam temperature={temperature}
.csparam code={code}

* conversions at 1 MS/s, ten firings each
.param period=1000n
.param gap=3n
.param width=1.3n
.csparam period={period}

* supplies
* sar_delay has its own source, so its energy is read alone.
vdelay vdd_delay 0 {supply}
vsupply vdd 0 {supply}
vground vss 0 0

* trim pins, tied as on the die
vtrim2 trim2 0 {supply*floor(code/4)}
vtrim1 trim1 0 {supply*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {supply*(code - 2*floor(code/2))}

* first valid of each conversion, high 1.3 ns
* The first conversion leaves every node as a conversion does. The second is measured.
vstart start 0 pwl(0 0 5n 0 5.1n {supply} 6.4n {supply} 6.5n 0
+ {period+5n} 0 {period+5.1n} {supply} {period+6.4n} {supply} {period+6.5n} 0)

* stand-in for the decision, the gates and valid
* Valid rises 3 ns after the output falls and stays high 1.3 ns. The digital delays are
* the loop's timing, and every other event delay is 1 ps.
.model to_logic adc_bridge(in_low={0.5*supply - 0.01} in_high={0.5*supply + 0.01} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={supply} t_rise=0.1n t_fall=0.1n)
.model gap d_inverter(rise_delay={gap} fall_delay={gap})
.model width d_inverter(rise_delay={width} fall_delay={width})
.model prompt d_inverter(rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
.model tie d_pullup(load=0)
aprobe [delayed start] [d_delayed d_start] to_logic
agap d_delayed d_gap gap
awidth d_gap d_gap_late width
aended d_delayed d_ended prompt

* count the firings that ended since the conversion started
* A shift register of ten stages, clocked as the output falls and cleared by the first valid.
atie d_high tie
astage1 d_high d_ended null d_start d_count1 null stage
astage2 d_count1 d_ended null d_start d_count2 null stage
astage3 d_count2 d_ended null d_start d_count3 null stage
astage4 d_count3 d_ended null d_start d_count4 null stage
astage5 d_count4 d_ended null d_start d_count5 null stage
astage6 d_count5 d_ended null d_start d_count6 null stage
astage7 d_count6 d_ended null d_start d_count7 null stage
astage8 d_count7 d_ended null d_start d_count8 null stage
astage9 d_count8 d_ended null d_start d_count9 null stage
astage10 d_count9 d_ended null d_start d_count10 null stage

* later valids, until ten firings have ended
aloop [d_gap d_gap_late ~d_count10] d_loop gate
abridge [d_loop] [loop] to_analog
bvalid valid 0 v = max(v(start), v(loop))

* driver, delay and load as in the core
xdrive valid vdd vss vss vdd vdd in sky130_fd_sc_hd__and2_1
xdut in trim2 trim1 trim0 delayed vdd_delay vss sar_delay
xgateloop delayed vss vss vss vdd vdd delayed_gated sky130_fd_sc_hd__nor2_1
xloop vss delayed_gated vdd vss vss vdd vdd comp_clk sky130_fd_sc_hd__mux2_1
xcopy in delayed copy vdd vss sar_valid_copy
cwire delayed vss 5f

.options klu

.control
set wr_singlescale
save in delayed i(vdelay)
option temp=$&temperature
let stop = 2*period + 5e-9
tran 10p $&stop 0 50p

* edges of every firing of the second conversion
let half = $&supply/2
let count = 10
let first = count + 1
let in_rises = vector(count)
let in_falls = vector(count)
let out_rises = vector(count)
let out_falls = vector(count)
let index = 0
while index < count
  let edge = first + index
  meas tran in_rise when v(in)=half rise=$&edge
  meas tran in_fall when v(in)=half fall=$&edge
  meas tran out_rise when v(delayed)=half rise=$&edge
  meas tran out_fall when v(delayed)=half fall=$&edge
  let in_rises[index] = in_rise
  let in_falls[index] = in_fall
  let out_rises[index] = out_rise
  let out_falls[index] = out_fall
  let index = index + 1
end
let t3_all = (out_falls - in_falls)*1e9
let rise_all = (out_rises - in_rises)*1e9

* first firing of the conversion, and the mean and spread of the others
let t3_ns = t3_all[0]
let t3_later = t3_all[1,count-1]
let t3_loop_ns = mean(t3_later)
let t3_loop_min_ns = vecmin(t3_later)
let t3_loop_max_ns = vecmax(t3_later)
let rise_ns = vecmax(rise_all)

* firings that ended in each conversion
* The edge counts above hold only where the first conversion fired ten times too.
let points = length(time)
let high = v(delayed) gt half
let fell = high[0,points-2] gt high[1,points-1]
let later = time[1,points-1] gt in_rises[0]
let firings = mean(fell*later)*(points - 1)
let earlier_firings = mean(fell*(1 - later))*(points - 1)

* energy of the first firing, and the mean of the second to the ninth
* Each firing runs from 0.5 ns before its valid to 0.5 ns before the next.
let conversion_start = in_rises[0] - 0.5e-9
let second_start = in_rises[1] - 0.5e-9
let last_start = in_rises[count-1] - 0.5e-9
meas tran first_charge integ i(vdelay) from=$&conversion_start to=$&second_start
meas tran later_charge integ i(vdelay) from=$&second_start to=$&last_start
let first_fj = -first_charge*$&supply*1e15
let energy_fj = -later_charge*$&supply*1e15/(count - 2)

* energy after the last firing, while the ramp runs up to the supply
let tail_start = out_falls[count-1] + 3e-9
let conversion_end = conversion_start + $&period
meas tran tail_charge integ i(vdelay) from=$&tail_start to=$&conversion_end
let tail_fj = -tail_charge*$&supply*1e15

* leakage at rest, before the next conversion
let idle_start = conversion_end - 10e-9
meas tran idle_current avg i(vdelay) from=$&idle_start to=$&conversion_end
let idle_na = -idle_current*1e9

* one whole conversion period at 1 MS/s
meas tran period_charge integ i(vdelay) from=$&conversion_start to=$&conversion_end
let conversion_fj = -period_charge*$&supply*1e15
let power_uw = conversion_fj*1e-15/$&period*1e6

echo "condition: supply $&supply V, temperature $&temperature C, code $&code"
let firing = 0
while firing < count
  let number = firing + 1
  let t3_value = t3_all[firing]
  let rise_value = rise_all[firing]
  echo "firing $&number t3 $&t3_value rise $&rise_value"
  let firing = firing + 1
end
print t3_ns t3_loop_ns t3_loop_min_ns t3_loop_max_ns rise_ns earlier_firings firings
print first_fj energy_fj tail_fj idle_na conversion_fj power_uw
.endc

.end

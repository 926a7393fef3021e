sar_delay at one trim code, with its driver and load

* sar_delay, and2_1 and mux2_1 come from the cell netlist of the run

* condition and code, replaced by the trim search
* The header's .temp and vdd give the corner. This deck runs at its own supply and
* temperature instead, so the search can emulate the test condition on the corner's process.
.param supply=1.8
.param temperature=27
.param code=0
.csparam supply={supply}
.csparam temperature={temperature}
.csparam code={code}

* supplies
* sar_delay has its own source, so its energy is read alone.
vdelay vdd_delay 0 {supply}
vsupply vdd 0 {supply}
vground vss 0 0

* trim pins, tied as on the die
vtrim2 trim2 0 {supply*floor(code/4)}
vtrim1 trim1 0 {supply*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {supply*(code - 2*floor(code/2))}

* comparator valid, high 1.3 ns a firing
* The first firing sets every node as a conversion leaves it. The second is measured after
* 200 ns of rest, so the ramp starts its reset from the supply, as on the first bit.
vvalid valid 0 pwl(0 0 5n 0 5.1n {supply} 6.4n {supply} 6.5n 0
+ 205n 0 205.1n {supply} 206.4n {supply} 206.5n 0)

* driver, delay and load as in the core
xdrive valid vdd vss vss vdd vdd in sky130_fd_sc_hd__and2_1
xdut in trim2 trim1 trim0 delayed vdd_delay vss sar_delay
xgate vss delayed vdd vss vss vdd vdd comp_clk sky130_fd_sc_hd__mux2_1
cwire delayed vss 5f

.options klu

.control
set wr_singlescale
save in delayed i(vdelay)
option temp=$&temperature
tran 10p 600n 0 50p

* edges of the second firing
let half = $&supply/2
meas tran in_rise when v(in)=half rise=1 from=200n
meas tran in_fall when v(in)=half fall=1 from=200n
meas tran out_rise when v(delayed)=half rise=1 from=200n
meas tran out_fall when v(delayed)=half fall=1 from=200n
let t3_ns = (out_fall - in_fall)*1e9
let rise_ns = (out_rise - in_rise)*1e9

* energy of one firing, from in rising to 3 ns after the output falls
* The next valid edge comes about 3 ns after the output falls in a conversion.
let window_start = in_rise - 0.5e-9
let window_end = out_fall + 3e-9
meas tran charge integ i(vdelay) from=$&window_start to=$&window_end
let energy_fj = -charge*$&supply*1e15

* energy after the last firing of a conversion, while the ramp runs up to the supply
meas tran tail_charge integ i(vdelay) from=$&window_end to=600n
let tail_fj = -tail_charge*$&supply*1e15

* leakage at rest
meas tran idle_current avg i(vdelay) from=590n to=600n
let idle_na = -idle_current*1e9

* ten firings and one tail a conversion at 1 MS/s, and leakage all the time
let power_uw = (10*energy_fj + tail_fj)*1e-3 + idle_na*$&supply*1e-3

echo "condition: supply $&supply V, temperature $&temperature C, code $&code"
print t3_ns rise_ns energy_fj tail_fj idle_na power_uw
.endc

.end

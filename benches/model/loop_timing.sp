bit loop gate delays around the comparator

.include ../../spice/sar_comparator.spice

.param vcm_level=0.9
.param overdrive=1m
.param store=0.15

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* run rises at 10 ns, so comp_clk rises and the comparator evaluates twice, the second time
* after T3 of the delay cell at its shortest code
vrun run 0 pwl(0 0 10n 0 10.1n {vdd})
xenbuf run vss vss vdd vdd run_i sky130_fd_sc_hd__buf_2
xeninv run_i vss vss vdd vdd run_b sky130_fd_sc_hd__inv_1

* clock gate as in the core in the asynchronous mode
xgate vss run_b vss vss vdd vdd clock_gated sky130_fd_sc_hd__nor2_1
xgateloop delayed run_b vss vss vdd vdd delayed_gated sky130_fd_sc_hd__nor2_1
xloop clock_gated delayed_gated vdd vss vss vdd vdd comp_clk sky130_fd_sc_hd__mux2_1
cwcompclk comp_clk vss 10f
cwdelayed delayed vss 5f

* top plates at 1 mV through the open sampler's 1 TOhm, on a DAC-sized capacitor
* The bottom plates store the opposite decision in the first evaluation and return to VCM
* while the comparator precharges, so the outputs change in the second, which is measured.
vbiasp biasp 0 {vcm_level + overdrive/2}
vbiasn biasn 0 {vcm_level - overdrive/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbotp botp_source 0 pwl(0 {vcm_level} 3n {vcm_level} 4n {vcm_level - store/2} 17n {vcm_level - store/2} 18n {vcm_level})
vbotn botn_source 0 pwl(0 {vcm_level} 3n {vcm_level} 4n {vcm_level + store/2} 17n {vcm_level + store/2} 18n {vcm_level})
rbotp botp_source botp 10
rbotn botn_source botn 10

* comparator, output buffers, delay cell and the registering copy of valid as in the core
xcmp inp inn comp_clk outp outn valid vdd vss sar_comparator
xbufp outp vss vss vdd vdd comp_p sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd comp_n sky130_fd_sc_hd__buf_2
cwcmpp comp_p vss 10f
cwcmpn comp_n vss 10f
xvalgate valid vdd vss vss vdd vdd valid_i sky130_fd_sc_hd__and2_1
xdelay valid_i vss vss vss delayed vdd vss sar_delay
xvalcopy valid_i delayed valid_d vdd vss sar_valid_copy
xvalreg valid_d vss vss vdd vdd valid_reg sky130_fd_sc_hd__buf_2
cwvalid valid_i vss 5f
cwvalreg valid_reg vss 10f

.options klu

.control
save vdd delayed comp_clk valid valid_reg comp_p comp_n
tran 10p 100n 0 10p
let half = v(vdd)[0]/2

* edges of the second evaluation and the precharge after it
meas tran delayed_fall when v(delayed)=half fall=1 from=18n
meas tran clock_rise when v(comp_clk)=half rise=1 from=$&delayed_fall
meas tran valid_rise when v(valid)=half rise=1 from=$&clock_rise
meas tran copy_rise when v(valid_reg)=half rise=1 from=$&valid_rise
meas tran delayed_rise when v(delayed)=half rise=1 from=$&valid_rise
meas tran clock_fall when v(comp_clk)=half fall=1 from=$&delayed_rise
meas tran valid_fall when v(valid)=half fall=1 from=$&clock_fall
let gate_ns = (clock_rise - delayed_fall)*1e9
let valid_copy_ns = (copy_rise - valid_rise)*1e9
let precharge_ns = (valid_fall - clock_fall)*1e9

* margin of the registering copy over the decision outputs
meas tran decided_p when v(comp_p)=half cross=1 from=$&clock_rise
meas tran decided_n when v(comp_n)=half cross=1 from=$&clock_rise
let decided = decided_p
if decided_n > decided_p
  let decided = decided_n
end
let copy_margin_ns = (copy_rise - decided)*1e9
print gate_ns valid_copy_ns precharge_ns copy_margin_ns
.endc

.end

bit loop gate delays around the comparator

.include ../../spice/sar_comparator.spice

.param vcm_level=0.9
.param overdrive=1m
.param store=0.15

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* stand-in for the delay cell's output, a kit buffer driven by a pulse
* It falls at 20 ns and 60 ns, so comp_clk rises and the comparator evaluates twice.
vdelay_source delay_source 0 pulse({vdd} 0 20n 0.3n 0.3n 20n 40n)
xdelay_drive delay_source vss vss vdd vdd delayed sky130_fd_sc_hd__buf_2
cwdelayed delayed vss 5f

* clock gate as in the core in the asynchronous mode, run held high
xloop vss delayed vdd vss vss vdd vdd gate_clk sky130_fd_sc_hd__mux2_1
xgate gate_clk vss vss vss vdd vdd comp_clk sky130_fd_sc_hd__nor2_1
cwcompclk comp_clk vss 10f

* top plates at 1 mV through the open sampler's 1 TOhm, on a DAC-sized capacitor
* The bottom plates store the opposite decision in the first evaluation, so the outputs
* change in the second, which is measured.
vbiasp biasp 0 {vcm_level + overdrive/2}
vbiasn biasn 0 {vcm_level - overdrive/2}
rbiasp biasp inp 1T
rbiasn biasn inn 1T
xcapp inp botp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcapn inn botn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vbotp botp_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level - store/2} 44n {vcm_level - store/2} 45n {vcm_level})
vbotn botn_source 0 pwl(0 {vcm_level} 5n {vcm_level} 6n {vcm_level + store/2} 44n {vcm_level + store/2} 45n {vcm_level})
rbotp botp_source botp 10
rbotn botn_source botn 10

* comparator, output buffers and the registering copy of valid as in the core
xcmp inp inn comp_clk outp outn valid vdd vss sar_comparator
xbufp outp vss vss vdd vdd comp_p sky130_fd_sc_hd__buf_2
xbufn outn vss vss vdd vdd comp_n sky130_fd_sc_hd__buf_2
cwcmpp comp_p vss 10f
cwcmpn comp_n vss 10f
xvalgate valid vdd vss vss vdd vdd valid_i sky130_fd_sc_hd__and2_1
xvalcopy1 valid_i vss vss vdd vdd valid_c1 sky130_fd_sc_hd__dlygate4sd3_1
xvalcopy2 valid_c1 vss vss vdd vdd valid_c2 sky130_fd_sc_hd__dlygate4sd3_1
xvalcopy3 valid_c2 vss vss vdd vdd valid_c3 sky130_fd_sc_hd__dlygate4sd3_1
xvalcopy4 valid_c3 vss vss vdd vdd valid_c4 sky130_fd_sc_hd__dlygate4sd3_1
xvalcopy5 valid_c4 vss vss vdd vdd valid_d sky130_fd_sc_hd__dlygate4sd3_1
xvalreg valid_d vss vss vdd vdd valid_reg sky130_fd_sc_hd__buf_2
cwvalid valid_i vss 5f
cwvalreg valid_reg vss 10f
xdelay_load valid_i vss vss vdd vdd delay_load sky130_fd_sc_hd__buf_2

.options klu

.control
save vdd delayed comp_clk valid valid_reg comp_p comp_n
tran 10p 120n 0 10p
let half = v(vdd)[0]/2

* edges of the second evaluation and the precharge after it
meas tran delayed_fall when v(delayed)=half fall=1 from=50n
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

DAC settling of the 256-unit pair

.include ../spice/sar_cdac.spice
.include ../spice/sar_dac_switch.spice
.include ../spice/sar_line_buffer.spice

.param skew=250p

.options klu

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vreft_source vreft_ideal 0 1.5
vrefb_source vrefb_ideal 0 0.3
vcm_source vcm_ideal 0 0.9
rreft vreft_ideal vreft 10
rrefb vrefb_ideal vrefb 10
rvcm vcm_ideal vcm 10

* held input, +0.3 V differential
vinp inp_source 0 1.05
vinn inn_source 0 0.75
rinp inp_source inp 2k
rinn inn_source inn 2k
cinp inp vss 2p
cinn inn vss 2p

* sample until 100 ns through a kit transmission gate, then hold
vsample sample_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vsample_b sample_b_source 0 pwl(0 0 100n 0 101n {vdd})
rsample sample_source sample 50
rsample_b sample_b_source sample_b 50
xsnp top_p sample inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp top_p sample_b inp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnn top_n sample inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn top_n sample_b inn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* arrays
xcdac_p top_p bot8_p bot7_p bot6_p bot5_p bot4_p bot3_p bot2_p bot1_p bot0_p vcm sar_cdac
xcdac_n top_n bot8_n bot7_n bot6_n bot5_n bot4_n bot3_n bot2_n bot1_n bot0_n vcm sar_cdac

* group 8 controls through kit buffers
* cm falls at 150 ns and 350 ns and rises at 250 ns and 450 ns. up changes only with a
* falling cm, from the value of the opposite decision. Its source is skew late, so up
* reaches the cell 70 to 250 ps after cm, more than two flip-flops and buffers give.
* Step 1 sends p down and n up, step 2 the reverse.
vcm8 cm8_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0 450n 0 451n {vdd})
vup8p up8p_source 0 pwl(0 {vdd} {150n+skew} {vdd} {151n+skew} 0 {350n+skew} 0 {351n+skew} {vdd})
vup8n up8n_source 0 pwl(0 0 {150n+skew} 0 {151n+skew} {vdd} {350n+skew} {vdd} {351n+skew} 0)
rcm8 cm8_source cm8_in 50
rup8p up8p_source up8p_in 50
rup8n up8n_source up8n_in 50
xbcm8 cm8_in cm8 vdd vss sar_line_buffer
xbup8p up8p_in up8p vdd vss sar_line_buffer
xbup8n up8n_in up8n vdd vss sar_line_buffer

* held controls of groups 7 to 0
vhold hold_source 0 {vdd}
vrest rest_source 0 0
rhold hold_source hold_in 50
rrest rest_source rest_in 50
xbhold hold_in hold vdd vss sar_line_buffer
xbrest rest_in rest vdd vss sar_line_buffer

* switch cells, p side
xsw8_p bot8_p cm8 up8p vreft vrefb vcm vdd vss sar_dac_switch
xsw7_p bot7_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw6_p bot6_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw5_p bot5_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw4_p bot4_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw3_p bot3_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw2_p bot2_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw1_p bot1_p hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw0_p bot0_p hold rest vreft vrefb vcm vdd vss sar_dac_switch

* switch cells, n side
xsw8_n bot8_n cm8 up8n vreft vrefb vcm vdd vss sar_dac_switch
xsw7_n bot7_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw6_n bot6_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw5_n bot5_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw4_n bot4_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw3_n bot3_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw2_n bot2_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw1_n bot1_n hold rest vreft vrefb vcm vdd vss sar_dac_switch
xsw0_n bot0_n hold rest vreft vrefb vcm vdd vss sar_dac_switch

.control
set wr_singlescale
save top_p top_n bot8_p bot8_n vcm vdd cm8 up8p up8n i(vsupply)
+ xsw8_p.tgn xsw8_p.tgp xsw8_p.gp xsw8_p.gn xsw8_n.tgn xsw8_n.tgp xsw8_n.gp xsw8_n.gn
+ @m.xsw8_p.xtn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsw8_p.xtp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xsw8_p.xsn.msky130_fd_pr__nfet_01v8[id] @m.xsw8_p.xsp.msky130_fd_pr__pfet_01v8[id]
+ @m.xsw8_n.xtn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsw8_n.xtp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xsw8_n.xsn.msky130_fd_pr__nfet_01v8[id] @m.xsw8_n.xsp.msky130_fd_pr__pfet_01v8[id]

echo "dac_settling: transient, 500 ns"
tran 20p 500n 0 50p

* split group 8 switch currents
let tg_p = @m.xsw8_p.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsw8_p.xtp.msky130_fd_pr__pfet_01v8_lvt[id]
let tg_n = @m.xsw8_n.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsw8_n.xtp.msky130_fd_pr__pfet_01v8_lvt[id]
let up_p = @m.xsw8_p.xsp.msky130_fd_pr__pfet_01v8[id]
let up_n = @m.xsw8_n.xsp.msky130_fd_pr__pfet_01v8[id]
let down_p = @m.xsw8_p.xsn.msky130_fd_pr__nfet_01v8[id]
let down_n = @m.xsw8_n.xsn.msky130_fd_pr__nfet_01v8[id]

* settling error 30 ns after each falling cm source edge, top-plate referred
meas tran bot_p_down find v(bot8_p) at=180.5n
meas tran bot_n_up find v(bot8_n) at=180.5n
meas tran bot_p_up find v(bot8_p) at=380.5n
meas tran bot_n_down find v(bot8_n) at=380.5n
let settle_p_down_lsb = abs(bot_p_down - 0.3)*0.5/2.344m
let settle_n_up_lsb = abs(bot_n_up - 1.5)*0.5/2.344m
let settle_p_up_lsb = abs(bot_p_up - 1.5)*0.5/2.344m
let settle_n_down_lsb = abs(bot_n_down - 0.3)*0.5/2.344m
let settle_worst_lsb = settle_p_down_lsb
if settle_n_up_lsb > settle_worst_lsb
  let settle_worst_lsb = settle_n_up_lsb
end
if settle_p_up_lsb > settle_worst_lsb
  let settle_worst_lsb = settle_p_up_lsb
end
if settle_n_down_lsb > settle_worst_lsb
  let settle_worst_lsb = settle_n_down_lsb
end

* time to 0.1 LSB and time constant from e^-2 to e^-5 of the step
let error_p_down = v(bot8_p) - 0.3
let error_n_up = 1.5 - v(bot8_n)
let error_p_up = 1.5 - v(bot8_p)
let error_n_down = v(bot8_n) - 0.3
meas tran in_p_down when error_p_down=0.469m fall=1 from=150n to=250n
meas tran in_n_up when error_n_up=0.469m fall=1 from=150n to=250n
meas tran in_p_up when error_p_up=0.469m fall=1 from=350n to=450n
meas tran in_n_down when error_n_down=0.469m fall=1 from=350n to=450n
let settle_time_ns = 1e9*(in_p_down - 150.5n)
if in_n_up - 150.5n > settle_time_ns*1e-9
  let settle_time_ns = 1e9*(in_n_up - 150.5n)
end
if in_p_up - 350.5n > settle_time_ns*1e-9
  let settle_time_ns = 1e9*(in_p_up - 350.5n)
end
if in_n_down - 350.5n > settle_time_ns*1e-9
  let settle_time_ns = 1e9*(in_n_down - 350.5n)
end
meas tran a_p_down when error_p_down=81.2m fall=1 from=150n to=250n
meas tran b_p_down when error_p_down=4.04m fall=1 from=150n to=250n
meas tran a_n_up when error_n_up=81.2m fall=1 from=150n to=250n
meas tran b_n_up when error_n_up=4.04m fall=1 from=150n to=250n
meas tran a_p_up when error_p_up=81.2m fall=1 from=350n to=450n
meas tran b_p_up when error_p_up=4.04m fall=1 from=350n to=450n
meas tran a_n_down when error_n_down=81.2m fall=1 from=350n to=450n
meas tran b_n_down when error_n_down=4.04m fall=1 from=350n to=450n
let taus = vector(4)
let taus[0] = (b_p_down - a_p_down)/3
let taus[1] = (b_n_up - a_n_up)/3
let taus[2] = (b_p_up - a_p_up)/3
let taus[3] = (b_n_down - a_n_down)/3
let tau_worst_ns = 1e9*vecmax(taus)

* lag of up behind cm at the cell inputs
let cm_level = v(cm8)/v(vdd)
let up_p_level = v(up8p)/v(vdd)
let up_n_level = v(up8n)/v(vdd)
meas tran cm_fall_1 when cm_level=0.5 fall=1
meas tran cm_fall_2 when cm_level=0.5 fall=2
meas tran up_p_fall when up_p_level=0.5 fall=1
meas tran up_n_rise when up_n_level=0.5 rise=1
meas tran up_p_rise when up_p_level=0.5 rise=1
meas tran up_n_fall when up_n_level=0.5 fall=1
let lags = vector(4)
let lags[0] = up_p_fall - cm_fall_1
let lags[1] = up_n_rise - cm_fall_1
let lags[2] = up_p_rise - cm_fall_2
let lags[3] = up_n_fall - cm_fall_2
let up_lag_min_ps = 1e12*vecmin(lags)

* cross-check on the top plates against their value 98 ns later
meas tran top_p_30 find v(top_p) at=180.5n
meas tran top_p_end find v(top_p) at=248.5n
meas tran top_n_30 find v(top_n) at=180.5n
meas tran top_n_end find v(top_n) at=248.5n
meas tran top_p_30b find v(top_p) at=380.5n
meas tran top_p_endb find v(top_p) at=448.5n
meas tran top_n_30b find v(top_n) at=380.5n
meas tran top_n_endb find v(top_n) at=448.5n
let top_errors = abs(vector(4))
let top_errors[0] = abs(top_p_30 - top_p_end)/2.344m
let top_errors[1] = abs(top_n_30 - top_n_end)/2.344m
let top_errors[2] = abs(top_p_30b - top_p_endb)/2.344m
let top_errors[3] = abs(top_n_30b - top_n_endb)/2.344m
let settle_top_worst_lsb = vecmax(top_errors)

* repeat of the held top plates after each return to VCM
meas tran top_p_0 find v(top_p) at=149n
meas tran top_p_1 find v(top_p) at=349n
meas tran top_p_2 find v(top_p) at=499n
meas tran top_n_0 find v(top_n) at=149n
meas tran top_n_1 find v(top_n) at=349n
meas tran top_n_2 find v(top_n) at=499n
let repeats = vector(4)
let repeats[0] = abs(top_p_1 - top_p_0)/2.344m
let repeats[1] = abs(top_p_2 - top_p_0)/2.344m
let repeats[2] = abs(top_n_1 - top_n_0)/2.344m
let repeats[3] = abs(top_n_2 - top_n_0)/2.344m
let top_repeat_lsb = vecmax(repeats)

* overlap of the VCM gate and a reference switch, smaller of the two currents
let ref_p = up_p + down_p
let ref_n = up_n + down_n
let overlap_p = (abs(tg_p) + abs(ref_p) - abs(abs(tg_p) - abs(ref_p)))/2
let overlap_n = (abs(tg_n) + abs(ref_n) - abs(abs(tg_n) - abs(ref_n)))/2
meas tran overlap_p_peak max overlap_p from=120n to=500n
meas tran overlap_n_peak max overlap_n from=120n to=500n
let bbm_overlap_ua = 1e6*overlap_p_peak
if overlap_n_peak > overlap_p_peak
  let bbm_overlap_ua = 1e6*overlap_n_peak
end

* wrong reference while cm falls and up arrives late
let wrong_1 = abs(up_p) + abs(down_n)
let wrong_2 = abs(down_p) + abs(up_n)
meas tran wrong_1_peak max wrong_1 from=149n to=170n
meas tran wrong_2_peak max wrong_2 from=349n to=370n
let bbm_wrong_ref_ua = 1e6*wrong_1_peak
if wrong_2_peak > wrong_1_peak
  let bbm_wrong_ref_ua = 1e6*wrong_2_peak
end

* gaps at half supply between the last gate to open and the first to close
let tgn_p = v(xsw8_p.tgn)/v(vdd)
let tgp_p = v(xsw8_p.tgp)/v(vdd)
let gp_p = v(xsw8_p.gp)/v(vdd)
let gn_p = v(xsw8_p.gn)/v(vdd)
let tgn_n = v(xsw8_n.tgn)/v(vdd)
let tgp_n = v(xsw8_n.tgp)/v(vdd)
let gp_n = v(xsw8_n.gp)/v(vdd)
let gn_n = v(xsw8_n.gn)/v(vdd)
meas tran tgn_p_off_1 when tgn_p=0.5 fall=1
meas tran tgn_p_off_2 when tgn_p=0.5 fall=2
meas tran tgn_n_off_1 when tgn_n=0.5 fall=1
meas tran tgn_n_off_2 when tgn_n=0.5 fall=2
meas tran tgp_p_on_1 when tgp_p=0.5 fall=1
meas tran tgp_p_on_2 when tgp_p=0.5 fall=2
meas tran tgp_n_on_1 when tgp_n=0.5 fall=1
meas tran tgp_n_on_2 when tgp_n=0.5 fall=2
meas tran gn_p_on when gn_p=0.5 rise=1
meas tran gn_p_off when gn_p=0.5 fall=1
meas tran gp_p_on when gp_p=0.5 fall=1
meas tran gp_p_off when gp_p=0.5 rise=1
meas tran gp_n_on when gp_n=0.5 fall=1
meas tran gp_n_off when gp_n=0.5 rise=1
meas tran gn_n_on when gn_n=0.5 rise=1
meas tran gn_n_off when gn_n=0.5 fall=1
let gaps = vector(8)
let gaps[0] = gn_p_on - tgn_p_off_1
let gaps[1] = gp_n_on - tgn_n_off_1
let gaps[2] = tgp_p_on_1 - gn_p_off
let gaps[3] = tgp_n_on_1 - gp_n_off
let gaps[4] = gp_p_on - tgn_p_off_2
let gaps[5] = gn_n_on - tgn_n_off_2
let gaps[6] = tgp_p_on_2 - gp_p_off
let gaps[7] = tgp_n_on_2 - gn_n_off
let bbm_gap_ps = 1e12*vecmin(gaps)
let delays = vector(4)
let delays[0] = gn_p_on - cm_fall_1
let delays[1] = gp_n_on - cm_fall_1
let delays[2] = gp_p_on - cm_fall_2
let delays[3] = gn_n_on - cm_fall_2
let ref_on_delay_ps = 1e12*vecmin(delays)

* VCM gate resistance 20 mV from VCM on the way back
let back_p = v(vcm) - v(bot8_p)
let back_n = v(bot8_n) - v(vcm)
meas tran t_back_p when back_p=20m fall=1 from=250n
meas tran t_back_n when back_n=20m fall=1 from=250n
meas tran i_back_p find tg_p at=t_back_p
meas tran i_back_n find tg_n at=t_back_n
let vcm_gate_p_ohm = 20m/abs(i_back_p)
let vcm_gate_n_ohm = 20m/abs(i_back_n)

* supply energy of one leave and return of the pair with its three buffers
* Nine pairs switch once a conversion, so the dynamic part is scaled by nine at 1 MS/s.
* The quiet current before the first step stands for the leakage of all 18 cells.
meas tran supply_charge integ i(vsupply) from=140n to=340n
meas tran quiet_current avg i(vsupply) from=120n to=145n
let switch_power_uw = -1e6*v(vdd)[0]*(9*1e6*(supply_charge - quiet_current*200n) + quiet_current)

echo "settle_p_down_lsb = $&settle_p_down_lsb"
echo "settle_n_up_lsb = $&settle_n_up_lsb"
echo "settle_p_up_lsb = $&settle_p_up_lsb"
echo "settle_n_down_lsb = $&settle_n_down_lsb"
echo "settle_worst_lsb = $&settle_worst_lsb"
echo "settle_top_worst_lsb = $&settle_top_worst_lsb"
echo "top_repeat_lsb = $&top_repeat_lsb"
echo "settle_time_ns = $&settle_time_ns"
echo "tau_worst_ns = $&tau_worst_ns"
echo "up_lag_min_ps = $&up_lag_min_ps"
echo "bbm_overlap_ua = $&bbm_overlap_ua"
echo "bbm_wrong_ref_ua = $&bbm_wrong_ref_ua"
echo "bbm_gap_ps = $&bbm_gap_ps"
echo "ref_on_delay_ps = $&ref_on_delay_ps"
echo "vcm_gate_p_ohm = $&vcm_gate_p_ohm"
echo "vcm_gate_n_ohm = $&vcm_gate_n_ohm"
echo "switch_power_uw = $&switch_power_uw"
.endc

.end

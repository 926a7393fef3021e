* sar_adc_core

.include sar_line_buffer.spice

.subckt sar_adc_core vinp vinn vreft vrefb vcm clk clk_ctl comp_p comp_n sample comp_en
+ cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ valid_reg async_en trim2 trim1 trim0
+ vdd vdd_comp vdd_smp vdd_sw vdd_dly vss

* clock input buffer
* buf_2 drives the 30 fF of wire and about 4 fF of pins with 0.52 ns of delay and a 0.45 ns
* rising edge at slow_cold, 0.05 ns later than the clkbuf_4 it replaces, for 13 fJ less a
* cycle at tt.
xclkin clk vss vss vdd vdd clk_ctl sky130_fd_sc_hd__buf_2
cwclk clk_ctl vss 30f

* comparator clock gate
* comp_en changes just after a rising edge, while clk is high and the NOR is held low, so
* the gated clock never glitches. In the asynchronous mode comp_en carries run and the
* delayed valid takes the clock's place. async_en is static, so the select never moves
* under a running clock. Every cell here is the smallest of its kind, and comp_en moves only
* twice a conversion.
* Each source is gated before the mux, so outside the decisions clk_ctl moves only one NOR
* input, whose output is held low, and the mux stays still.
xenbuf comp_en vss vss vdd vdd comp_en_i sky130_fd_sc_hd__buf_2
xeninv comp_en_i vss vss vdd vdd comp_en_b sky130_fd_sc_hd__inv_1
xgate clk_ctl comp_en_b vss vss vdd vdd clock_gated sky130_fd_sc_hd__nor2_1
xgateloop delayed comp_en_b vss vss vdd vdd delayed_gated sky130_fd_sc_hd__nor2_1
xloop clock_gated delayed_gated async_en vss vss vdd vdd comp_clk sky130_fd_sc_hd__mux2_1
cwcompclk comp_clk vss 10f
cwdelayed delayed vss 5f

* bit loop
* valid is passed on only in the asynchronous mode, so the delay and the registering copy
* stay still in the synchronous one. The registering copy starts when valid falls while
* delayed is still high, and reaches the controller 1.59 ns (fast_hot) to 3.63 ns (slow_cold)
* after comp_p and comp_n in loop_timing, past the 1 ns that the controller's constraints
* take. buf_2 drives the controller's valid net, at least 37 fF.
xvalgate cmp_valid async_en vss vss vdd vdd valid_i sky130_fd_sc_hd__and2_1
xdelay valid_i trim2 trim1 trim0 delayed vdd_dly vss sar_delay
xvalcopy valid_i delayed valid_d vdd vss sar_valid_copy
xvalreg valid_d vss vss vdd vdd valid_reg sky130_fd_sc_hd__buf_2
cwvalid valid_i vss 5f
cwvalreg valid_reg vss 10f

* sample drivers
* Left as they are, because the samplers' SFDR and stress figures follow the sample edge.
xsmpbuf sample vss vss vdd vdd sample_i sky130_fd_sc_hd__buf_2
xsmpinv sample_i vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_2
cwsmp sample_i vss 20f
cwsmpb sample_b vss 20f

* samplers
xsmpp vinp top_p sample_i sample_b vdd_smp vss sar_sampler
xsmpn vinn top_n sample_i sample_b vdd_smp vss sar_sampler

* capacitor arrays, terminating units at VCM
xdacp top_p botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm sar_cdac
xdacn top_n botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm sar_cdac

* control buffers, one for each controller output
* sar_line_buffer brings a cm line (15 fF and two switch cells) to its cells 0.24 ns after
* the controller's output at slow_cold, and an up line 0.23 ns, inside the loop's 0.3 ns
* share. buf_1 would take 0.41 ns on a cm line and 0.31 ns on an up line.
xcmbuf8 cm8 cm8_i vdd vss sar_line_buffer
xcmbuf7 cm7 cm7_i vdd vss sar_line_buffer
xcmbuf6 cm6 cm6_i vdd vss sar_line_buffer
xcmbuf5 cm5 cm5_i vdd vss sar_line_buffer
xcmbuf4 cm4 cm4_i vdd vss sar_line_buffer
xcmbuf3 cm3 cm3_i vdd vss sar_line_buffer
xcmbuf2 cm2 cm2_i vdd vss sar_line_buffer
xcmbuf1 cm1 cm1_i vdd vss sar_line_buffer
xcmbuf0 cm0 cm0_i vdd vss sar_line_buffer
xuppbuf8 upp8 upp8_i vdd vss sar_line_buffer
xuppbuf7 upp7 upp7_i vdd vss sar_line_buffer
xuppbuf6 upp6 upp6_i vdd vss sar_line_buffer
xuppbuf5 upp5 upp5_i vdd vss sar_line_buffer
xuppbuf4 upp4 upp4_i vdd vss sar_line_buffer
xuppbuf3 upp3 upp3_i vdd vss sar_line_buffer
xuppbuf2 upp2 upp2_i vdd vss sar_line_buffer
xuppbuf1 upp1 upp1_i vdd vss sar_line_buffer
xuppbuf0 upp0 upp0_i vdd vss sar_line_buffer
xupnbuf8 upn8 upn8_i vdd vss sar_line_buffer
xupnbuf7 upn7 upn7_i vdd vss sar_line_buffer
xupnbuf6 upn6 upn6_i vdd vss sar_line_buffer
xupnbuf5 upn5 upn5_i vdd vss sar_line_buffer
xupnbuf4 upn4 upn4_i vdd vss sar_line_buffer
xupnbuf3 upn3 upn3_i vdd vss sar_line_buffer
xupnbuf2 upn2 upn2_i vdd vss sar_line_buffer
xupnbuf1 upn1 upn1_i vdd vss sar_line_buffer
xupnbuf0 upn0 upn0_i vdd vss sar_line_buffer

* control wiring to the switch rows
cwcm8 cm8_i vss 15f
cwcm7 cm7_i vss 15f
cwcm6 cm6_i vss 15f
cwcm5 cm5_i vss 15f
cwcm4 cm4_i vss 15f
cwcm3 cm3_i vss 15f
cwcm2 cm2_i vss 15f
cwcm1 cm1_i vss 15f
cwcm0 cm0_i vss 15f
cwupp8 upp8_i vss 10f
cwupp7 upp7_i vss 10f
cwupp6 upp6_i vss 10f
cwupp5 upp5_i vss 10f
cwupp4 upp4_i vss 10f
cwupp3 upp3_i vss 10f
cwupp2 upp2_i vss 10f
cwupp1 upp1_i vss 10f
cwupp0 upp0_i vss 10f
cwupn8 upn8_i vss 10f
cwupn7 upn7_i vss 10f
cwupn6 upn6_i vss 10f
cwupn5 upn5_i vss 10f
cwupn4 upn4_i vss 10f
cwupn3 upn3_i vss 10f
cwupn2 upn2_i vss 10f
cwupn1 upn1_i vss 10f
cwupn0 upn0_i vss 10f

* bottom-plate switches, wired alike on both sides
xswp8 botp8 cm8_i upp8_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp7 botp7 cm7_i upp7_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp6 botp6 cm6_i upp6_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp5 botp5 cm5_i upp5_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp4 botp4 cm4_i upp4_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp3 botp3 cm3_i upp3_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp2 botp2 cm2_i upp2_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp1 botp1 cm1_i upp1_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswp0 botp0 cm0_i upp0_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn8 botn8 cm8_i upn8_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn7 botn7 cm7_i upn7_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn6 botn6 cm6_i upn6_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn5 botn5 cm5_i upn5_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn4 botn4 cm4_i upn4_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn3 botn3 cm3_i upn3_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn2 botn2 cm2_i upn2_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn1 botn1 cm1_i upn1_i vreft vrefb vcm vdd_sw vss sar_dac_switch
xswn0 botn0 cm0_i upn0_i vreft vrefb vcm vdd_sw vss sar_dac_switch

* comparator and its output buffers
* buf_2 keeps comp_p and comp_n 0.05 to 0.1 ns sooner at the controller than buf_1 would.
* They switch only when a decision differs from the one before, so buf_1 would save under
* 0.1 uW.
xcmp top_p top_n comp_clk cmp_outp cmp_outn cmp_valid vdd_comp vss sar_comparator
xcmpbufp cmp_outp vss vss vdd vdd comp_p sky130_fd_sc_hd__buf_2
xcmpbufn cmp_outn vss vss vdd vdd comp_n sky130_fd_sc_hd__buf_2
cwcmpp comp_p vss 10f
cwcmpn comp_n vss 10f

.ends sar_adc_core

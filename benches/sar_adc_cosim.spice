* sar_adc with the controller in d_cosim

* The controller is the Verilated RTL. Each of its outputs enters the core through a bridge
* into the kit buffer that stands for its output cell, and each comparator output leaves the
* core's buffer through a bridge. Bridge delays are set, because XSPICE defaults them to 1 ns.
.model sar_control_model d_cosim simulation="$ROOT/build/cosim/sar_control.so"
.model sar_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt sar_adc vinp vinn vreft vrefb vcm clk rst_n async_en trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc ovr busy vdd vss

* converter core, every block on the one supply
xcore vinp vinn vreft vrefb vcm clk clk_ctl comp_p comp_n sample comp_en
+ cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ valid_reg async_en trim2 trim1 trim0
+ vdd vdd vdd vdd vdd vss sar_adc_core

* controller
ain [clk_ctl rst_n comp_p comp_n valid_reg async_en] [dclk drst dcomp_p dcomp_n dvalid dasync] sar_to_logic
acontrol [dclk drst dcomp_p dcomp_n dvalid dasync]
+ [dsample dcomp_en dcm8 dcm7 dcm6 dcm5 dcm4 dcm3 dcm2 dcm1 dcm0 dupp8 dupp7 dupp6 dupp5 dupp4 dupp3 dupp2 dupp1 dupp0
+ dupn8 dupn7 dupn6 dupn5 dupn4 dupn3 dupn2 dupn1 dupn0 ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 deoc dovr dbusy] sar_control_model
aout [dsample dcomp_en dcm8 dcm7 dcm6 dcm5 dcm4 dcm3 dcm2 dcm1 dcm0 dupp8 dupp7 dupp6 dupp5 dupp4 dupp3 dupp2 dupp1 dupp0
+ dupn8 dupn7 dupn6 dupn5 dupn4 dupn3 dupn2 dupn1 dupn0 ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 deoc dovr dbusy]
+ [sample comp_en cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc ovr busy] sar_to_core

.ends sar_adc

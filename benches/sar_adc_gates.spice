* sar_adc with the controller as kit cells

.include ../build/synth/sar_control.spice

* Each block has its own supply node, joined to vdd through a 0 V source, so the power
* bench can read its current. Everything not listed here stays on vdd.
.subckt sar_adc vinp vinn vreft vrefb vcm clk rst_n async_en trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc ovr busy vdd vss

* supply sense
vcontrol vdd vdd_control 0
vcomparator vdd vdd_comparator 0
vsamplers vdd vdd_samplers 0
vswitches vdd vdd_switches 0
vdelay vdd vdd_delay 0

* converter core
xcore vinp vinn vreft vrefb vcm clk clk_ctl comp_p comp_n sample comp_en
+ cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ valid_reg async_en trim2 trim1 trim0
+ vdd vdd_comparator vdd_samplers vdd_switches vdd_delay vss sar_adc_core

* synthesised controller
xcontrol clk_ctl rst_n comp_p comp_n valid_reg async_en sample comp_en
+ cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 eoc ovr busy vdd_control vss sar_control

.ends sar_adc

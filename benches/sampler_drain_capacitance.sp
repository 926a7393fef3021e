sar_sampler drain capacitance on the top plate in hold

.include ../spice/sar_sampler.spice

* sampler in hold, input at VCM
vsupply vdd 0 {vdd}
vground vss 0 0
vsample sample 0 0
vsample_b sample_b 0 {vdd}
vinput vin 0 0.9
vdrain vout 0 dc 0.9 ac 1
xdut vin vout sample sample_b vdd vss sar_sampler

.control
* read the capacitance at the ends and the middle of the top plate's range
* The drain junction is least reverse biased at the low end, so the largest reading is printed.
foreach level 0.3 0.9 1.5
  alter vdrain dc = $level
  ac lin 1 1meg 1meg
end
let low = abs(imag(ac1.vdrain#branch)) / (2 * pi * 1e6) * 1e15
let middle = abs(imag(ac2.vdrain#branch)) / (2 * pi * 1e6) * 1e15
let high = abs(imag(ac3.vdrain#branch)) / (2 * pi * 1e6) * 1e15
echo drain at 0.3 0.9 1.5 V: $&low $&middle $&high fF
let drain_ff = max(low, max(middle, high))
echo drain_ff = $&drain_ff
.endc

.end

# Crossings

The corners of the sign-off put the process, supply, temperature and passives at their
matched extremes. The ranges of the specification also allow them to cross, so each block's
shortest bench was run once at five crossings with `make crossings` (configuration
sweeps/crossings.toml, outside CI). The results below come from that run of 2026-12-24, 21.5
minutes of wall time on 8 cores. Every
bench that contains the capacitor array simulates its extracted layout, and the other blocks
are schematics.

These runs were made before the comparator and the sampler were drawn, and before the
sampler's sixth stress attempt. sweeps/crossings.toml now takes the layouts of all three drawn
blocks and has not been run again. With the sixth attempt (schematic sampler, `signoff sim
sweeps/crossings.toml sampler_sfdr` of 2026-12-24) the sampler reads 85.9 to 100.0 dB of SFDR
at the five crossings, and only fast_passives_high misses the 1.98 V rule, at 2.061 V (Vgs),
2.063 V (Vgd) and 2.069 V (Vds).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -20 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_passives_low | ss | 1.62 V | -20 C | low |
| fast_passives_high | ff | 1.98 V | 85 C | high |
| slow_hot_low_supply | ss | 1.62 V | 85 C | high |

| Figure | Bench | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high | slow_hot_low_supply | Limit |
|---|---|---|---|---|---|---|---|
| Comparator decision time at 1 mV | comparator_delay | 1.29 ns | 0.82 ns | 1.29 ns | 0.69 ns | 1.21 ns | at most 5 ns |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | 91.5 dB | 86.2 dB | 94.9 dB | 108.0 dB | 91.7 dB | at least 70 dB |
| Largest sampler \|Vgs\| | sampler_sfdr | 1.88 V | 1.80 V | 1.85 V | 2.12 V (missed) | 1.88 V | at most 1.98 V |
| Largest sampler \|Vgd\| | sampler_sfdr | 1.71 V | 1.68 V | 1.68 V | 2.06 V (missed) | 1.68 V | at most 1.98 V |
| Largest sampler \|Vds\| | sampler_sfdr | 1.68 V | 1.68 V | 1.68 V | 2.06 V (missed) | 1.68 V | at most 1.98 V |
| Hold droop over 764 ns | sampler_sfdr | 0.0009 LSB | 0.0012 LSB | 0.0010 LSB | 0.0004 LSB | 0.0009 LSB | at most 0.1 LSB |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | 17.4 ns | 8.9 ns | 13.1 ns | 11.3 ns | 15.5 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | 2.25 ns | 1.10 ns | 1.64 ns | 1.45 ns | 2.01 ns | at most 3.8 ns |
| Sampling capacitance, one side | cdac_capacitance | 3.87 pF | 2.54 pF | 2.54 pF | 3.87 pF | 3.87 pF | at most 4 pF |
| Trim code found at 1.8 V, 27 C on the crossing's process and passives | delay_trim | 1 | 6 | 6 | 2 | 1 | |
| T3 at that code, at test | delay_trim | 22.8 ns | 22.0 ns | 23.0 ns | 24.6 ns | 22.8 ns | at least 22 ns |
| T3 at that code, at the crossing | delay_trim | 35.6 ns | 31.5 ns | 35.9 ns | 23.5 ns | 31.9 ns | |
| Largest trim step | delay_trim | 13.0% | 10.9% | 10.9% | 13.3% | 13.4% | at most 15% |
| T3 rises with every code | delay_trim | yes | yes | yes | yes | yes | yes |
| Rising edge through sar_delay | delay_trim | 0.32 ns | 0.20 ns | 0.32 ns | 0.18 ns | 0.30 ns | at most 0.5 ns |
| sar_delay power at the trimmed code, 1 MS/s | delay_trim | 1.05 uW | 2.10 uW | 1.06 uW | 4.26 uW | 1.28 uW | |
| Asynchronous mode, worst code error after a best-fit line | adc_async | | | | | 0.56 LSB | at most 2 LSB |
| Asynchronous mode, repeat difference | adc_async | | | | | 0 | 0 |
| Asynchronous mode, hold edge to the tenth registration | adc_async | | | | | 457 ns | at most 600 ns |
| T3 less the 256-unit pair's settling | adc_async | | | | | 16.5 ns | at least 2 ns |
| Conversions with ovr, conversions without ten registrations | adc_async | | | | | 0, 0 | 0, 0 |
| Copy of valid after comp_p and comp_n | adc_async | | | | | 1.70 ns | at least 1 ns |

Every block works at every crossing. The only misses are the sampler's terminal voltages at
fast_passives_high, the same rule that fast_hot misses (2.07 V there). The 2.12 V |Vgs| at that
crossing is a figure of the bench, and which device pair sets it was not traced. The rule stands
open in signoff/pending with both figures. The lowest SFDR, 86.2 dB, is at the fast process
with the low supply.

delay_trim emulates the test of a die at each crossing, so its code follows the crossing's
process and passives. The MIM capacitors move T3 as much as the transistors do: ff with
capacitors high needs code 2 and ss with capacitors low code 6, while ss with capacitors high
needs code 1 and ff with capacitors low code 6. Every code found keeps T3 at least 22 ns at
test. adc_async, the whole converter in the asynchronous mode, runs only at
slow_hot_low_supply, the slowest point that the plan gave for a starved delay. This cell
trips on a pfet threshold, which rises in the cold, so its T3 at the trimmed code is longer at
slow_cold (35.6 ns) and slow_passives_low (35.9 ns) than there. Both stay far inside the
600 ns that ten decisions may take, as adc_async's 480 ns at slow_cold in the sign-off shows.

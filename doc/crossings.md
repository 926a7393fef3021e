# Crossings

The corners of the sign-off put the process, supply, temperature and passives at their
matched extremes. The ranges of the specification also allow them to cross, so each block's
shortest bench is run at five crossings with `make crossings` (configuration
sweeps/crossings.toml, outside CI). The results below come from its run of 2026-12-25 on the
commit that took busy's loop time as a share of T3, 40.4 minutes of wall time with four jobs
on a machine that other runs shared. Every bench that contains the capacitor array, the
comparator or the sampler simulates their extracted layouts. sar_delay, the switch cells and
the kit cells are schematics.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -20 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_passives_low | ss | 1.62 V | -20 C | low |
| fast_passives_high | ff | 1.98 V | 85 C | high |
| slow_hot_low_supply | ss | 1.62 V | 85 C | high |

| Figure | Bench | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high | slow_hot_low_supply | Limit |
|---|---|---|---|---|---|---|---|
| Comparator decision time at 1 mV | comparator_delay | 1.64 ns | 0.97 ns | 1.64 ns | 0.69 ns | 1.43 ns | at most 5 ns |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | 82.6 dB | 84.2 dB | 82.4 dB | 100.3 dB | 85.2 dB | at least 70 dB |
| Largest sampler \|Vgs\| | sampler_sfdr | 1.85 V | 1.70 V | 1.81 V | 2.04 V (missed) | 1.82 V | at most 1.98 V |
| Largest sampler \|Vgd\| | sampler_sfdr | 1.69 V | 1.67 V | 1.69 V | 2.04 V (missed) | 1.68 V | at most 1.98 V |
| Largest sampler \|Vds\| | sampler_sfdr | 1.68 V | 1.67 V | 1.68 V | 2.04 V (missed) | 1.67 V | at most 1.98 V |
| Hold droop over 764 ns | sampler_sfdr | 0.57 LSB (missed) | 0.87 LSB (missed) | 0.87 LSB (missed) | 0.57 LSB (missed) | 0.57 LSB (missed) | at most 0.1 LSB |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | 17.4 ns | 8.9 ns | 13.1 ns | 11.3 ns | 15.5 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | 2.25 ns | 1.10 ns | 1.64 ns | 1.45 ns | 2.01 ns | at most 3.8 ns |
| Sampling capacitance, one side | cdac_capacitance | 3.87 pF | 2.54 pF | 2.54 pF | 3.87 pF | 3.87 pF | at most 4 pF |
| Trim code found at 1.8 V, 27 C on the crossing's process and passives | delay_trim | 0 | 6 | 3 | 1 | 0 | |
| T3 at that code, at test | delay_trim | 24.9 ns | 22.3 ns | 22.7 ns | 22.2 ns | 24.9 ns | at least 22 ns |
| T3 at that code, in the loop at the crossing | delay_trim | 41.5 ns | 30.3 ns | 38.0 ns | 18.0 ns | 34.1 ns | |
| Largest trim step | delay_trim | 10.0% | 8.3% | 8.1% | 11.0% | 10.1% | at most 15% |
| T3 rises with every code | delay_trim | yes | yes | yes | yes | yes | yes |
| Rising edge through sar_delay | delay_trim | 0.40 ns | 0.24 ns | 0.40 ns | 0.21 ns | 0.37 ns | at most 0.5 ns |
| sar_delay power at the trimmed code, 1 MS/s | delay_trim | 1.08 uW | 1.23 uW | 1.05 uW | 2.12 uW | 1.15 uW | |
| Asynchronous mode, worst code error after a best-fit line | adc_async | | | | | 0.45 LSB | at most 2 LSB |
| Asynchronous mode, repeat difference | adc_async | | | | | 0 | 0 |
| Asynchronous mode, hold edge to the tenth registration | adc_async | | | | | 391 ns | at most 600 ns |
| T3 less the 256-unit pair's settling | adc_async | | | | | 18.4 ns | at least 2 ns |
| Conversions with ovr, conversions without ten registrations | adc_async | | | | | 0, 0 | 0, 0 |
| Copy of valid after comp_p and comp_n | adc_async | | | | | 3.27 ns | at least 1 ns |
| busy's width, and the T3 it implies against delay_trim's | adc_async | | | | | 391.6 ns, +0.03% | within 5% |

Every block works at every crossing except the drawn sampler. Its terminal voltages miss the
1.98 V rule at fast_passives_high, as they do at fast_hot, and its hold droop misses 0.1 LSB
everywhere, through the coupling of the switch's own source and drain stripes. Both stand in
signoff/pending. The lowest SFDR, 82.4 dB, is at the slow process with the passives low.

## Trim codes that serve every die

delay_trim emulates the test of a die at each crossing, so its code follows the crossing's
process and passives. The MIM capacitors move T3 as much as the transistors do: ss with the
capacitors low needs code 3, and ff with the capacitors high code 1. ss with the capacitors high
is already at code 0, the end of the range.

A code serves a die when its T3 in the loop exceeds the pair's settling by at least 2 ns and
ten decisions fit 600 ns. From the T3 tables of delay_trim at every code, the settling of
dac_settling (both from this run, and from the clean-clone CI run of 2026-12-25 at tt and
fast_hot), and the conversion time that busy's relation gives for each code (35.7 ns plus
10.44 times T3), these codes serve each condition:

| Condition | Settling | Shortest T3 in the loop (code 0) | Longest T3 in the loop that fits 600 ns | Codes that serve |
|---|---|---|---|---|
| tt | 11.6 ns | 19.3 ns | code 7, 32.0 ns | 0 to 7 |
| slow_cold | 17.4 ns | 41.5 ns | code 3, 53.4 ns | 0 to 3 |
| fast_hot | 8.5 ns | 11.9 ns | code 7, 19.1 ns | 0 to 7 |
| fast_hot_low_supply | 8.9 ns | 20.2 ns | code 7, 31.9 ns | 0 to 7 |
| slow_passives_low | 13.1 ns | 31.5 ns | code 7, 47.5 ns | 0 to 7 |
| fast_passives_high | 11.3 ns | 16.3 ns | code 7, 29.7 ns | 0 to 7 |
| slow_hot_low_supply | 15.5 ns | 34.1 ns | code 5, 52.0 ns | 0 to 5 |

So one code serves every die: any code from 0 to 3 meets both timing rows at every corner and
crossing. The two ends were converted on transistors at a forced code, in `signoff sim` runs of
2026-12-25 of a scratch configuration that repeats adc_async with the code fixed (not
committed). Code 3 at slow_cold, the longest conversion, took 570.3 ns with a code error of
0.73 LSB, no ovr and ten registrations in every conversion. Code 0 at fast_hot, the smallest
margin, left T3 3.4 ns over the settling and gave a code error of 0.55 LSB, no ovr and ten
registrations. Both code errors equal those at the trimmed code. The relation is cautious
above the trimmed code: it gives 593.5 ns for code 3 at slow_cold, where the converter took
570.3 ns. The trim still sets a die to
about 22 ns at test, which keeps the conversion short on a fast die and the settling margin wide
on a slow one. busy's relation holds only near the trimmed code, since the loop's own time does
not change with the code: at those forced codes it implied T3 within -4.1% and +6.3%.

# Crossings

The corners of the sign-off put the process, supply, temperature and passives at their
matched extremes. The ranges of the specification also allow them to cross, so each block's
shortest bench was run once at four crossings with `make crossings` (configuration
sweeps/crossings.toml, outside CI). The results below come from that run of 2026-12-24. Every
bench that contains the capacitor array simulates its extracted layout, and the other blocks
are schematics.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -20 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_passives_low | ss | 1.62 V | -20 C | low |
| fast_passives_high | ff | 1.98 V | 85 C | high |

| Figure | Bench | slow_cold | fast_hot_low_supply | slow_passives_low | fast_passives_high | Limit |
|---|---|---|---|---|---|---|
| Comparator decision time at 1 mV | comparator_delay | 1.29 ns | 0.82 ns | 1.29 ns | 0.69 ns | at most 5 ns |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | 91.5 dB | 86.2 dB | 94.9 dB | 108.0 dB | at least 70 dB |
| Largest sampler \|Vgs\| | sampler_sfdr | 1.88 V | 1.80 V | 1.85 V | 2.12 V (missed) | at most 1.98 V |
| Largest sampler \|Vgd\| | sampler_sfdr | 1.71 V | 1.68 V | 1.68 V | 2.06 V (missed) | at most 1.98 V |
| Largest sampler \|Vds\| | sampler_sfdr | 1.68 V | 1.68 V | 1.68 V | 2.06 V (missed) | at most 1.98 V |
| Hold droop over 764 ns | sampler_sfdr | 0.0009 LSB | 0.0012 LSB | 0.0010 LSB | 0.0004 LSB | at most 0.1 LSB |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | 17.4 ns | 8.9 ns | 13.1 ns | 11.3 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | 2.25 ns | 1.10 ns | 1.64 ns | 1.45 ns | at most 3.8 ns |
| Sampling capacitance, one side | cdac_capacitance | 3.87 pF | 2.54 pF | 2.54 pF | 3.87 pF | at most 4 pF |

Every block works at every crossing. The only misses are the sampler's terminal voltages at
fast_passives_high, the same rule that fast_hot misses (2.07 V there). The 2.12 V |Vgs| at that
crossing is a figure of the bench, and which device pair sets it was not traced. The rule stands
open in signoff/pending with both figures. The lowest SFDR, 86.2 dB, is at the fast process
with the low supply.

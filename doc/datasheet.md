# mellow-sar datasheet

mellow-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC for SKY130. It
is built to digitise a multiplexed PPG and biopotential front end in a wearable health
monitor, where large motion artefacts ride on small signals, so it keeps its linearity over the
whole input range. The input is sampled on the top plates of two binary arrays of
cap_mim_m3_1 units through gate-bootstrapped switches. Each decision moves one capacitor pair
off VCM in opposite directions on the two sides (common-mode charge recovery), so the
comparator's input common mode never moves. A StrongARM comparator decides, and a synchronous
controller runs the conversion from a 14 MHz clock.

You drive the IP with a differential input, three references and a clock, and read a 10-bit
offset-binary code on the rising edge of eoc. Offset and gain error are not trimmed. They are
reported below so that you can calibrate them in the digital domain.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 2.4 Vpp differential full scale around 0.9 V |
| vreft, vrefb | in | 1.5 V and 0.3 V references |
| vcm | in | 0.9 V common mode |
| clk | in | 14 MHz clock |
| rst_n | in | reset, asserted low asynchronously, released on a clock edge |
| async_en | in | static bit timing select: 0 synchronous, 1 asynchronous; change it only while rst_n is low |
| trim[2:0] | in | static trim of the asynchronous mode's delay, set once a die at test |
| data[9:0] | out | offset-binary code, 512 at zero differential input |
| eoc | out | end of conversion, high for one clock cycle |
| ovr | out | high with eoc when the conversion ran out of time in the asynchronous mode |
| busy | out | high from the hold edge to the last registration of the conversion |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

## Timing

A conversion takes fourteen cycles of the 71.4 ns clock, so the converter delivers one code
every microsecond. The comparator evaluates while the clock is low, and the controller
registers each decision at the next rising edge.

| Cycle | Input switches | What happens |
|---|---|---|
| 0 to 2 | closed (track) | every bottom plate rests at VCM |
| 3 | open (hold) | b9 is decided from the held input |
| 4 to 12 | open | b8 down to b0, pair k leaving VCM by the decision just registered |
| 13 | open | data[9:0] is loaded and every pair returns to VCM |

data[9:0] changes on the rising edge that starts cycle 13, and eoc is high for the following
cycle. Sample data on the rising edge of eoc. It is stable from one cycle before eoc rises until
twelve cycles after eoc falls. The first conversion after reset is discarded and raises no eoc,
so the first eoc comes on the 30th rising clock edge after reset is released. Inputs beyond
full scale give 0 or 1023, never a wrapped code. Code c covers inputs from (c - 512) to
(c - 511) LSB, and 1 LSB is 2.4 V / 1024 = 2.344 mV.

busy rises on the hold edge, the rising edge that starts cycle 3, and falls on the edge that
starts cycle 13 in the synchronous mode, ten cycles later. In the asynchronous mode it falls at
the tenth registration, so its width is the conversion time. It does not glitch.

## Asynchronous bit timing

Set async_en high, while rst_n is low, to run the ten decisions of each conversion off the
clock. The frame and the interface stay as above: track in cycles 0 to 2, hold on the edge that
starts cycle 3, data on the edge that starts cycle 13 and eoc in the cycle after. Half a cycle
after the hold edge the controller raises run. The comparator then evaluates, raises valid once
it has decided, and a copy of valid that trails comp_p and comp_n by at least 1 ns registers
the bit and moves the pair. valid also ends the evaluation through sar_delay, whose output rises
within 0.5 ns and falls T3 after valid falls, which starts the next evaluation. The DAC settles
within T3. The tenth registration ends run.

At the edge that starts cycle 13 run falls in any case, the loop's flip-flops reset with every
pair back to VCM, and data loads the bits decided. ovr is then high with eoc if the tenth
registration was not reached or a registration came after it. Discard such a code. The
comparator's decision time alone cannot cause it, so ovr means a lost or extra valid edge or a
delay far out of trim.

### Trim

Trim each die once at test, at 1.8 V and 27 C, and keep the code at every supply and
temperature. Convert in the asynchronous mode at each code from 0 upwards and take the lowest
code whose busy width reaches 265 ns. That is a T3 of 22 ns in the loop: busy spans the 35.7 ns
to the loop's start, ten decisions whose gate, comparator and valid time is about 0.144 T3 each,
and nine firings of the delay. The codes that the CI run of 2026-12-25 found are 0 on ss, 2 on
tt and 6 on ff, where busy read 463.4, 274.7 and 223.9 ns at the corners. The README gives the
table of T3 by code.

One code serves every die. Any code from 0 to 3 meets the asynchronous timing rows at every
corner and at the five crossings of doc/crossings.md (`make crossings`, run of 2026-12-25),
and code 3 at slow_cold and code 0 at fast_hot, the two ends, converted on transistors with the
code errors of the trimmed code. The trim keeps the conversion short on a fast die and the
settling margin wide on a slow one. ss already trims to code 0.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | 0.9 V |
| Source impedance of each input | 2 kOhm with 2 pF to ground at the pin (as simulated) |
| Reference and VCM source impedance | 10 Ohm (as simulated) |
| Clock | 14 MHz, 1 ns edges |

The figures below hold at three corners: tt (typical devices, 1.8 V, 27 C), slow_cold (ss,
1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and
capacitors low).

## Performance

Each figure names its source. Extracted means every drawn block in the bench from its Magic
extraction: the capacitor arrays, the comparator and the samplers. The DAC switch cells,
sar_delay, the copy of valid and the cm and up line buffers are hand-written schematics carrying
junction areas. The controller and the core's kit cells (the clock input buffer, the clock gate
and its mux, the sample, enable and comparator-output buffers, and the valid gate and buffer)
are the kit's cell netlists, which carry neither junction areas nor wiring, and the
controller's own nets carry no wire load. The wiring between the blocks keeps its estimated
loads. Schematic means a block that is not drawn, alone. Model means the
real-number SystemVerilog model, whose parameters come from block simulations at the same
corner (the array's extraction, the sampler, the comparator, and the whole top-plate node in a
conversion). Unless a row says otherwise, every figure comes from `signoff run
signoff/mellow_sar.toml` and the drawn blocks' own configurations in the clean-clone CI run of
2026-12-25 whose wall time the README records. Rows marked asynchronous run with async_en high at
the trim code that the corner's own trim search finds.

| Figure | Source | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| Worst code error after a best-fit line, eight DC inputs within 95% of full scale | extracted | 0.36 LSB | 0.29 LSB | 0.68 LSB | at most 2 LSB |
| Offset, untrimmed | extracted | 0.00 LSB | -0.05 LSB | -0.07 LSB | reported |
| Gain error, untrimmed | extracted | +2.29% | +1.91% | +2.72% | reported |
| Asynchronous: worst code error after a best-fit line, eight DC inputs | extracted | 0.36 LSB | 0.29 LSB | 0.68 LSB | at most 2 LSB |
| Asynchronous: offset, gain error | extracted | -0.00 LSB, +2.29% | -0.05 LSB, +1.91% | -0.07 LSB, +2.72% | reported |
| Asynchronous: hold edge to the tenth registration | extracted | 271 ns | 456 ns | 221 ns | at most 600 ns |
| Asynchronous: busy's width | extracted | 271.9 ns | 456.9 ns | 222.3 ns |  |
| Asynchronous: trim code, T3 in the loop at the corner | schematic | 2, 22.9 ns | 0, 41.5 ns | 6, 18.2 ns |  |
| Asynchronous: T3 less the 256-unit pair's settling | extracted | 11.3 ns | 24.0 ns | 9.7 ns | at least 2 ns |
| Asynchronous: conversions with ovr | extracted | 0 | 0 | 0 | 0 |
| SNDR, 489 kHz at -1 dBFS | model | 60.8 dB | 60.8 dB | 60.8 dB | at least 57 dB |
| Asynchronous: SNDR, 489 kHz at -1 dBFS | model | 60.8 dB | 60.8 dB | 60.8 dB |  |
| SFDR, 489 kHz at -1 dBFS | model | 80.9 dB | 81.5 dB | 84.7 dB |  |
| ENOB, synchronous and asynchronous | model | 9.81, 9.81 | 9.81, 9.81 | 9.80, 9.80 |  |
| Asynchronous: hold edge to the tenth registration | model | 319 ns | 536 ns | 256 ns |  |
| Peak DNL, ten capacitor mismatch seeds (worst seed) | model | 0.092 LSB |  |  | at most 0.5 LSB |
| Peak DNL, no mismatch, with noise | model | 0.056 LSB | 0.052 LSB | 0.061 LSB |  |
| Peak INL, no mismatch, with noise | model | 0.067 LSB | 0.088 LSB | 0.080 LSB |  |
| Largest code difference, model against transistors, eight DC inputs, both modes | model and extracted | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| Total power at 1 MS/s, synchronous | extracted | 27.9 uW, lower bound |  |  | at most 200 uW |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | extracted | 91.1 dB | 82.6 dB | 98.3 dB | at least 70 dB |
| Hold droop over 764 ns | extracted | 0.70 LSB | 0.57 LSB | 0.87 LSB | at most 0.1 LSB (open) |
| Comparator decision time at 1 mV | extracted | 0.96 ns | 1.64 ns | 0.69 ns | at most 5 ns |
| Comparator input-referred noise, estimate from .noise | extracted | 203 uV | 180 uV | 221 uV | at most 250 uV |
| Comparator offset, largest of 20 mismatch seeds | extracted | 7.36 mV |  |  | at most 26.5 mV |
| Settling of the 256-unit pair to 0.1 LSB | extracted | 11.5 ns | 17.4 ns | 8.4 ns | at most 30 ns |
| Sampling capacitance, one side | extracted | 3.15 pF | 3.87 pF | 2.54 pF | at most 4 pF |
| Top-plate capacitance outside the array, one side | extracted | 40.4 fF | 40.6 fF | 40.2 fF |  |
| Gain error that the model's capacitances and sampler imply | model | +1.84% | +1.55% | +2.24% |  |
| Failed checks of the controller around the ideal model | RTL | 0 |  |  | 0 |
| Unknown controller outputs after reset (Icarus) | RTL | 0 |  |  | 0 |
| Router violations of the placed controller | routed | 0 |  |  | 0 |
| Controller setup slack, worst of clk and valid, slow and fast Liberty, 5% derate | routed |  | 0.11 ns (slow Liberty) | 0.71 ns (fast Liberty) | at least 0 |
| Controller hold slack, worst of clk and valid, slow and fast Liberty, 5% derate | routed |  | 0.31 ns (slow Liberty) | 0.15 ns (fast Liberty) | at least 0 |
| Worst clock-gating setup and hold slack, every gate | routed |  | 8.17, 1.65 ns (slow Liberty) | 9.83, 0.57 ns (fast Liberty) | at least 0 |

The model's SNDR holds the quantisation, the kT/C noise of both plates, the comparator's
input-referred noise and offset, the sampler's transfer and every capacitor group's value. The
comparator noise is an estimate from .noise of the latch linearised at the end of its
integration phase, because ngspice has no periodic noise analysis and its devices are silent in
transient.
The controller's slack is timed in one routed run at the slow Liberty corner (ss, 1.60 V,
100 C), given under slow_cold, and at the fast one (ff, 1.95 V, -40 C), given under fast_hot.

## Offset, gain error and usable range

The offset is set by the comparator. Without device mismatch it is below 0.2 LSB at every corner.
Over 20 seeds of the kit's device mismatch the comparator's offset has a sigma of 3.1 mV
(1.3 LSB) and at most 8.1 mV (3.5 LSB). Three seeds of the whole converter, converted by
`make mismatch` on 2026-12-24 on the extracted array, gave offsets of -1.81 to +0.68 LSB.

The gain error is positive because the top-plate capacitance outside the switched units (the
terminating unit, the array's own wiring, the sampler drains and the comparator gates) makes
each DAC step smaller than the sampled input. The model's block run measures that capacitance
at each corner, and the gain that it implies (+1.84%, +1.55% and +2.24% at tt, slow_cold and
fast_hot) is within 0.5% of the transistors' (+2.29%, +1.91% and +2.72%). A gain of 1 + g puts
code 0 and 1023 at inputs of about ±1.2 V / (1 + g), so the usable range is 97.8% of full scale
at tt, 98.1% at slow_cold and 97.4% at fast_hot. Inputs beyond it saturate at 0 or 1023.

## Power

At 1 MS/s and tt the converter draws 27.9 uW in the synchronous mode (adc_power, clean-clone CI
run of 2026-12-25) and 34.6 uW in the asynchronous one (`make power-async`, run of
2026-12-25), with the comparator, samplers and array extracted and the controller as the flow's
cells at transistor level. Those cells, and the core's kit-cell buffers, carry no junction areas
or wiring, so the controller's and the buffers' figures, the totals and the figures of merit
built on them are lower bounds.

| Block at tt, 1 MS/s | Synchronous (adc_power, CI) | Asynchronous (`make power-async`) | Target (sync, async) |
|---|---|---|---|
| Controller, the flow's cells at transistor level | 7.62 uW | 11.01 uW | 7 uW, 7 uW |
| Comparator | 6.20 uW | 6.15 uW | 6.5 uW |
| Clock input buffer, clock gate, control buffers and the copy of valid | 5.80 uW | 7.81 uW | 4 uW, 5 uW |
| DAC switch cells | 3.62 uW | 3.58 uW | 3.4 uW |
| References and VCM | 2.67 uW | 2.59 uW | 2.5 uW |
| sar_delay | 0.00 uW | 1.48 uW | 0, 1 uW |
| Samplers | 2.01 uW | 2.01 uW | 1.0 uW |
| Total | 27.93 uW, lower bound | 34.63 uW, lower bound | 25 uW, 26 uW |
| eoc pulses, largest gate-level code error | 2, 6 LSB | 2, 6 LSB | 2, at most 12 LSB |
| Walden figure of merit, P / (2^ENOB fs), ENOB from the model's SNDR at -1 dBFS at tt (9.81 and 9.81) | 31.2 fJ, lower bound | 38.7 fJ, lower bound | |

The targets are 25 uW in the synchronous mode and 26 uW in the asynchronous one, with 7 uW for
the controller, 4 and 5 uW for the clock buffer, clock gate, control buffers and copy of valid,
and 1 uW for sar_delay. None is met yet. The asynchronous mode draws 6.7 uW more than the synchronous one, in the count of valid,
the copy of valid and sar_delay, so it does not save power at 1 MS/s.

## Area

| Part | Size | Source |
|---|---|---|
| Capacitor array, one side | 111.6 x 64.1 um (7152 um2), two per converter | drawn |
| Sampler, one side | 122.1 x 44.1 um (5384 um2), two per converter | drawn |
| Comparator | 52.6 x 36.4 um (1913 um2) | drawn |
| Controller | 68 x 68 um core (4661 um2), 54% used | placed and routed by the stock OpenROAD flow |
| DAC switch cells, sar_delay, buffers | not drawn | |

![Capacitor array](sar_cdac_layout.png)

The array holds 32 x 16 units of cap_mim_m3_1 with a ring of 100 dummies. Each group's units
sit symmetrically about the array's centre, and every unit has the same metal4 top-plate strap
and its own shield under it.

![Sampler](sar_sampler_layout.png)

The sampler's 16 um switch is two 8 um fingers with the top plate on the shared drain in the
middle, followed by the bootstrap devices, the 16 x 16 um boot capacitor and the release chain.

![Comparator](sar_comparator_layout.png)

The comparator's input pair is one ten-finger device in common centroid with a dummy finger at
each end, and the latch, precharge devices, drain capacitors, buffers and SR latch sit in two
rows mirrored about its axis.

## Plots

![Model DNL and INL](plots/model_linearity.png)

![Model output spectrum](plots/model_spectrum.png)

![Sampler SFDR over the corners](plots/sampler_sfdr.png)

`make plots` draws the three plots above from the run folder of a whole sign-off
(build/signoff/mellow_sar by default). The captions name the run that made them.

## Detect-and-skip sub-DACs

The converter has no detect-and-skip mode. In that mode each array is split into two sub-DACs,
and one of them (B) converts the first eight bits alone while the other (A) rests at VCM. A then
copies B's bottom plates in one aligned step, the two top plates are joined, and the last two
bits are converted on both, as in *A Low Power 12-Bit 20 MS/s Asynchronously Controlled SAR ADC
for WAVE ITS Sensor Based Applications* (section 3.1, Figure 4). The mode was weighed in the
project's charge model (mellow_sar/das_model.py), which conserves the charge of every floating
top plate at each event and counts the reference energy both signed and as charge sourced only.
Its figures come from block runs at each corner: the extracted array's groups, the top-plate
capacitance outside the array in the core, and the comparator's input capacitance in precharge
(18.5, 18.2 and 19.0 fF at tt, slow_cold and fast_hot) and in evaluation (34.8, 34.1 and
35.8 fF), with the comparator and sampler as schematics. `make das-model` runs them, and the
table comes from its run of 2026-12-24 (build/signoff/das_model).

| Form | Peak DNL, tt / slow_cold / fast_hot | Missing codes | Reference energy against CMCR at tt | Power change at tt |
|---|---|---|---|---|
| Joined CMCR array, as built | 0.043 / 0.036 / 0.049 LSB | 0 | 1 | 0 |
| Paper's split, B alone for eight decisions | 4.65 / 3.85 / 5.64 LSB | 438 / 370 / 494 | 0.991 | +4.7 uW |
| MIM dummy on A, sized at tt | 0.045 / 0.82 / 1.02 LSB | 0 / 0 / 10 | 0.994 | +4.7 uW |
| Replica of the comparator's input device and MIM on A | 0.045 / 0.24 / 0.24 LSB | 0 | 0.994 | +4.7 uW |
| B alone down to pair 3, redundant decision after the join | 0.039 / 0.032 / 0.045 LSB | 0 | 1.014 | +8.6 uW |

The paper's form loses codes because the comparator's gates and the sampler's drain load B
alone while A rests, so B's steps are smaller than those of the joined array, by about one LSB
of DNL for each unit of extra capacitance. A dummy load on A that follows the comparator over
the corners, or a redundant decision after the join, brings the DNL within the specification's
0.5 LSB. No form saves power, however. Signed and sourced energy agree within 0.1%, and the
saving is at most 1% of the 2.5 uW that the references and VCM draw at tt. Every form adds
sixteen switch cells for A's halves of groups 8 to 1 (3.0 uW at 0.19 uW a cell), a cm line,
two top-plate join switches with their drivers and two controller states, 4.7 uW in all, and
the redundant form adds an eleventh decision too. A form would be built only where the whole
converter draws at least 1 uW less at tt with a peak DNL of at most 0.5 LSB with margin, so the
mode is not built and stands open in signoff/pending.

## Not met yet

The sampler's devices see more than 1.98 V between two terminals at fast_hot (2.04 V on the
drawn sampler). Six recorded attempts have not brought them under the limit, though tt and
slow_cold now meet it. What is left is the pull-up on the pass device's gate at the start of
each track and the Miller bumps of the release chain on a 1.98 V supply, each for 124 to
480 ps. These rows stand open in signoff/pending, and the sign-off's verdict stays SIGNOFF
OPEN while they do.

The drawn sampler's switch couples its input to the held top plate by 2.45 fF through its own
source and drain stripes, so the held value follows the moving input by about 8e-4 of its
change, 0.57 to 0.87 LSB over a hold against the 0.1 LSB row. The feedthrough is linear in the input
and acts like a small shift of the sampling instant, not as distortion. A cross-coupled dummy
from the other input would cancel it, but would take the sampler's drain capacitance over its
15 fF budget, so the row stands open in signoff/pending.

Two budgets of the plan for the drawn blocks are missed and are not rows. The extracted
comparator decides 2.4 to 2.6 times as slowly as its schematic, against 20%, because its wiring
channel puts about 15 fF on each drain and latch node. The decision time stays far inside the
5 ns row. The extracted sampler's SFDR differs from the schematic's by more than 3 dB at every
corner, though it stays above 80 dB.

The detect-and-skip mode is not built, because no form weighed in the charge model saves power
(see Detect-and-skip sub-DACs).

The power targets of low-power clocking are missed after three recorded attempts each:
27.9 uW against 25 uW synchronous and 34.6 uW against 26 uW asynchronous at tt, the
controller at 7.6 uW against 7 uW, the core's own cells at 5.8 uW against 4 uW and sar_delay at
1.5 uW against 1 uW. These are project rows, not rows of the specification, whose power limit is
200 uW.

# mellow-sar

mellow-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC in SKY130 for a
wearable health monitor. It digitises a multiplexed PPG and biopotential front end, where large
motion artefacts ride on small signals, so linearity over the whole input range comes first.

The input is sampled on the top plates of two binary arrays of cap_mim_m3_1 units through
gate-bootstrapped switches while every bottom plate rests at VCM. Each decision after the first
moves one capacitor pair off VCM, one bottom plate to VREFT and its twin on the other side to
VREFB, so the two top plates step by equal and opposite amounts. This common-mode charge
recovery (CMCR) switching keeps the comparator's input common mode at the input common mode
for the whole conversion. A StrongARM comparator decides, and a synchronous SystemVerilog
controller sequences the fourteen clock cycles of a conversion.

```
             2k / 2 pF          top_p
  vinp ──►[sar_sampler]───────────┬──────────────────────┐
                                  ┤ sar_cdac (p side)     │
           bot_p[8:0] ◄──[sar_dac_switch x9]              ├──►[sar_comparator]──► comp_p, comp_n
                                                          │         ▲ comp_clk          │
             2k / 2 pF          top_n                     │         │                   ▼
  vinn ──►[sar_sampler]───────────┬──────────────────────┘    clock gate ◄─ comp_en  sar_control ──► data[9:0], eoc
                                  ┤ sar_cdac (n side)                ▲                (SystemVerilog)
           bot_n[8:0] ◄──[sar_dac_switch x9] ◄── cm, up_p, up_n [8:0], sample ◄──────────┘
  clk ──► clock input buffer ─────────────────────────────────────────┴──────────────► controller clock
```

## Interface

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 2.4 Vpp differential full scale around 0.9 V |
| vreft, vrefb | in | 1.5 V and 0.3 V references |
| vcm | in | 0.9 V common mode |
| clk | in | 14 MHz clock |
| rst_n | in | reset, asserted low asynchronously, released on a clock edge |
| async_en | in | static bit timing select, 0 synchronous and 1 asynchronous; change it only while rst_n is low |
| trim[2:0] | in | static trim of the asynchronous mode's delay, set once a die at test |
| data[9:0] | out | offset-binary code, 512 at zero input |
| eoc | out | end of conversion, high for one cycle; sample data on its rising edge |
| ovr | out | high with eoc when the conversion ran out of time in the asynchronous mode |
| busy | out | high from the hold edge to the last registration of the conversion, in both modes |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

A conversion takes fourteen cycles of the 71.4 ns clock. The inputs are tracked for cycles 0
to 2, the sampling switches open on the edge that starts cycle 3, and the comparator decides b9
in the low half of cycle 3 and one bit in each cycle after it. data[9:0] changes on the edge
that starts cycle 13 and eoc rises one cycle later, so data is stable whenever eoc rises. The
first conversion after reset raises no eoc. LSB is 2.344 mV. busy rises on the hold edge and
falls on the edge that loads data, ten cycles (714 ns) later, in the synchronous mode; in the
asynchronous mode it falls at the tenth registration of the loop, so its width is the
conversion time. Each edge of busy comes from one flip-flop's edge, so it does not glitch.

## Asynchronous mode

With async_en high the bit decisions run off the clock, as in the converter of *A Low Power
12-Bit 20 MS/s Asynchronously Controlled SAR ADC for WAVE ITS Sensor Based Applications*
(section 3.4). The frame stays the same: track in cycles 0 to 2, hold on the edge that starts
cycle 3, data on the edge that starts cycle 13 and eoc in cycle 0. Half a cycle after the hold
edge the controller raises run, and the core's clock gate then gives the comparator
comp_clk = run and not delayed, where delayed is the output of sar_delay, a trimmed delay cell
driven by the comparator's valid.

| Step | Event |
|---|---|
| 1 | comp_clk rises and the comparator evaluates |
| 2 | valid rises once one side of the StrongARM has fallen |
| 3 | delayed rises within 0.5 ns, comp_clk falls, the comparator precharges and valid falls; the SR latch holds comp_p and comp_n |
| 4 | a one-shot started as valid falls (sar_valid_copy) registers the bit in the controller at least 1 ns after comp_p and comp_n have settled, and the controller moves the pair |
| 5 | T3 after valid, delayed falls and comp_clk rises for the next bit |

The tenth registration ends run. At the edge that starts cycle 13 run falls whatever the state
of the loop, and half a cycle later, once the code register has taken the loop's bits, the
loop's bit and DAC-state flip-flops reset, pairs back to VCM, until run rises in the next
conversion. data then loads the bits decided, and ovr rises with eoc when the
tenth registration was not reached or a registration came after it. Such a code is not to be
trusted. A slow comparator alone cannot cause it, so ovr points to a lost or extra valid edge
or to a delay far out of trim.

sar_delay (spice/sar_delay.spice) charges a MIM ramp through a starved pfet and trips when the
ramp turns off a pfet, so a slow process both charges slowly and trips early, which narrows its
spread. trim[2:0] switches 1, 2 and 4 units of capacitance onto a base capacitor, in steps of
at most 15% of T3. A rising edge passes in under 0.5 ns. While valid is high the node between
its two starved pfets is set to vdd, so every firing starts from the same state and the later
firings of a conversion take the first one's T3 (they took about a third longer before, review
V9).

### Trimming a die

Trim each die once, at 1.8 V and 27 C, and keep the code over the whole supply and temperature
range. Convert in the asynchronous mode at each code from 0 upwards and read busy's width: take
the lowest code whose width reaches 265 ns. Over a conversion busy is high for half a clock
period (35.7 ns) before the loop starts, then for ten decisions and nine firings of the delay.
Each decision's gate, comparator and valid time is taken as 0.144 T3, because those gates slow
down with the same devices' drive as the delay, so 265 ns is a T3 of 22 ns in the loop. The
share was read at tt from a clean-clone CI run of 2026-12-25 (busy 274.7 ns at code 2,
delay_trim's in-loop T3 22.88 ns). No process monitor is needed.

The table gives T3 in the loop at 1.8 V and 27 C for each code on the three processes
(delay_trim, sar_delay alone with its driver and load, fired ten times a conversion as the loop
fires it, schematic, same CI run). The first firing of a conversion lies within 0.33% of these.

| Process | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Code to use |
|---|---|---|---|---|---|---|---|---|---|
| ss | 24.9 ns | 27.4 | 30.1 | 32.6 | 35.6 | 38.0 | 40.8 | 43.2 | 0 |
| tt | 19.3 ns | 21.0 | 22.9 | 24.6 | 26.7 | 28.4 | 30.3 | 32.0 | 2 |
| ff | 14.9 ns | 16.0 | 17.3 | 18.4 | 19.9 | 21.0 | 22.3 | 23.5 | 6 |

The ss row has its capacitors high and the ff row its capacitors low, as the corners do. ss
already trims to code 0, so a die slower than ss has no lower code. At the corners the trimmed
code gives the figures below (delay_trim and model_agreement, same run). T3 must exceed the
256-unit pair's settling to 0.1 LSB by at least 2 ns, and ten decisions must fit 600 ns.

| Corner | Code | T3 in the loop at the corner | T3 margin over the pair's settling | Hold edge to the tenth registration | busy's width | T3 that busy implies |
|---|---|---|---|---|---|---|
| tt | 2 | 22.9 ns | 11.3 ns | 271 ns | 271.9 ns | -1.14% |
| slow_cold | 0 | 41.5 ns | 24.0 ns | 456 ns | 456.9 ns | -2.78% |
| fast_hot | 6 | 18.2 ns | 9.7 ns | 221 ns | 222.3 ns | -1.60% |

busy_t3_agreement takes these within 5%. The share of 0.144 was read before each comparator
clock source was gated ahead of the mux, which shortened every decision by about 0.35 ns; on
that earlier circuit a fixed 3 ns a decision gave +1.5%, +6.5% and -3.2%, since the loop took
5.4 ns a decision at slow_cold (design notes, "Implied T3 from busy off by 6.5% at slow_cold").

Any code from 0 to 3 meets the asynchronous timing rows at every corner and at the five
crossings, so one code serves every die (doc/crossings.md, `make crossings` run of 2026-12-25,
with code 3 at slow_cold and code 0 at fast_hot converted on transistors).

The plan expected the starved delay's slowest point at ss, 1.62 V and 85 C. This cell trips on
a pfet threshold, which rises in the cold, so its slowest point is slow_cold.

## Results

Every figure below comes from ngspice at transistor level, from the real-number model, or from
the controller's own benches and flow. Rows marked extracted simulate every drawn block that
they contain from its Magic extraction: the capacitor arrays, the comparator and the two
samplers. The DAC switch cells, sar_delay, the copy of valid and the cm and up line buffers are
hand-written schematics that carry junction areas. The controller and the core's kit cells (the
clock input buffer, the clock gate and its mux, the sample, enable and comparator-output
buffers, and the valid gate and buffer) are the kit's cell netlists, which carry neither
junction areas nor wiring, and the controller's own nets carry no wire load. The core's wiring
between the blocks keeps its estimated loads. Rows marked schematic contain no drawn block. Rows marked model come
from the real-number SystemVerilog model (rtl/sar_adc_model.sv), whose parameters the same
bench takes from block simulations at the same corner on the extracted array. The figures were
produced by `signoff run` of signoff/mellow_sar.toml, sar_cdac.toml, sar_comparator.toml and
sar_sampler.toml in the clean-clone CI run of 2026-12-25 (commit "Merge branch 'core2', and drive
dac_settling's lines through sar_line_buffer as the core does") on this machine, unless a row names
another run. Corners are tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, -20 C, cap and res high) and fast_hot (ff, 1.98 V, 85 C, cap and res low).
doc/datasheet.md gives the same figures as a user guide, with plots.

| Figure | Bench | Source | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| Worst code error after a best-fit line, eight DC inputs | adc_dc | extracted | 0.36 LSB | 0.29 LSB | 0.68 LSB | at most 2 LSB |
| Offset, untrimmed | adc_dc | extracted | 0.00 LSB | -0.05 LSB | -0.07 LSB | reported |
| Gain error, untrimmed | adc_dc | extracted | +2.29% | +1.91% | +2.72% | reported |
| Code difference on a repeated input | adc_dc | extracted | 0 | 0 | 0 | 0 |
| Asynchronous mode: worst code error after a best-fit line, eight DC inputs | model_agreement | extracted | 0.36 LSB | 0.29 LSB | 0.68 LSB | at most 2 LSB |
| Asynchronous mode: code difference on a repeated input | model_agreement | extracted | 0 | 0 | 0 | 0 |
| Asynchronous mode: hold edge to the tenth registration | model_agreement | extracted | 271 ns | 456 ns | 221 ns | at most 600 ns |
| Asynchronous mode: T3 less the 256-unit pair's settling | model_agreement | extracted | 11.3 ns | 24.0 ns | 9.7 ns | at least 2 ns |
| Asynchronous mode: conversions with ovr, conversions without ten registrations | model_agreement | extracted | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Asynchronous mode: copy of valid after comp_p and comp_n | model_agreement | extracted | 2.19 ns | 3.59 ns | 1.57 ns | at least 1 ns |
| Asynchronous mode: busy's width, and the T3 it implies against delay_trim's in-loop T3 | model_agreement | extracted | 271.9 ns, -1.14% | 456.9 ns, -2.78% | 222.3 ns, -1.60% | within 5% |
| Trim code found at 1.8 V, 27 C on the corner's process | delay_trim | schematic | 2 | 0 | 6 |  |
| T3 in the loop at that code, at test and at the corner | delay_trim | schematic | 22.9, 22.9 ns | 24.9, 41.5 ns | 22.3, 18.2 ns | at least 22 ns at test |
| Largest trim step, T3 rising with every code | delay_trim | schematic | 9.1%, yes | 10.0%, yes | 8.6%, yes | at most 15%, yes |
| Rising edge through sar_delay | delay_trim | schematic | 0.26 ns | 0.43 ns | 0.22 ns | at most 0.5 ns |
| sar_delay power at the trimmed code, 1 MS/s | delay_trim | schematic | 1.51 uW | 1.13 uW | 2.21 uW | at most 1 uW at tt (open) |
| Total power from supply and references at 1 MS/s, synchronous | adc_power | extracted | 27.9 uW, lower bound |  |  | at most 200 uW; project row at most 25 uW (open) |
| eoc pulses of the synthesised controller | adc_power | extracted | 2 |  |  | exactly 2 |
| Gate-level codes, largest difference from the ideal transfer | adc_power | extracted | 6 LSB |  |  | at most 12 LSB |
| SNDR near Nyquist (489 kHz, -1 dBFS) | adc_model | model | 60.8 dB | 60.8 dB | 60.8 dB | at least 57 dB (stretch 59 dB) |
| SFDR near Nyquist | adc_model | model | 80.9 dB | 81.5 dB | 84.7 dB |  |
| ENOB from that SNDR | adc_model | model | 9.81 | 9.81 | 9.80 |  |
| SNDR near Nyquist, asynchronous mode | model_agreement | model | 60.8 dB | 60.8 dB | 60.8 dB |  |
| ENOB from the asynchronous SNDR | model_agreement | model | 9.81 | 9.81 | 9.80 |  |
| Hold edge to the tenth registration, asynchronous mode | model_agreement | model | 319 ns | 536 ns | 256 ns |  |
| Comparator trip point on the DAC load, every pair towards -FS, at VCM, towards +FS | adc_model | extracted | +3.94, -0.25, -4.54 mV | +2.72, -0.28, -3.25 mV | +4.35, -0.26, -4.99 mV |  |
| Peak DNL, ten capacitor mismatch seeds at tt (worst seed) | adc_model | model | 0.092 LSB |  |  | at most 0.5 LSB (stretch 0.3 LSB) |
| Gain error that the model's capacitances and sampler imply | adc_dc | model | +1.84% | +1.55% | +2.24% |  |
| Top-plate capacitance outside the array, one side | adc_model | extracted | 40.4 fF | 40.6 fF | 40.2 fF |  |
| Largest code difference, model against transistors, eight DC inputs, synchronous mode | adc_dc | model and extracted | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| Largest code difference, model against transistors, eight DC inputs, asynchronous mode | model_agreement | model and extracted | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | extracted | 91.1 dB | 82.6 dB | 98.3 dB | at least 70 dB |
| Largest sampler \|Vgs\|, \|Vgd\|, \|Vds\| | sampler_sfdr | extracted | 1.89, 1.86, 1.85 V | 1.85, 1.69, 1.68 V | 2.04, 2.04, 2.04 V | at most 1.98 V (open at fast_hot) |
| Hold droop over 764 ns | sampler_sfdr | extracted | 0.70 LSB | 0.57 LSB | 0.87 LSB | at most 0.1 LSB (open) |
| Comparator decision time at 1 mV | comparator_delay | extracted | 0.96 ns | 1.64 ns | 0.69 ns | at most 5 ns |
| Comparator trip shift, stored 0 against stored 1 | comparator_memory | extracted | 0.003 mV | 0.003 mV | 0.000 mV | at most 0.25 mV |
| Comparator input-referred noise, estimate from .noise | comparator_noise | extracted | 203 uV | 180 uV | 221 uV | at most 250 uV |
| Comparator offset, largest of 20 mismatch seeds | comparator_offset | extracted | 7.36 mV |  |  | at most 26.5 mV |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | extracted | 11.5 ns | 17.4 ns | 8.4 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | extracted | 1.46 ns | 2.25 ns | 1.07 ns | at most 3.8 ns |
| Sampling capacitance at one top plate | cdac_capacitance | extracted | 3.15 pF | 3.87 pF | 2.54 pF | at most 4 pF |
| Failed checks of the controller around the ideal model | logic_bench | RTL | 0 |  |  | 0 |
| Unknown controller outputs after reset, Icarus | logic_reset | RTL | 0 |  |  | 0 |
| Router violations of the placed controller | logic_flow | routed | 0 |  |  | 0 |
| Setup slack of the clk and valid domains | logic_flow | routed |  | 2.15, 0.11 ns (slow Liberty) | 4.08, 0.71 ns (fast Liberty) | at least 0 |
| Hold slack of the clk and valid domains | logic_flow | routed |  | 0.31, 1.22 ns (slow Liberty) | 0.15, 0.38 ns (fast Liberty) | at least 0 |
| Worst clock-gating setup and hold slack, every gate | logic_flow | routed |  | 8.17, 1.65 ns (slow Liberty) | 9.83, 0.57 ns (fast Liberty) | at least 0 |

The power at tt splits into 25.3 uW from the supply and 2.7 uW from the references and
VCM, with the controller as the cells of the flow's synthesis at transistor level. The
asynchronous mode's figures come from model_agreement, which runs its own trim search at the
corner's process and then converts adc_dc's inputs at the corner's own supply and temperature
with that code. Its codes match the synchronous ones at every corner. The bench carries the
locked agreement row's name, so it also converts the same inputs in the model's asynchronous
loop, while adc_dc compares the synchronous model with its own codes (project row
model_agreement_sync). Each bench takes the model's parameters from its own block runs at the
same corner, so the converter transient runs once a corner in each mode. The gain
error is positive because the top-plate capacitance outside the switched units (the terminating
unit, the array's own wiring, the sampler drains and the comparator gates) makes each DAC step
smaller than the sampled input. The model measures that capacitance in a block run of the core
(review finding T2), and the gain it implies is within 0.5% of adc_dc's at every corner. The
usable range that the gain error leaves is about 98% of 2.4 V. The model's SNDR holds
quantisation, kT/C, the comparator's noise, offset and decision time, the sampler's transfer and
every capacitor group, with its noise from fixed seeds. Its DNL row runs on ten seeds of the
kit's capacitor mismatch with the capacitors alone, because only DNL is judged on a seed. The
model carries the comparator's trip point on the DAC load from a block run at each corner
(benches/model/trip_point.sp), which moves by +2.7 to +4.4 mV and -3.3 to -5.0 mV at the two
ends of the range on the drawn comparator, because the kickback reaches the plates through
pfet- and nfet-driven bottom plates.
With it, the model and the transistors differ by 1 LSB at every corner in both modes on the
drawn comparator and samplers, a margin of 0 (0 LSB at tt before they were drawn). The 1 LSB falls at mid-range inputs,
where the model's pair weighting of the trip point is up to 0.13 LSB off, and at fast_hot also
at the ±94% inputs, whose model codes sit within 1 uV of trip shift of a decision (design
notes, "Comparator trip point on the DAC load" and "Trip-point search over its CPU budget"). The comparator
noise is an estimate from .noise of the latch linearised at the end of its integration phase
(benches/comparator_noise.sp gives the method). The comparator offset over the 20 seeds has a
sigma of 3.2 mV, and its limit is the range that the ±94% test inputs keep before 0 or 1023
under the plan's worst gain error, less 2 LSB. The sampler SFDR is read from 64 held samples,
so its noise floor is the simulator's, not kT/C. The controller's slack is timed in one routed run
at the slow Liberty corner (ss, 1.60 V, 100 C), given under slow_cold, and at the fast one (ff,
1.95 V, -40 C), given under fast_hot. The valid domain is timed as a clock of its own, 12 ns,
asynchronous to clk, with comp_p and comp_n 1 ns ahead of valid at the pins, which
model_agreement's copy margin shows at every corner. The sampler's terminal voltages exceed 1.98 V at fast_hot
after six recorded attempts, and the drawn sampler's hold droop misses its row through the
switch's own source-to-drain coupling (see Sampler below), so those four rows stand in
signoff/pending with the analysis in doc/design_notes.md. Every other row is met.

### Power in both modes

Low-power clocking gives each flip-flop group of the controller only the edges that it uses,
through kit clock gates, and counts the frame in Gray code. It copies valid through a one-shot,
gates each comparator clock source ahead of the mux, and drives the cm and up lines through
hand-written buffers. At tt this brought the synchronous converter from 40.5 to 27.9 uW
(adc_power in the clean-clone CI run of 2026-12-25) and the asynchronous one from 42.9 to
34.6 uW (`make power-async`, run of 2026-12-25 on the same commit). Every figure
below is from the supply and references with the comparator, samplers and array extracted and
the controller as the flow's cells at transistor level. Those cells, and the core's kit-cell
buffers, carry no junction areas or wiring, so the controller's and the buffers' figures, the
totals and the figures of merit built on them are lower bounds.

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

The project's power rows are not met after three recorded attempts each (design notes,
"Controller power, attempt 2" and "attempt 3", "Core cells' power, attempt 2" and "attempt 3",
"sar_delay over its power target"). They stand in signoff/pending, the asynchronous ones
under the name of sweeps/power_async.toml, which CI does not run. What is left is
named in each attempt. The 14 MHz frame counter and its decode take about 4 uW of the
controller by an OpenSTA estimate, the wire and pin loads of the core about 4 uW of its own
cells, and the drawn samplers draw 2.0 uW against the 1.0 uW of the plan's table. With the
controller and the core's cells at their targets the synchronous converter would still draw
about 25.5 uW.

The asynchronous mode still draws 6.7 uW more than the synchronous one: its controller 3.4 uW
more in the count of valid and the gates that valid drives, the core's cells 2.0 uW more in the
copy of valid, valid's net and the loop's side of the clock gate, and sar_delay 1.5 uW. Its
trim search chose code 2, and its gate-level codes were 214 and 605 for 220 and 604. On a
lower-power netlist of the controller an asynchronous gate-level run once lost a code, because
the trapezoidal solution moved a held flip-flop of the count with no clock edge, where the same
run with gear integration converted right (design notes, "Count of valid that moved with no
clock edge"). A code lost in this run is therefore checked with gear integration before it is
taken as a fault of the logic.

The figures of merit take the model's ENOB from its SNDR at -1 dBFS near Nyquist at tt (adc_model
for the synchronous mode and model_agreement's asynchronous loop, same CI run).

### Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the
project. A fault in a drawn block patches its schematic and its drawing script alike, and the
copy is drawn again, because the converter simulates the block's extraction. In the CI run above every one was caught.

| Fault | Slip | Caught by |
|---|---|---|
| latch_on_strongarm | the SR latch on the StrongARM outputs, without its buffers, in the schematic and the drawing | comparator_memory, 1.30 to 3.05 mV against 0.25 mV |
| boot_cap_tenth | the sampler's boot capacitor 5.06 x 5.06 um, a tenth of its area, in the schematic and the drawing | model_sndr, below 57 dB at two of the three corners, 22.2 dB at slow_cold (60.7 dB at the third) |
| eoc_one_cycle_late | eoc registered from the present cycle count, one clock late | logic_bench, 1906 failed checks |
| delay_trim_weights_swapped | sar_delay's 1-unit and 4-unit trim legs switched by each other's trim bit | delay_monotonic, T3 falling between codes at all three corners |
| lsb_track_on_bot1 | the array's bot0 track drawn onto bot1 (signoff/sar_cdac.toml) | lvs |
| pair_drain_on_xp | one inn drain finger of the comparator's pair wired to xp (signoff/sar_comparator.toml) | lvs |

### Capacitor array

![sar_cdac layout](doc/sar_cdac_layout.png)

scripts/draw_cdac.py draws one side's array with klayout.db (`make layout`, and
`make layout-png` for the picture above): 32 x 16 units of cap_mim_m3_1 and a ring of 100
dummies, 111.6 x 64.1 um (7152 um2). Groups 8 to 5 fill whole columns mirrored about the
centre line, and groups 4 to 0 and the terminating unit share the two centre columns, placed
point-symmetrically. Every unit has the same top-plate strap on metal4 and its own metal2
shield under the strap, on its own bottom-plate net. The table lists figures of the Magic
extraction that `signoff run signoff/sar_cdac.toml` made in the same CI run.

| Figure | Extracted | Plan |
|---|---|---|
| Top-plate parasitic to fixed nodes (13.1 fF to the substrate, 13.6 fF to botd) | 26.7 fF | 80 fF with sampler and comparator |
| Coupling of each unit's strap to its own bottom plate | 0.32 fF | |
| Largest coupling of a group's bottom-plate wiring to the top plate outside its own units (group 6) | 0.068 fF | at most 0.3 fF |
| DRC errors (KLayout and Magic) | 0 | 0 |
| LVS | match, 512 devices and 11 ports | match |

The outside coupling of group k is C(top, bot k) less 2^k times the coupling of one unit of
group 8. The strap's coupling to its own unit moves with that unit, so it scales every group
alike and does not narrow the range.

### Comparator

![sar_comparator layout](doc/sar_comparator_layout.png)

scripts/draw_comparator.py takes the comparator's devices from Magic's generator and places and
wires them with klayout.db, 52.6 x 36.4 um (1913 um2). The input pair is one device of ten 7 um
fingers in the order dummy, inp, inp, inn, inn, inn, inn, inp, inp, dummy, so the two halves
share one centroid. The latch, the precharge devices, the drain capacitors, the buffers and the
SR latch sit in two rows mirrored about the pair's axis, and the lighter net of each pair (xn,
an) carries a short extra track, so that xp and xn, ap and an and the two inputs match within
0.02 fF of wiring. Every port and the twelve inner nets that benches read are labelled.
`signoff run signoff/sar_comparator.toml` checks the block alone on its extraction, with the
planted wiring slip pair_drain_on_xp (one inn drain finger on xp) caught by lvs.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Decision time at 1 mV, extracted (schematic) | 0.97 ns (0.40 ns) | 1.65 ns (0.62 ns) | 0.70 ns (0.29 ns) | at most 5 ns |
| Offset from the drawing alone, no mismatch | -0.13 mV | -0.10 mV | -0.15 mV | at most 1 mV |
| Difference of the two inputs' capacitance, precharge and evaluation | 0.10, 0.02 fF | 0.09, 0.02 fF | 0.11, 0.04 fF | at most 0.2 fF |
| Input capacitance, precharge and end of evaluation | 28.1, 46.9 fF | 27.8, 46.2 fF | 28.7, 48.2 fF | |
| Input-referred noise, estimate from .noise | 203 uV | 180 uV | 221 uV | at most 250 uV |

The pair is 28 um and each drain carries a 0.5 x 0.5 um MOS capacitor, sized so that the drawn
block's noise lands a tenth under its budget at the worst corner (fast_hot). The drawn wiring
adds about 15 fF to each drain and latch node, which does the work of the larger drain
capacitors of the schematic-sized cut but makes each decision 2.4 to 2.6 times as slow as the
schematic's, against the plan's 20%, and doubles its charge (design notes, "Drawn comparator
slower than its schematic").

### Sampler

![sar_sampler layout](doc/sar_sampler_layout.png)

scripts/draw_sampler.py draws one sampler, used on both sides, 122.1 x 44.1 um (5384 um2). The
16 um switch is two 8 um fingers with the top plate (vout) on the shared drain in the middle,
which takes its vias straight up to a metal3 pad. The bootstrap devices follow, then the 16 x
16 um boot capacitor and the release chain beyond it. Each net is joined in the gap between
devices nearest its own, and tracks are 0.6 um apart, because full-length tracks coupled the
release chain by 20 fF. `signoff run signoff/sar_sampler.toml` runs sampler_sfdr on the
extracted sampler, array and comparator, and a drain capacitance bench.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Sampled-signal SFDR, 484 kHz at -1 dBFS, extracted (schematic) | 91.1 dB (86.1 dB) | 82.9 dB (92.8 dB) | 98.8 dB (94.8 dB) | at least 70 dB, project 80 dB |
| Drain capacitance on the top plate in hold | 13.2 fF | 13.8 fF | 12.4 fF | at most 15 fF |
| Largest \|Vgs\|, \|Vgd\|, \|Vds\| | 1.89, 1.86, 1.85 V | 1.85, 1.69, 1.68 V | 2.04, 2.04, 2.04 V | at most 1.98 V (open) |
| Hold droop over 764 ns | 0.70 LSB | 0.57 LSB | 0.87 LSB | at most 0.1 LSB (open) |

The SFDR and drain rows come from `signoff run signoff/sar_sampler.toml` and the terminal
voltages and droop from sampler_sfdr in signoff/mellow_sar.toml, both in the CI run of the
Results. The schematic SFDR in brackets comes from `signoff sim signoff/mellow_sar.toml
sampler_sfdr` runs of 2026-12-24 made before the sampler's layout key was set (the same sampler
as a schematic, on the extracted array).

The input device and its follower have a boosted gate of their own (igate), so at hold they
see at most 1.80 V. With it the terminal voltages meet 1.98 V at tt and slow_cold, and the
excess at fast_hot is the pull-up on pgate and the Miller bumps of the release chain, each for
124 to 480 ps (design notes, "Sampler stress above 1.98 V", attempt 6). The generated switch
couples its source and drain stripes by 2.45 fF, which no schematic model carries, so the held
plate follows the moving input by about 8e-4 of its change and the hold droop misses its row.
Three attempts are recorded (design notes, "Hold feedthrough through the switch's source and
drain stripes"): cross-coupled kit capacitors from the other input follow the capacitance
corner while the extracted coupling does not, and miss at fast_hot (0.27 LSB); an exact
cancellation as drawn metal cures the droop (0.002 LSB) but takes the drain to 15.1 to 16.5 fF
against its 15 fF row. The
extracted SFDR moves by more than the plan's 3 dB from the schematic's at every corner, because
a few femtofarads of wiring move the race between the grounding plate and the discharging gate
at the hold edge.

### Mismatch and crossings

`make mismatch` converts the eight DC inputs on three fixed seeds of the kit's device mismatch
at tt (sweeps/mismatch.toml, outside CI). Its run of 2026-12-24, made on the extracted array
with the comparator and samplers still schematics, gave:

| Seed | Worst code error after a best-fit line | Offset | Gain error |
|---|---|---|---|
| 1 | 0.29 LSB | -0.05 LSB | +1.91% |
| 2 | 0.56 LSB | -1.81 LSB | +1.84% |
| 3 | 0.37 LSB | +0.68 LSB | +1.80% |

Seed 1 gave the same eight codes as the run without mismatch. The code error stays within the
2 LSB of dc_linearity on every seed. The spread of the offset (-1.81 to +0.68 LSB) is of the
size of the comparator's own offset, whose sigma over 20 seeds is 3.1 mV (1.3 LSB).

`make crossings` runs each block's shortest bench where the specification's ranges cross
(sweeps/crossings.toml, outside CI), with the three drawn blocks extracted. doc/crossings.md
holds its run of 2026-12-25. Every block works at every crossing except the drawn sampler,
whose terminal voltages miss 1.98 V at ff, 1.98 V, 85 C with cap and res high (2.04 V) and
whose hold droop misses 0.1 LSB at every crossing (0.57 to 0.87 LSB), as at the corners. The
asynchronous converter at ss, 1.62 V, 85 C converted within 0.45 LSB in 391 ns.

### Detect-and-skip sub-DACs

The specification names detect-and-skip sub-DACs as later work, and the mode is not built. The
project's charge model (mellow_sar/das_model.py, tested on hand-worked 2-, 3- and 4-bit cases in
tests/cases) weighed four forms on each corner's block runs of the extracted array, the core's
top plates and the comparator's input capacitance (`make das-model`, run of 2026-12-24, made before the comparator and sampler were drawn). The
reference paper's split (section 3.1, Figure 4) gives 3.9 to 5.6 LSB of peak DNL and 370 to 494
missing codes, because the comparator's gates and the sampler's drain load only the converting
half. A MIM dummy on the resting half sized at tt gives 1.02 LSB at fast_hot, a replica of the
comparator's input device 0.24 LSB, and a redundant decision after the join 0.05 LSB. Each form
uses 0.988 to 1.015 of the CMCR reference energy, signed and sourced alike, yet adds sixteen
switch cells, a cm line, two join switches and controller states, so the whole converter would
draw 4.7 to 8.6 uW more at tt. No form meets the rule of at least 1 uW less at tt with a peak
DNL of at most 0.5 LSB with margin, so the mode stands in signoff/pending with these figures,
and doc/datasheet.md gives the table.

### Run time

The whole of `.ci/run`, from a fresh clone with an empty HOME on this machine's 8 cores and with
the machine to itself, took 3142 s (52.4 minutes) of wall time and 302.9 CPU minutes on
2026-12-25, measured with `/usr/bin/time -v` around it (commit "Say that the power figures leave
out the kit cells' junction areas and wiring", which changed only documents after the last code
commit). The values of this run that were read against the tables above (power and its split,
sampler SFDR and droop, model SNDR, settling, comparator noise and offset, the trim step and
rise, and the asynchronous margins and busy) match them. The plan's budget of 45 minutes and 240
CPU minutes is missed in both. Two earlier clean-clone runs of the same code took 38.4 minutes
and 242.3 CPU minutes, and 46.1 minutes and 274.9 CPU minutes with `make power-async` beside it,
so the same work has cost 242 to 303 CPU minutes on this virtual machine. The spec group took
43.9 minutes and the planted faults 7.1 minutes, with sar_sampler's own sign-off running beside
them. Its longest runs, in wall time under the run's own load:

| Run | Wall time | Started |
|---|---|---|
| model_agreement at slow_cold (asynchronous converter, block runs, model) | 38.5 min | after 1.8 min |
| model_agreement at tt | 36.7 min | after 1.7 min |
| model_agreement at fast_hot | 30.4 min | after 13.5 min, waiting for a free job |
| adc_power at tt (controller as kit cells) | 30.0 min | at once |
| adc_dc at tt, slow_cold and fast_hot (synchronous converter, block runs, model) | 27.9 min each | at once |

The converter transients run about 1.7 times slower with eight or more processes at once than
alone: adc_dc at tt took 11.9 minutes alone in a `signoff sim` run of 2026-12-25, and adc_power
18.3 CPU minutes. Before sar_valid_copy listed its devices from the output back, adc_power took
over 60 minutes under the CI's load (design notes, "Converter power transient past its
time-out"). `make check` starts half as many sign-off runs again as cores, since signoff counts
a command bench as one core.

## Getting started

The project needs the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool, which judges every row of the
specification. Two commands set up a fresh clone and run the whole job:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` draws the capacitor array, the comparator and the sampler, builds the controller
for co-simulation, the real-number model, and the controller's kit-cell netlist through the
flow's synthesis, runs the unit tests, runs `signoff run` on signoff/sar_cdac.toml,
signoff/sar_comparator.toml and signoff/sar_sampler.toml (DRC, LVS and extraction of each drawn
block and its own rows) and on signoff/mellow_sar.toml (every converter row, on the extracted
blocks), and prints `signoff/pending`, the list of rows that
are not met yet. Only a run whose last line reads SIGNOFF PASS is signed off. While any row of
signoff/pending stands, the verdict of the converter is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make build` | draws the array, the comparator and the sampler, Verilates the controller for d_cosim and the model, and synthesises the controller through the stock OpenROAD flow |
| `make model` | Verilates the real-number model and its testbench into build/model/sar_adc_model |
| `make flow` | takes the controller through the stock OpenROAD flow to routing and prints its violations and slack |
| `make plots` | draws the datasheet's plots in doc/plots from a whole sign-off run (PLOT_RUN, default build/signoff/mellow_sar) |
| `make layout` | draws build/gds/sar_cdac.gds, sar_comparator.gds and sar_sampler.gds |
| `make layout-png` | draws the three blocks and renders their pictures in doc/ |
| `make sim` | converts eight DC inputs on transistors at the typical corner and prints the codes |
| `make test` | unit tests of the measurement code |
| `make dac-settling` | settling of the 256-unit pair at slow_cold, both sides and both directions |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make mismatch` | adc_dc on three fixed mismatch seeds at tt, outside CI |
| `make power-async` | adc_power_async, the power split by block in the asynchronous mode at tt with the flow's controller netlist, outside CI |
| `make das-model` | the detect-and-skip forms in the project's charge model on each corner's block runs, outside CI |
| `make check` | build, tests and the whole sign-off |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated capacitor array netlist |
| rtl/ | the controller, its d_cosim wrapper and the real-number model |
| tb/ | SystemVerilog testbenches of the model, the controller and its reset |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the two controller views of the converter, and the model's block runs (benches/model) |
| mellow_sar/ | measurement code that the benches call (FFT, best-fit line, code histogram), the model's command benches and the detect-and-skip charge model |
| signoff/ | sign-off configurations, locked limits and the list of open items |
| sweeps/ | configurations of the crossings and mismatch runs, which CI does not run |
| scripts/ | the drawing scripts of the array, the comparator and the sampler, the generators of its netlist and of the controller's cell netlist, the logic benches' scripts and the datasheet's plots |
| tests/ | unit tests, the charge model's hand-worked cases (tests/cases) and planted faults |
| doc/ | datasheet and its plots, design review table, design notes, crossings results and the layout pictures |

# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix that
was made. The newest entries are at the end.

## Controller outputs above bit 31 mirrored the data bits

The first d_cosim run showed sample, comp_en and cm[8:3] following data[6:0]. The controller
was wrapped with one 40-bit output vector, and the ngspice shim for Verilator passes only the
lower 32 bits of a port, so bits 32 to 39 were read from the wrong word. The wrapper now has
one input vector and two output vectors of 20 bits, and the bit order was checked in a short
run against a constant comparator decision.

## vlnggen named the controller library ".so"

vlnggen takes the library name from the first source ending in ".v", and the RTL ends in
".sv", so the library was written as a hidden file named ".so". The Makefile renames it to
build/cosim/sar_control.so and fails when it is missing.

## Synthesis picked low-power isolation cells

The first synthesis of sar_control used sky130_fd_sc_hd__lpflow_inputiso1p_1 and
lpflow_isobufsrc_1 as plain gates. These cells belong to power-gated domains, so abc and
dfflibmap are now told not to use any lpflow cell.

## adc_dc lost its input values

The first adc_dc run converted every level but printed no input voltages, because a
``find v(a,b)`` measure in the control section can't read a differential pair of saved
vectors. Each side is now measured on its own and the difference taken with ``let``.

## Comparator memory through the SR latch

With the NAND SR latch wired straight onto the StrongARM outputs, comparator_memory found the
trip point at +5.51 mV after a stored 0 and at -4.97 mV after a stored 1 at tt, a shift of
10.5 mV. The latch's input capacitance depends on the bit it holds, so the StrongARM node that
carries the stored 1 integrates into a different load. Two matched inverters now sit on each
StrongARM output and the latch hangs on the second one. Both sides are in the same state
during precharge, and the shift fell below the 3 uV step of the search at every corner. The
planted fault tests/faults/latch_on_strongarm.patch puts the old wiring back.

## Comparator latch balanced at the operating point

Before its first evaluation the NAND latch sits with both outputs at 0.84 V and draws about
35 uA, because with both inputs high it has a balanced operating point and ngspice finds it.
Every comparator figure is taken after a first evaluation has set the latch, and adc_power
averages only over conversions after the first.

## Leak in the comparator memory bench

A 10 GOhm bias resistor on the floating inputs let the plates drift 0.39 uV against the
stored bit during the store step, which looked like a small memory. The bias paths are now
1 TOhm and each trial prints the plate difference that the comparator saw.

## DAC switch first cut was not break-before-make

The first sar_dac_switch drove the VCM nfet straight from cm while the reference gates waited
an inverter delay, so 42 uA flowed from VCM into a reference at tt on the return to VCM, and
with up 218 ps behind cm the wrong reference switch turned fully on. The decode now feeds the
switch gates back: the VCM gate is enabled only after both reference gates are off, and a
falling cm reaches a reference gate five gates later (308 ps at fast_hot, 559 ps at
slow_cold). The overlap current is now at leakage level at every corner.

## VCM gate too weak at slow_cold

With 4 um low-Vt devices the VCM gate was 4.7 kOhm at slow_cold, because the nfet has only
0.72 V of gate drive at 1.62 V. The resting groups recovered slowly from the kick of the
moving pair and its time constant reached 2.85 ns against the 3.8 ns budget. The low-Vt pfet
is now 15 um at L = 0.35 um, which gives 1.4 kOhm and a time constant of 1.79 ns.

## Settling bench skew did not test the hazard

With 50 ps of skew at the sources, up reached the switch cell 12 ps before cm, because the
buffer's rise and fall delays differ. The bench now skews its sources by 250 ps and prints
the lag measured at the cell (66 to 129 ps).

## Sampler bottom plate pulled below vss

In the first sampler the bottom plate of the boot capacitor was released by sample_b before
the switch gate had charged, and the gate then drew its charge through the capacitor from a
floating plate, which went 0.2 to 0.6 V below vss. A catch device from vin to the plate
pushed the boosted plate above the gate instead and put 2.1 V across the pass and recharge
pfets. The plate is now released by a NAND of sample and a copy delayed by three stages, so
it is grounded at once at hold and let go 150 to 250 ps after tracking starts.

## Sampler discharge cascode over-stressed

Discharging the switch gate through the cascode alone with a strong pull-down gave the
cascode 2.07 V across drain and source at tt, and a release delayed on both edges gave
1.92 V at slow_cold. The pull-down is now weak (1 um), the cascode 8 um, and the bottom plate
is grounded at once at hold, so the gate falls by vin before the cascode takes over.

## Long-channel delay stages overshot the rails

A release delay built from long-channel stages (L = 0.5 to 2 um) coupled its input edges into
lightly loaded nodes and overshot the rails by 0.12 to 0.35 V. The chain uses minimum-length
stages.

## Via1 enclosure in the centre columns of the array

The first drawing of sar_cdac failed KLayout's m2.5 and Magic's met2.5 at every via1 in the
two centre columns, because the metal2 jumper from each unit's shield to its group's metal1
track enclosed via1 by only 0.055 um on two adjacent edges. The jumpers now run 0.085 um past
the via.

## Top-plate straps fringed to the substrate

With nothing under the gaps between units, the metal4 strap over each 1.2 um gap fringed to
the substrate and the top plate carried 27.7 fF to ground, which narrows the range. Each unit
now owns a metal2 shield under the strap in the gap to its right, on its own bottom-plate net,
widened to the next plate's edge. The top plate's fixed parasitic fell to 13.1 fF to the
substrate and 13.9 fF to botd.

## Full-width metal4 plate per row

Routing the top plate as one metal4 plate per row was drawn as a variant. Magic's SKY130
technology puts capm on its own plane, so the capm under the metal4 does not shield it from the
metal3 bottom plate, and the plate raised the top-plate wiring from 191 fF to 298 fF. That would
put the sampling capacitance at slow_cold near 3.98 pF against the 4 pF limit. The array keeps
a 0.33 um metal4 strap per row. About 0.2 fF of the 0.32 fF that each strap couples to its own
unit's bottom plate comes from that modelling, and it moves with the unit, so it scales every
group alike and does not narrow the range.

## Capacitance bench rejected at corners that set vdd

signoff refused cdac_capacitance because a bench of a row whose corners set vdd must use
{vdd}. The top plate is now biased at vdd/2 for the AC run. The MIM model has no voltage
coefficient, so the reading does not move with it.

## Sampler stress list missed devices

The first stress printout of sampler_sfdr was a hand list of the p-side sampler's terminal
pairs. It left out the NAND stack node and one pair of the release pull-up, and checked nothing
on the n side, so the 2.22 V that the stack node put across its device was never printed. The
bench now covers all 115 terminal pairs of both samplers, and a unit test fails when a device
of spice/sar_sampler.spice has a pair missing from the list.

## NAND stack node below vss

With sample on the upper nfet of the release NAND, its falling edge coupled into the stack
node, which then floated 0.24 V below vss through every hold. The delayed copy now drives the
upper nfet and sample the lower one.

## Sampler bench without its driver loads

sampler_sfdr drove sample and sample_b without the 20 fF wire loads that sar_adc_core puts on
them. The hold-edge race below depends on how late sample_b arrives, so the bench was
optimistic. It now carries the same loads as the core.

## SFDR lost 16 dB at the high supply

At ff and 85 C the sampler read 99.0 dB at 1.62 V and 82.8 dB at 1.98 V. A staircase of DC
inputs showed a static cubic term of -2.65e-4 at 1.98 V against -3.7e-5 at 1.62 V. At hold
the boot capacitor's bottom plate is grounded at once, while the gate discharge waited for the
shared sample_b inverter. In between, the input device joined the 2 kOhm input to the plate
being grounded and drew a dip from the source, which the still-closed switch followed for a
time that depends on vin. The higher boost at 1.98 V kept the switch closed longer. The input
device is now minimum width and the gate discharge runs from a local inverse of sample. The
SFDR at fast_hot rose to 100.9 dB. Weakening the discharge again to protect its cascode brought
the distortion back (cubic term -1.4e-3) and was rejected.

## Droop window inside the pedestal

A first droop figure, taken from 2 ns after the switches open, read 0.34 LSB at slow_cold,
because the hold pedestal takes about 5 ns to settle there. The window now starts 20 ns after
the edge and covers 764 ns of the 786 ns hold.

## Comparator noise bench transients stalled

The linearised copy of the comparator in comparator_noise holds its pair's drains through 1 H
inductors. Carried into a transient, the inductors held the 228 uA tail current and stopped the
step ("timestep too small"). The copy now rests in precharge through the transients and is
switched to its evaluation point just before .noise.

## Integration window slices did not add up

The noise bench finds the comparator's integration window from slices of input applied one
at a time. With a fixed 10 ps slice the slices summed to 0.58 of the steady-input response at
slow_cold and 1.37 at fast_hot, because the time step differed by corner. Each slice is now one
step wide from the clock's 10% crossing, and the bench prints no figure unless the slices sum
to the steady response within 10%. They sum to 0.99 to 1.00 at every corner.

## Comparator noise twice its budget

The first comparator_noise estimate read 447 to 533 uV rms against the 250 uV budget. The
4 um input pair dominated, with its thermal and 1/f parts about equal, and the loaded drains
integrated for only 126 to 210 ps. Capacitance on the drains alone lengthens the window but
leaves the 1/f part, and a longer pair (l = 0.3) was worse. The kit gives every nfet size one
1/f fit, so only gate area lowers it. The pair is now 24 um and each of its drains carries a
4 x 4 um MOS capacitor, which stretches the window to 381 to 731 ps. The estimate fell to 159
to 197 uV. The pair loads each top plate with 17.5 fF in precharge, within the 80 fF top-plate
budget now that the drawn array adds only 27 fF of fixed parasitic. Latch nfets of 4 um raised
their own noise by half and stay at 2 um.

## Noise timing run too short at slow_cold

With the larger comparator the latch reached its 10 mV reading point only 4.09 ns after the
clock edge at slow_cold, after the end of the noise bench's 4 ns timing run, and the bench
correctly printed no figure. The timing run now lasts 8 ns.

## Sampler stress above 1.98 V

The plan allows no sampler device more than 1.98 V as |Vgs|, |Vgd| or |Vds|. Six attempts
were recorded, each judged on a short deck at fast_hot and the kept ones on sampler_sfdr at
every corner (extracted array, `signoff sim` runs of 2026-12-24).

| Attempt | Change | Largest figure | SFDR | Verdict |
|---|---|---|---|---|
| 1 | NAND inputs swapped, minimum input, kick and release pull-up devices, MOS loads on the delay stages | 2.12 V at fast_hot (input and follower Vgs at hold) | | rejected |
| 2 | attempt 1 with the gate discharge on a local inverse of sample | 2.22 V at slow_cold, 2.15 V at tt (cascode Vds at hold), 2.09 V at fast_hot | 102 to 107 dB | replaced |
| 3 | attempt 2 with a weak discharge and a slower last delay stage | 2.09 V at fast_hot | cubic term -1.4e-3 | rejected |
| 4 | gate discharge into the bottom plate instead of vss, cascode 16 um, discharge 8 um, plate ground 8 um, release pull-up 1 um | 2.066 V at fast_hot, 2.004 V at tt, 1.88 V at slow_cold | 87.9 dB at tt, 91.5 dB at slow_cold, 100.1 dB at fast_hot | kept |
| 5 | discharge triggered from release or from the plate through a NOR, or a series pull-up on pgate | 2.13 to 2.15 V on a new stack node | 80 to 87 dB | rejected |
| 6 | input and follower devices on a small boosted gate of their own (igate), charged from the boosted plate through a minimum pfet and discharged through a 1 um cascode into the discharge node | 2.070 V at fast_hot, 1.873 V at tt, 1.680 V at slow_cold | 86.1 dB at tt, 92.8 dB at slow_cold, 94.8 dB at fast_hot | kept |

Attempt 4 mends the cascode at its cause. With the discharge ending on the bottom plate, the
cascode's source can't fall below the plate and the gate sits near the plate plus vdd, so the
cascode sees about vdd however early the discharge starts. The remaining excess has two
causes. The kit drivers ring past their rails (sample reaches 1.996 V and sample_b 2.024 V at
fast_hot), and every gate they drive and each minimum stage of the release chain adds its own
Miller bump, so at a 1.98 V supply any such bump exceeds the rule. At tt the input and
follower devices see 2.00 V at hold, because the gate is left briefly above the plate plus
vdd while xpass turns off.

Attempt 6 gives the input and follower devices their own boosted gate. The node carries two
minimum gates instead of the 16 um switch, so it follows the grounding plate at hold, and the
two devices see at most 1.80 V there instead of 2.02 V. Every device now stays within 1.98 V at
tt and slow_cold. On the bench's earlier nfet loads the change moved SFDR from 87.9 to 86.4 dB
at tt, from 91.5 to 92.7 dB at slow_cold and from 99.8 to 94.3 dB at fast_hot (scratch copies of
the same decks). The table gives the figures with the comparator on the plates ("Sampler bench
under-loaded its top plates" below). A series device opened before the plate is grounded was
not tried, because the gate of its own already keeps the input device within 1.98 V at hold.
At the five crossings (`signoff sim sweeps/crossings.toml sampler_sfdr`, schematic sampler,
2026-12-24) SFDR reads 85.9 to 100.0 dB, and only fast_passives_high misses the rule, with
2.061 V (Vgs), 2.063 V (Vgd) and 2.069 V (Vds) against 2.119 V before.

At fast_hot the three rows still miss, and what remains lies outside the gate drive. In a
scratch copy of the fast_hot deck of `signoff sim signoff/mellow_sar.toml sampler_sfdr`
(schematic sampler, two conversions at a 20 ps maximum step, 2026-12-24) the largest figures
are these.

| Figure | Device and terminals | When | Above 1.981 V |
|---|---|---|---|
| 2.070 V | xpullup, drain (pgate) to source (vdd) | each track start | 124 ps |
| 2.062 V | xdelay3p and xdelay3n, gate (delay2) to drain (delay3) | each hold edge | 196 ps |
| 2.060 V | xload3 and xdelay3n, delay3 to vss | each hold edge | 271 ps |
| 2.057 V | xground, gate (release) to drain (bottom) | each track start | 480 ps |
| 2.001 V | xdelay1n, gate (sample_b) to vss | each track start | 140 ps |

The largest one comes from the bottom plate, which the switch gate pulls 83 mV below vss
through the boot capacitor as it charges at track start. The kick device takes pgate with it
(to -90 mV), so the pull-up sees vdd plus that dip, and xground sees it between its gate and
drain. The others are Miller bumps of rail-to-rail nodes (delay3 overshoots to 2.06 V as delay2
falls) and the kit drivers' overshoot of sample_b. On a 1.98 V supply every such bump exceeds
the rule, however brief, so the rule can't be met at fast_hot by sizing. The figures stand in
signoff/pending.

The plate-triggered variants of attempt 5 lost linearity because the remaining distortion is a
race between the falling plate and the discharging gate. A trigger whose delay depends on vin
through a NOR threshold makes that race signal-dependent.

## Sampler transfer read after the hold dip

The model's first sampler fit read the pins at the instant the switches open. At fast_hot it
gave a sampler gain of 1.0039, where a DC hold in the core gives about 0.999. At hold the
grounding plate draws a dip from the 2 kOhm source through the input device while the switch
is still on, so the pins at the opening instant already carry the dip and the fit took it for
the input. The sampler bench now prints the pins 4 ns and 2 ns before the sample edge, and the
fit reads the held value against those. At tt the fit then gave 0.99895, against 0.99884 from
a DC hold of ±1.128 V in the core.

## Model against transistors at the ends of the range

model_agreement differs by 1 LSB at the ±94% inputs at every corner, the model always one code
nearer mid-scale. In a replica of the core with the controller's outputs as sources, the plates
before the b1 decision of the +1.128 V input held -1.46 mV, and the comparator still decided 1.
With every pair at VCM the same -1.46 mV decided 0, so the comparator's trip point moves by more
than 1.4 mV when the pairs sit on the references. A trip-point search with the comparator on
its two arrays and switch cells moved by 1.1 mV between the two end configurations, the sign
following the input. That search read a common -9.3 mV in all three configurations, which the
offset bench without the arrays does not show, so only the difference was used. The kickback at the start of evaluation reaches the plates through bottom
plates driven by a pfet on one side and an nfet on the other. The model now carries it as a
parameter of a block run at each corner (see "Comparator trip point on the DAC load" below).

## Replica decision changed with the time step

The same replica decided 0 at the b1 decision with a 0.2 ns step limit and reltol 1e-4, and 1
with 0.05 ns or with reltol 1e-5, as adc_dc did. A decision 0.6 LSB from the trip point needs
the tighter step. The benches that read decisions keep the 1e-4 of the sign-off configuration.
adc_dc, with its own step, took the same decision as the tighter replica at this input. Only this
one decision was compared.

adc_dc itself was then run at tt with reltol 1e-5 (`signoff sim` with the sign-off configuration
copied and only its reltol changed, 17.8 minutes against 9.9 at 1e-4, extracted array). It gave
the same eight codes as at 1e-4 (21, 835, 287, 548, 1002, 141, 699, 449), the same repeat
difference of 0 and the same code error of 0.285 LSB. No code moved, so the benches that read
decisions keep reltol 1e-4 and their own step limits.

## Tie cell output left open by the flow

The netlist from the flow's synthesis left the spare output of its conb_1 tie cell unconnected,
and netlist_to_spice.py stopped on it. An unconnected output now gets a node of its own, and
two nets that clean to one name are an error.

## Early and late clock latency on the controller's ports

With an early and a late source latency for the clock buffer (0.15 and 0.33 ns), OpenSTA charged
their difference to every output's hold check, and the flow added delay cells on the outputs.
The latency is common to every path, so the constraints give it once, at its slow value.

## Crossings

`make crossings` ran comparator_delay, sampler_sfdr, dac_settling and cdac_capacitance at four
crossings of the ranges (doc/crossings.md). Every block works at each of them. The sampler's
terminal voltages miss 1.98 V at ff, 1.98 V, 85 C with cap and res high (|Vgs| 2.12 V), the
same open rule as at fast_hot, and were not mended further. They stand in signoff/pending.

## Mismatch runs

`make mismatch` converted the eight DC inputs on three fixed seeds at tt. No seed failed: the
worst code error was 0.56 LSB and the offset ranged from -1.81 to +0.68 LSB. Seed 1 gave the
same eight codes as the run without mismatch, which a spread of 1.3 LSB sigma in the
comparator offset allows for one seed in a few.

## Delay cell trim range and energy

The first sar_delay tripped when its ramp turned on an nfet against a pfet keeper. At 1.8 V and
27 C, code 0 gave 23.3 ns at ff and 50.6 ns at ss, a spread of 2.17 times, while eight linear
steps of at most 15% span 2.05 times at most. Its steps reached 24%, and at tt one firing took
250 to 450 fJ (2.5 to 4.6 uW), half of it the keeper fighting the ramp's nfet. At slow_cold the
output of code 4 did not fall within the bench's window and the search stopped. The trip now
comes where the ramp turns off a pfet, near vdd less a pfet threshold. A slow pfet then charges
the ramp slowly but also trips it early, and the ss to ff spread fell to 1.55 to 1.7 times. The
pull-down that takes the sense node low runs through two 8 um nfets, so the pfet carries about
1 uA while the ramp passes, and an nfet on the shared enable snaps the node once it falls.

With the regenerating nfet tied straight to ground, it held the sense node low against the set
pfet, and the output never rose. It now shares the enable of the pull-down, which is off while
in is high.

With the trim switches on the ramp side, each closed switch added about 0.8 fF of its own, so
the one-unit leg weighed 1.3 units and the first step was 19.7% at tt, the next 12.4%. The switches now sit
between the capacitors and ground, where an open leg adds only its junction in series.

pfet_01v8_hvt at l = 8 um stops ngspice at ss (Pclm negative in BSIM4 parameter checking). The
standard-threshold pfet ran at l = 8 and at l = 16 at ss, tt and ff. Two 8 um segments were kept
because they gave more trim margin at ss and ff than one 16 um device.

## Registering copy of valid too close to the decision

With valid copied to the controller through an and2_1 and two buf_2, the copy rose only 0.12 to
0.13 ns after the later of comp_p and comp_n at tt (benches/model/loop_timing.sp and adc_async's
waveform), and 0.24 ns at slow_cold. The comparator's SR latch and its output buffer take about
as long as its valid gate and the copy's buffers. One kit delay gate (dlygate4sd3_1) raised the
margin to 0.33 to 0.44 ns in adc_async at tt, fast_hot and ss, 1.62 V, 85 C, but the
controller's flow times the valid domain with comp_p and comp_n 1 ns ahead of valid at its
pins, because 0.3 ns left its loop paths 1.19 ns short at the slow corner. In loop_timing a
chain of four delay gates gave 1.14 ns at fast_hot and five gave 1.41 ns at fast_hot and
1.53 ns at slow_cold, so the copy now runs through five. The project row async_valid_margin
holds the margin to at least 1 ns in adc_async.

## A measurement named like a record

adc_dc's first asynchronous run stopped in its Python post with "a garbled overrun record",
because `meas tran overrun` prints a line that begins with the same word as the deck's
`echo overrun k level` records. The measurement is now named ovr_level. The parser did what it
should: it refused a line that it could not read.

## First conversion after reset in co-simulation

In adc_dc's asynchronous runs with the first cut of the controller, whose loop reset was gated
by async_en, the first conversion after reset registered one decision and stopped, while every later conversion registered ten. The loop's flip-flops reset on a falling
edge of their reset, and in Verilator a reset that is already low at time zero has no falling
edge, so they start from their initial values until the edge that starts cycle 13 resets them.
The first conversion is discarded by the interface and raises no eoc, so no code is lost, and
adc_async leaves it out of its counts. The
loop's reset now follows window in both modes (see "Asynchronous loop of the controller"). A flip-flop in silicon resets on the level, and
logic_reset checks every output after reset in Icarus.

## Asynchronous loop of the controller

The logic bench found every pair off VCM after async_en was set under reset, while the loop's
reset was gated by async_en. Verilator applies an asynchronous reset only on an edge of the
reset or of the clock, and that reset had been low since time 0. The loop's reset now follows
window in both modes, so it falls at every edge into cycle 13, and the bench's clock starts
high, so the mode flip-flops take a falling edge before the first gated rising one. A hardware
reset needs neither.

The first bench counted a doubled valid edge before the tenth decision as a listed miss and
skipped its code. That edge is a real second registration of the same decision, so the bench
now runs the ideal loop with the repeated decision and expects exactly that code with no ovr.
The doubled edge planted on code 204 at evaluation 4 repeated a decision that was right anyway
and left no trace, so it moved to code 341, and the bench rejects a planted fault whose code
and ovr match a clean conversion.

With the gate written as clk & ~async_en, abc mapped it as an inverter on clk followed by a
NOR. Clock tree synthesis did not trace through the two cells, so the 27 synchronous
flip-flops hung on one nor2_1 and the flow added 52 hold buffers. The mode is now held in
flip-flops on the falling edge of clk, so each gate of clk is one NAND whose inverter the flow
clones to the flip-flops, and the flow adds 7 hold buffers in all.

OpenSTA hung for more than 10 CPU minutes in the flow's metrics report in three cases: when
async_en, the start of a false path, fed the clock gates directly; when latches were used as
gate enables; and with paths through the flip-flops' resets enabled
(sta_preset_clear_arcs_enabled) on the per-pair loop below. The gates are fed by flip-flops, the
design has no latch, and reset arcs are not timed. The race that those arcs would have timed is
the loop's reset on the edge into cycle 13, on which data takes the loop's bits. It is a
clock-to-Q, a reset buffer and a reset-to-Q against data's hold, 0.87 ns of slack at the fast
corner when the arcs were timed on an earlier netlist, and the flow does not check it now.

The first budget for the valid domain, comp_p and comp_n 0.3 ns ahead of valid and the pairs
out in 1.5 ns, gave -1.19 ns and -0.19 ns at the slow corner before the clock tree. The pairs
may move until T3's 2 ns margin and valid's 1.3 ns high time are used up, so the constraints
now ask for 1 ns of lead and 3 ns to the outputs, and the model's nominal copy of valid lags
comp_p and comp_n by 1 ns.

The first loop clocked all 30 of its flip-flops on every edge of valid. Scaled by the measured
17.6 uW of the synchronous controller against the same Liberty clock-pin estimate, that gave
about 13 uW in the asynchronous mode against a budget of 8 uW. Each pair, the b0 group and
the extra flag now take valid through a gate of their own, enabled by a count that moves on
valid's falling edge, and the code register takes only the edge into cycle 13. The same
estimate gives about 7 uW. A tree built for valid put clock buffers before and after those
gates, and the pairs missed their 3 ns by 1.6 ns. The flow now builds the tree of clk only
(CTS_ARGS in config.mk), and post_cts.tcl sizes the gates on the loop's clock path to drive
strength 4, because the resizer leaves a clock net's cells at the size that synthesis gave
them. The pairs then meet their budget by 0.18 ns at the slow corner.

## Comparator trip point on the DAC load

benches/model/trip_point.sp finds the comparator's trip point in the core, with the samplers
held open and the controller's outputs as sources. The trial difference is set on the floating
plates at the operating point, and the comparator decides once with every pair at VCM. Every
pair then moves to one end or stays at VCM, and the second decision is bisected on the plate
difference read 2 ns before it. A search takes 12 trials and closes to 16 uV.
mellow_sar.model_bench runs the three searches at the bench's corner for adc_model and
model_agreement, beside the other block runs and never more than two simulations at once.

| Corner | Every pair towards -full-scale | Every pair at VCM | Every pair towards +full-scale | model_agreement without the shift | model_agreement with the shift |
|---|---|---|---|---|---|
| tt | +1.821 mV | -0.006 mV | -1.820 mV | 1 LSB at -1128, +744, -516, +1128 and -852 mV | 0 LSB |
| slow_cold | +1.229 mV | -0.005 mV | -1.226 mV | 1 LSB at -1128, +744 and +1128 mV | 1 LSB at +432 mV |
| fast_hot | +2.117 mV | -0.006 mV | -2.117 mV | 1 LSB at -1128, +744, +1128 and -852 mV | 1 LSB at -516 mV |

The trip point moves against the sign of the input. With every pair towards +full-scale the
comparator decides 1 on plates 1.8 mV below zero at tt, 0.8 LSB at the plates, so codes near
either end of the range move outwards. The kickback at the start of evaluation reaches the
plates through bottom plates driven by an nfet on one side and a pfet on the other. With every
pair at VCM both sides are driven alike, and the trip point stays within 7 uV of zero, as
comparator_offset reads without the arrays.

The model carries the move as comparator_trip_shift, half the difference of the two ends in
the run at the same corner. Its trip point follows the pairs' state, each pair weighted by its
capacitors, and its offset still comes from comparator_offset. Both columns of model_agreement
above use the same block runs, and the codes without the shift come from the model run again
with comparator_trip_shift at 0. The weighting is exact at the ends and at VCM only. Single
pairs moved towards +full-scale at tt gave less than their capacitors' share, and together
less than the 1.82 mV of all nine:

| Pair alone | 8 | 7 | 6 | 5 | 4 |
|---|---|---|---|---|---|
| Trip point at tt | -0.616 mV | -0.427 mV | -0.208 mV | -0.068 mV | -0.021 mV |
| Capacitor share of the end's -1.82 mV | -0.912 mV | -0.456 mV | -0.228 mV | -0.114 mV | -0.057 mV |

The model can therefore set its trip point up to 0.3 mV (0.13 LSB) too far out between the
ends. The remaining 1 LSB at slow_cold and fast_hot is at a mid-range input, where the model
gives the code one further out than the transistors, as that error allows.

## Time step of the trip-point search

The common offset that a trip-point search reads on the core comes from the simulator's step
limit, and the search needs 50 ps through the whole transient. With every pair at VCM the
circuit is symmetric, so a trip point away from zero there can only come from the integration.

| Search at tt | Every pair at VCM | Every pair towards +full-scale |
|---|---|---|
| 2 ns step limit, as in adc_dc | not monotonic, 1 at 0 mV and 0 at +0.35 mV | |
| 0.2 ns | -0.73 mV | -2.607 mV |
| 0.2 ns without the first decision | -0.07 mV | |
| 0.2 ns with reltol 1e-3 | not monotonic, near +1.0 mV | |
| 0.2 ns, breakpoints every 50 ps from 1 ns before to 8 ns after each clock edge | | -2.607 mV |
| 0.05 ns | within 8 uV of zero | -1.827 mV |
| 0.02 ns | | -1.827 mV |

At 0.2 ns the error followed the comparator's last decision, and breakpoints around the clock
edges did not remove it, so the limit must hold through the precharge too. The same 0.2 ns
search read 0 to +8 uV at slow_cold. With the samplers tracking the pins and opening as in a
conversion, 0 V at the pins held 0 V on the plates and -8 mV held -7.991 mV, which is the
sampler's gain and no offset.

A search with a single decision from the operating point read -2.129 mV towards +full-scale at
0.05 ns, 0.3 mV beyond the -1.827 mV after a first decision, so the block run keeps a first
decision. Cutting that decision to 5 ns moved no trip point at tt or slow_cold by more than the
search's bracket.

The common -9.3 mV of the first search on the arrays was not reproduced. Its deck was not
kept, and no run on the core came near it. Held plates set through .ic, the samplers' charge
injection and the comparator's own offset each gave less than 0.01 mV at a converged step,
leaving out the first decision gave -0.07 mV, and a coarse step gave at most 0.73 mV. adc_dc
runs with a 2 ns limit, where decisions within 0.35 mV of the trip point were not repeatable in
this search.

## Asynchronous mode over its power budget

`make power-async` read 42.9 uW at tt in the asynchronous mode against the plan's 32 uW, and
adc_power read 41.6 uW in the synchronous mode, so the mode saves nothing yet. By block
(asynchronous, then synchronous): controller 15.9 and 19.7 uW, comparator 9.0 and 9.5 uW,
clock buffer, clock gate, control buffers and the copy of valid 8.9 and 5.7 uW, switch cells
3.6 and 3.4 uW, references 2.6 and 2.5 uW, sar_delay 1.9 and 0 uW, samplers 1.0 and 1.0 uW.
The controller grew from 206 to 362 cells for the loop's own gates, its count and the
flip-flops of both modes, so the synchronous mode now draws 2.1 uW more than the 17.6 uW
before, and the asynchronous one saves 3.8 uW of it. Its loop gates cut the bit and DAC-state
flip-flops to about ten clock edges a conversion, but the frame counter, the mode and reset
flip-flops and the gates of clk still run at 14 MHz. The copy of valid through five delay gates
and the clock gate's mux add about 3 uW. Not fixed yet. The next levers are the flip-flops
and gates that the controller still clocks at 14 MHz, a copy of valid with less switched
capacitance for the same 1 ns lead, and the comparator (9 uW for 0.18 mV against a 0.25 mV
noise budget).

## CI over its time budget

The clean-clone CI run of 2026-12-24 took 56.1 minutes of wall time and 302 CPU minutes on 8
cores, against the plan's 33 minutes and about 160 CPU minutes. The plan's count left out the
comparator's trip-point searches, which run three times a corner in adc_model and again in
model_agreement with a 50 ps step limit, the asynchronous model run with its loop's block runs,
and the same work inside the boot_cap_tenth fault's three adc_model runs. The adc_async corners
were scheduled late and finished last. Not fixed yet: sharing one set of trip-point searches a
corner between adc_model and model_agreement is the first lever.

## Trip-point search over its CPU budget

The three trip-point searches each bisected 12 trials of a 53.7 ns transient at a 50 ps step
limit, 164 to 189 CPU seconds a search and about 9 minutes a corner, against 3 minutes for all
of the model's block runs. Each trial now also reads the latch difference (ap less an) where
the latch's common mode falls through 0.95, 0.9, 0.8, 0.7 and 0.6 of vdd. Near the trip point
each read-out is linear in the plates, its zero within about 10 uV of the trip point at the
first level and about 1 uV at the last, while its linear range shrinks from several mV to about
±10 uV. Far from the trip point a trial steps with the first level's gain (about 6 V/V at every
corner), and near it a secant is taken on the latest level that reads linearly at both trials.
The search stops once a 0 and a 1 lie within 10 uV, and gives the zero of the latest linear
read-out between them, held inside that bracket. The VCM search runs first, and the
+full-scale search starts from the mirror of the -full-scale one, so each of those takes two
trials and the -full-scale one four or five. The first decision now starts 2 ns after the
operating point instead of 5 ns, which moved no trip point by more than 0.5 uV.

The precharge before the second decision stays a whole half cycle. A 25 ns precharge settles
the DAC to better than 1 uV even at slow_cold, yet it moved the trip point by 14 uV at tt and
9 uV at slow_cold, because the input pair's drains still hold about 20 uV of the first decision
after 35.7 ns.

| Corner | -FS before | -FS now | VCM before | VCM now | +FS before | +FS now | CPU s, three searches, before and now |
|---|---|---|---|---|---|---|---|
| tt | +1.8215 mV | +1.8181 mV | -0.0055 mV | 0.0000 mV | -1.8195 mV | -1.8185 mV | 547, 73 |
| slow_cold | +1.2136 mV | +1.2166 mV | -0.0052 mV | 0.0000 mV | -1.2104 mV | -1.2164 mV | 517, 73 |
| fast_hot | +2.1174 mV | +2.1114 mV | -0.0061 mV | 0.0000 mV | -2.1165 mV | -2.1114 mV | 527, 65 |

Every new trip point lies inside the 15.6 uV bracket of the bisection that it replaces (the
before column is the `signoff sim` runs of model_agreement at the previous commit, 2026-12-24).
The model's codes on the eight DC inputs stay the same at tt and slow_cold in both modes. At
fast_hot the -1128 mV and +1128 mV inputs move one code towards mid-scale, from 19 and 1004 to
20 and 1003, against transistor codes of 19 and 1004. A scan of the trip shift in the model
alone shows why: the +1128 mV input changes code between a shift of -2.1169 mV, the old
search's value, and -2.1160 mV, so the old midpoint sat within 1 uV of that input's decision
and any search closing to several uV picks either side. The agreement figure stays 1 LSB at
fast_hot, where -516 mV already read 1 LSB, and the model's pair weighting of the trip point is
up to 0.13 LSB off between the ends (see "Comparator trip point on the DAC load"), so neither
code is more right than the other. The model's records moved with the trip shift as well. In
the clean-clone CI run after the change, SNDR read 60.8, 60.7 and 60.8 dB at tt, slow_cold and
fast_hot as before, SFDR 81.6, 81.4 and 79.3 dB against 81.7, 81.5 and 79.4 dB, and the peak
DNL and INL without mismatch changed by at most 0.013 LSB, because a few decisions of the noisy
records lie within microvolts of their trip point.

| Input at fast_hot | -1128 | +744 | -516 | +84 | +1128 | -852 | +432 | -144 mV |
|---|---|---|---|---|---|---|---|---|
| Transistors | 19 | 836 | 287 | 548 | 1004 | 140 | 700 | 449 |
| Model with the old search | 19 | 836 | 286 | 548 | 1004 | 140 | 700 | 449 |
| Model with the new search | 20 | 836 | 286 | 548 | 1003 | 140 | 700 | 449 |

## Model comparison in the benches that convert the DC inputs

model_agreement converted the DC bench's inputs on transistors again, a second 14-minute
transient a corner beside adc_dc's own. signoff keeps the runs of different benches apart and
ties each figure to its bench by name, and the locked agreement row reads model_agreement. So
adc_dc now runs its converter beside the model's block runs and compares the model with its own
codes in the synchronous mode (project row model_agreement_sync, at most 1 LSB), and the bench
named model_agreement is the asynchronous converter bench that adc_async was: the trim search,
the settling run, the converter on transistors, the model's block runs and the loop's gate
delays, the same inputs in the model's loop without noise, and the model's sine in that loop.
The asynchronous rows read model_agreement's figures. adc_model keeps the synchronous model rows,
and adc_async stays as a bench of the crossings sweep. Each corner thus runs two converter
transients instead of three. With the block runs of the previous commit as canned logs, the
asynchronous model gave the same eight codes as the synchronous model at every corner, and so
the same differences from the transistors (0, 1 and 1 LSB at tt, slow_cold and fast_hot).

## Asynchronous converter transient slower than the synchronous one

The asynchronous converter transient took about 23 minutes a corner in the clean-clone CI run,
against 13 to 15 minutes for adc_dc with the same inputs, step limit and reltol. Both modes cost
the same per Newton iteration (3.83 and 3.77 ms in two three-conversion runs side by side) and
reject about the same share of their points, so the difference is the number of time points.
Ten conversions at tt (copies of adc_dc's deck run by hand, trim code 4 in the asynchronous
mode) gave:

| Mode | Accepted points | Rejected points | Iterations | CPU |
|---|---|---|---|---|
| Synchronous | 49,040 | 17,804 | 233,259 | 674 s |
| Asynchronous, code 4 | 75,856 | 31,250 | 401,101 | 1,337 s |

In a copy cut to three conversions, the tracking cycles and cycle 13 took about as many points
in both modes, and the ten decision cycles of conversion 1 took 3,866 points in the synchronous
mode and 6,671 in the asynchronous one. Nearly all of the difference is in steps under 50 ps,
while steps of 0.2 to 2 ns are as many in both modes, so no slowly moving node steers the step.
The ramp of sar_delay, with the node between its starved pfets, runs at about one point a
nanosecond. In the synchronous mode nearly every point of the decision cycles lies within 4 ns
of a clock edge, where the clock gate, the comparator and the DAC move together. In the
asynchronous mode the loop's events follow one another, so about 500 points a decision lie in
the 8 ns around its registration: sar_delay trips, comp_clk rises, the comparator decides,
sar_delay resets while the comparator precharges, valid passes through five delay gates and a
buffer, and the pair moves. The frame's clock edges no longer coincide with a decision and add
about 50 points each.

Three attempts were made at the cut, each in copies of the deck:

| Attempt | Points in conversion 1's decision cycles | Outcome |
|---|---|---|
| Asynchronous deck as adc_async runs it | 6,671 | |
| 1. Save 11 or 36 vectors, and drop the loop's waveform file | 6,671 | no change, the file and its reading take about 4 s of 466 |
| 2. d_cosim output delay of 10 ps instead of its default 1 ns | 6,217 | 7% fewer (13% in the synchronous mode), but every pair moves 1 ns earlier in both modes |
| 3. Copy of valid as an ideal 2 ns buffer | 5,319 | the largest single part |
| 3. sar_delay as an ideal delay | 6,491 | |
| 3. All three of the above | 5,039 | still 30% over the synchronous 3,866 |

The transient therefore cannot run as fast as the synchronous one while the circuit stays as
it is. The largest part is the registering copy of valid, whose five delay gates switch twelve
slow stages on each edge of valid, and the rest is the frame clock running beside the loop. A
copy with fewer stages for the same 1 ns lag is the lever, and it belongs to low-power
clocking, which asks for the same copy. The d_cosim delay was left at its default, because it
would move the pairs' timing in both modes and needs new runs of every converter bench. The
asynchronous bench now prints the accepted points of each decision window in its log
("time points in the run"), so a change to the loop shows its cost there. The codes of the
readout's run at tt were those of the previous commit (21, 835, 287, 548, 1002, 141, 699, 449).

## CI over its CPU budget after the cuts

The clean-clone CI run of 2026-12-24 after the model's comparison moved into the converter
benches and the trip-point search was cut took 41.9 minutes of wall time and 232.7 CPU minutes
on 8 cores, with every figure of the spec table the same as the run before the cuts. Its
model_agreement runs started 8 and 13 minutes in, because signoff starts runs in the order of
the locked rows, which list adc_dc, adc_power and sampler_sfdr first, and counts a command bench
as one core while the converter benches run their block runs beside the transient. `make check`
now starts half as many runs again as cores (12 on 8 cores), and the same commit's clean-clone
run took 37.9 minutes and 232.8 CPU minutes with identical figures, its asynchronous runs
starting after 1.3 and 9.3 minutes. The CPU time still misses the plan's 200 minutes by 33,
nearly all of it the asynchronous converter transient (see the note above). Not fixed yet.

The eight codes of every converter run were the same before and after the cuts, in both modes:

| Corner | Codes before (synchronous and asynchronous) | Codes after (synchronous and asynchronous) |
|---|---|---|
| tt | 21, 835, 287, 548, 1002, 141, 699, 449 | 21, 835, 287, 548, 1002, 141, 699, 449 |
| slow_cold | 23, 834, 288, 548, 1000, 143, 698, 449 | 23, 834, 288, 548, 1000, 143, 698, 449 |
| fast_hot | 19, 836, 287, 548, 1004, 140, 700, 449 | 19, 836, 287, 548, 1004, 140, 700, 449 |

The codes before come from `signoff sim` runs of model_agreement and adc_async at the commit
before the cuts, and those after from the two clean-clone runs.

## Comparator sized past its noise budget

The comparator drew 9.6 uW at tt (comparator_delay, schematic, 534 fC a decision at ten
decisions a conversion), most of it in the 4 x 4 um MOS capacitors on the pair's drains, while
comparator_noise read 176, 158 and 196 uV at tt, slow_cold and fast_hot against 250 uV. The
capacitors were cut and the pair grown, because the 1/f part dominates at fast_hot and only
gate area lowers it. Runs of `signoff sim signoff/mellow_sar.toml comparator_noise
comparator_delay --corner fast_hot` on the schematic, 2026-12-24:

| Drain capacitor | Pair | Noise at fast_hot | Charge a decision at fast_hot |
|---|---|---|---|
| 4 x 4 um | 24 um | 196 uV | 635 fC |
| 3 x 3 um | 24 um | 215 uV | 450 fC |
| 2.5 x 2.5 um | 24 um | 227 uV | 377 fC |
| 2 x 2 um | 24 um | 239 uV | 318 fC |
| 2 x 2 um | 28 um | 224 uV | 335 fC |
| 1.5 x 1.5 um | 32 um | 225 uV | 305 fC |

The comparator now has 2 x 2 um capacitors and a 28 um pair, 224 uV at fast_hot with a tenth
of the budget to spare. It draws 5.0 uW at tt on the schematic (276 fC a decision). The pair's
gate loads each top plate with 21.6 fF in precharge, 3.1 fF more than before.
These are schematic figures. The drawn block was resized again on its extracted noise, as
described in the note on the drain capacitors below.

## Drawn comparator offset from its wiring

The first extracted comparator decided 1 mV the wrong way in comparator_delay and read 2.59 mV
in comparator_offset at tt without mismatch, against the 1 mV row on the drawing. The drain
nets above the pair and the latch nodes could not be mirror images: the common-centroid pair
puts xp on the outer stripes and xn on the inner ones, so their tracks over the pair lie at
different heights, and the cross-coupled latch nodes must cross the axis. Extracted wiring gave
xp 0.31 fF more than xn and ap 0.8 fF more than an. A schematic run with 0.3 fF added to xp
read 1.61 mV of offset, and one with 0.8 fF added to ap read 0.41 mV, so the drain nets must
match to about 0.1 fF.

The latch nodes now stay on their own half of the channel and cross only on two short tracks,
and each lighter net gets a little more track (0.95 um on xn above the pair, 0.55 um on the an
crossing), set from the extracted capacitance. xp and xn match within 0.02 fF and ap and an
within 0.01 fF, and the drawn comparator reads 0.05 mV of offset at tt.

## Stubs of one net merged their vias

When the placement let stubs of one net sit next to each other, two via2 cuts 0.1 um apart
merged into one 0.3 um cut, which KLayout's deck rejects (via2.1a_b). Stubs of one net now
either coincide or keep the spacing of different nets.

## Input match bench lost its figures

comparator_input_match first failed with "vector precharge_difference_ff is not available",
because each ac analysis opens a plot of its own and the precharge figures stayed in the first.
The precharge difference is now carried to the evaluation as a variable.

## Drain capacitors resized on the extracted comparator

Drawn, each pair drain carries about 16 fF of wiring, so the extracted comparator had more
noise margin than the tenth that its sizing rule allows, and it drew 8.5 uW at tt against
5.0 uW on the schematic. The drain MOS capacitors were cut until fast_hot, the worst corner,
read just under 225 uV on the extracted block. The pair and every other device are unchanged.
Runs of `signoff sim signoff/mellow_sar.toml comparator_noise --corner fast_hot` and
`comparator_delay --corner tt`, extracted, 2026-12-24:

| Drain capacitor | Noise at fast_hot | Charge a decision at tt | Power at tt |
|---|---|---|---|
| 2 x 2 um | 205.7 uV | 470 fC | 8.46 uW |
| 1.5 x 1.5 um | 212.6 uV | 427 fC | 7.69 uW |
| 1 x 1 um | 215.9 uV | 412 fC | 7.42 uW |
| 0.5 x 0.5 um, rows spread (see below) | 224.0 uV | 395 fC | 7.12 uW |
| 0.5 x 0.5 um | 220.8 uV | 383 fC | 6.89 uW |

The power counts ten decisions a conversion at 1 MS/s. The smaller rows were drawn with the
spread placement described below, so their wiring is a little longer than the final one's.
The comparator now has 0.5 x 0.5 um capacitors (about 2 fF). Before and after on the extracted
block, from `signoff sim signoff/mellow_sar.toml comparator_delay comparator_memory
comparator_noise --corner tt,slow_cold,fast_hot` and `signoff run signoff/sar_comparator.toml`:

| Figure | Corner | 2 x 2 um | 0.5 x 0.5 um |
|---|---|---|---|
| comparator_noise | tt | 189.6 uV | 202.8 uV |
| comparator_noise | slow_cold | 174.4 uV | 179.9 uV |
| comparator_noise | fast_hot | 205.7 uV | 220.8 uV |
| comparator_delay at 1 mV | tt | 1.09 ns | 0.96 ns |
| Charge a decision | tt | 470 fC | 383 fC |
| Power | tt | 8.46 uW | 6.89 uW |
| Top-plate capacitance in precharge (inp, inn) | tt | 28.14, 28.24 fF | 28.14, 28.24 fF |
| Top-plate capacitance in evaluation (inp, inn) | tt | 46.85, 46.86 fF | 46.85, 46.86 fF |
| layout_offset | tt, slow_cold, fast_hot | 0.047, 0.084, 0.060 mV | 0.127, 0.096, 0.154 mV |

The input capacitance is set by the pair and its wiring, so it did not move, and the two
inputs still differ by at most 0.11 fF (fast_hot). After the change comparator_delay read 0.96,
1.64 and 0.69 ns at tt, slow_cold and fast_hot, and comparator_memory at most 0.003 mV. With mismatch, `signoff sim
signoff/mellow_sar.toml comparator_offset --corner tt --samples 20` read at most 7.36 mV
(sigma 3.22 mV) against 26.5 mV.

## Offset bench read slow decisions as 0

With capacitors of 1 x 1 um and less, layout_offset gave no figure at slow_cold, because two
trials ended undecided. At slow_cold the gated clock rises near 6.9 ns and the bench read the
outputs at 9 ns, while a decision within a few tenths of a millivolt of the trip point takes
2.0 to 2.5 ns to reach outp. The SR latch starts with outn high, so a late 1 was also read as
0 without a flag, which moved the bisected trip point (0.78 mV on 0.5 x 0.5 um, against
0.16 mV from comparator_memory). Each trial now runs to 12 ns, which gives the evaluation at
least 5 ns, the decision time that the delay row allows. The previous drawing reads 0.047,
0.084 and 0.060 mV at tt, slow_cold and fast_hot with the longer window.

## Smaller capacitor cells spread the rows

The 0.5 x 0.5 um capacitor cell is 1.5 um narrower than the 2 x 2 um one. The lower row closed
up, the upper row's pins then had to move outwards to clear its stubs, and the block grew from
52.6 to 59.1 um wide, with layout_offset at 0.35 mV at slow_cold. The capacitors now keep the
room of their earlier cells (ROOM in scripts/draw_comparator.py), which restores the placement
and the balanced wiring, 52.6 um wide with at most 0.15 mV of offset.

## Holding elements on a missing comparator node

comparator_noise holds its linearised copy's drains through inductors and its latch nodes
through sources placed on the dotted names xlin.xp, xlin.xn, xlin.ap and xlin.an. Renaming
ap in a scratch schematic showed that ngspice then makes a new top-level node for the source
without an error, so the copy would rest unheld and the estimate would be read from a circuit
that is not the comparator. The bench now takes an operating point at the evaluation bias
first and gives no figure unless every holding element carries current (45 uA at tt on the
extracted block). A scratch copy with the source moved to xlin.apx printed no figure, and
signoff reported the row as not measured (`signoff sim` at tt, 2026-12-24).

## Sampler bench under-loaded its top plates

sampler_sfdr stood for the comparator with two 2 um nfets a side (about 8 fF), written before
the comparator's input pair grew to 24 um (17.5 fF a side in precharge). The bench now puts
the comparator subcircuit itself on top_p and top_n with its clock held low, which is its bias
while the samplers track. With the sampler of attempt 6, in scratch copies of the
`signoff sim` decks (schematic sampler, 2026-12-24), SFDR moved from 86.4 to 86.3 dB at tt,
from 92.7 to 92.8 dB at slow_cold and from 94.3 to 94.9 dB at fast_hot, and the hold droop at
tt from 0.0009 to 0.0013 LSB.

## Top-plate track under the metal3 minimum area

The first drawing of the sampler failed DRC in KLayout (m3.6) and Magic (met3.6) on the vout
track. A track that carries one via was drawn as a 0.4 um square pad, 0.16 um2 against the
0.24 um2 minimum. Every track is now at least 1 um long.

## Long tracks coupled the drawn sampler's release chain

The first drawing joined the upper and lower wiring channels of each net on metal2 left of the
switch, so every net with a gate and a drain ran its metal3 track along the whole row, 0.3 um
from its neighbours. Magic extracted 20 fF between delay1 and delay2, 21 fF between delay2 and
delay3 and 7 fF between the bottom plate and delay1. On that netlist sampler_sfdr read 79.9 dB
at slow_cold and terminal voltages up to 2.31 V at fast_hot. Each net is now joined in the free
gap between devices nearest its own, the release chain sits beyond the boot capacitor, and
tracks are 0.6 um apart. The largest coupling between two signal nets fell to 4.3 fF (boost to
gate), beside the 27 fF that the boot capacitor itself adds between its plates, and the
extracted SFDR rose to 82.7 dB at slow_cold.

## Drain capacitance over 15 fF at slow_cold

The top plate first reached its track through a metal2 stub 5.7 um long that ran beside the
two source stubs of the switch. The drain read 15.04 fF at slow_cold (sampler_drain_capacitance,
extracted), of which 3.9 fF was coupling to vin. The drain now takes its vias straight up to a
metal3 pad above the switch, the coupling to vin fell to 2.7 fF and the drain to 13.8 fF at
slow_cold.

## Hold feedthrough through the switch's source and drain stripes

The extracted switch couples 2.7 fF from vin to vout through the metal1 and local-interconnect
stripes of its fingers, which run beside each other for 16 um. While a side holds, its input
keeps moving (up to about 1 V over the 764 ns droop window at 484 kHz), and the plate follows
by about 2.7 fF over 3 pF. sampler_sfdr on the extracted sampler reads a hold droop of 0.70 LSB
at tt, 0.57 LSB at slow_cold and 0.87 LSB at fast_hot against 0.0013 LSB on the schematic, so the
hold_droop row (0.1 LSB) will miss once the converter simulates the drawn sampler. The
feedthrough is linear in the input and moves no harmonic, so SFDR is not affected. Narrower
stripe metal would add tens of ohms to the switch, which a capacitance-only extraction does not
show. The usual cure is an equal capacitance from the other side's input to each plate (an off
dummy switch), which cancels the feedthrough differentially but needs the other input at the
sampler, a port that sar_sampler does not have. It is open.

The coupling belongs to the device, not to the wiring. Magic's generator draws the 8 um
two-finger nfet with local-interconnect stripes over the whole of each source and drain, and
extracted alone (`magic::gencell` with guard 1, topc 0, botc 1, flattened, 2026-12-24) it
couples its drain to each source by 1.23 fF, 2.45 fF in all. Shorter contact stripes would put
kilo-ohms of diffusion in series with part of the channel. A cross-coupled dummy from the
other input would add about 3 fF to the 13.8 fF drain at slow_cold, over the 15 fF drain row.
The feedthrough follows the input linearly, so in a conversion it acts as a small shift of the
sampling instant (about 7.7e-4 of the 700 ns conversion) rather than as distortion. That is an
estimate, not a run.

Three attempts are recorded. The second and third were made on 2026-12-25 in copies of
benches/sampler_sfdr.sp and benches/sampler_drain_capacitance.sp, run with `signoff sim
signoff/sar_sampler.toml` at each corner (extracted sampler, array and comparator); the
project's decks and cells are unchanged by them.

| Attempt | Change | Hold droop tt / slow_cold / fast_hot | Drain capacitance tt / slow_cold / fast_hot | Outcome |
|---|---|---|---|---|
| 1 | The drain taken straight up to a metal3 pad instead of a stub beside the sources (the note above) | 0.70 / 0.57 / 0.87 LSB | 13.2 / 13.8 / 12.4 fF | coupling 3.9 to 2.7 fF, droop still 6 to 9 times its row |
| 2 | Cross-coupled kit capacitors from the other side's input to each plate: three sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield a side, 2.35 fF at tt | 0.085 / 0.040 / 0.268 LSB | (outside the sampler) | fails at fast_hot |
| 3 | What-if: an exact 2.67 fF from the other input to the plate inside the sampler, as drawn metal would give it (an ideal capacitor in the copies) | 0.0009 / 0.0009 / 0.0016 LSB | 15.83 / 16.50 / 15.05 fF | the droop is cured, the drain row (15 fF) is missed at every corner |

Attempt 2 fails because the kit's capacitor follows the capacitance corner (1.214 of its
typical value at slow_cold, 0.786 at fast_hot) while the extracted coupling of the switch is
one number at every corner. With 0.1 LSB allowing 0.31 fF of residue at fast_hot and 0.47 fF at
slow_cold, the kit capacitor would need 3.0 to 3.8 fF typical for fast_hot and 1.8 to 2.6 fF
for slow_cold, so no size serves both. Attempt 3 shows that a cancellation which the extraction
carries like the coupling itself removes the droop, and that it adds its own value to the drain:
13.8 fF plus 2.67 fF at slow_cold. Both rows can hold together only if the switch's own coupling
and drain fall together: a 13 um switch would give about 8.9 fF of device, 2.2 fF of coupling,
2.2 fF of cancellation and 0.4 fF of wiring, 13.7 fF, but raises Ron by about 23% against the
100 Ohm budget at slow_cold, where the extracted SFDR already reads 82.9 dB against 80 dB, and it
needs the other side's input as a seventh port of sar_sampler. That is an estimate from the
figures above, not a run. hold_droop stands in signoff/pending with the three attempts.

## Extracted sampler SFDR more than 3 dB from the schematic

The plan wants the extracted sampler's SFDR within 3 dB of the schematic's. With the final
drawing, `signoff run signoff/sar_sampler.toml` (2026-12-24) read 91.4 dB at tt, 82.8 dB at
slow_cold and 98.0 dB at fast_hot, against 86.1, 92.8 and 94.8 dB for the schematic in
`signoff sim signoff/mellow_sar.toml sampler_sfdr`. Each corner moves by more than 3 dB, up at
tt and fast_hot and down by 10 dB at slow_cold. The distortion left in this sampler is the race
between the grounding plate and the discharging gate at the hold edge (attempt 5 above), and a
few femtofarads of wiring on gate, bottom, middle and release move that race. The first
drawing, with more coupling, read 79.9 dB at slow_cold. Every corner stays above the 80 dB
target, but the 3 dB agreement is open, and the next step is to find which node's wiring
costs the 10 dB at slow_cold by adding its extracted capacitance to the schematic one net at a
time.

## Drawn comparator slower than its schematic

The plan allows the extracted comparator's decision time at 1 mV to differ from the schematic's
by 20%. The drawing reads 0.96, 1.64 and 0.69 ns at tt, slow_cold and fast_hot against 0.40,
0.62 and 0.29 ns on the schematic (`signoff sim signoff/mellow_sar.toml comparator_delay`, with
and without --schematic, 2026-12-24), 2.4 to 2.6 times as long. Its charge per decision
doubles too, from 191 to 383 fC at tt. The devices sit in two rows about the pair and every net
runs through a shared wiring channel above them, so each drain and latch node carries about
15 fF of wire against a few femtofarads of device. The decision time stays far inside the 5 ns
row, and the drain wiring does the work that the drain capacitors did, so the noise row holds.
A compact placement, with the latch and the precharge devices abutting the pair's drains and
the buffers beside them, is the cure. It is open, and it is the comparator's part of the power
that low-power clocking has to recover.

## Trip-point search on the drawn comparator

The first clean-clone run on the drawn blocks (2026-12-24) lost adc_dc and model_agreement at
slow_cold and fast_hot in their block runs. At slow_cold a trial a few uV from the trip point
was still undecided 6 ns after the second clock edge. At fast_hot the latch read-outs crossed
zero about 100 uV from the trip point, so the secant kept aiming at the same side and the
bracket stayed at 105 uV after ten trials. The second decision now has 12 ns, and once six
trials have both decisions each further trial bisects the bracket, within 16 trials. The next
run closed every search within 7.6 uV in 4 to 12 trials.

## Planted faults that no longer reached the converter

latch_on_strongarm and boot_cap_tenth patched the comparator's and the sampler's schematics.
Once signoff/mellow_sar.toml took the drawn blocks, the converter simulated their extractions,
so the first run on them read comparator_memory unchanged with the fault in place. Each patch
now changes the drawing script the same way and the fault draws the copy again. The sampler's
generator draws no MIM shorter than 2 um, so the tenth boot capacitor is 5.06 x 5.06 um instead
of 16 x 1.6 um, the same area.

## CI slower with the drawn blocks, and block runs done three times a corner

The clean-clone CI run on the drawn blocks took 49.9 minutes and 315.4 CPU minutes against
37.9 and 232.8 before them. The drawn blocks themselves cost the transients nothing: three
conversions of adc_dc's converter deck at tt (a copy of the CI run's composed deck, cut from ten
conversions to three) took 307, 310 and 307 s side by side with the extracted comparator and
sampler, with the comparator as its schematic, and with the sampler as its schematic, on
14,840, 15,133 and 14,774 accepted points. The cost is load: the same deck took 155 s alone and
253 to 263 s as one of eight copies at once (1.66 times, in user time as well as wall time), and
`make check` ran up to about twenty ngspice processes at once on 8 cores in its first 20
minutes (twelve sign-off runs, each converter bench with its block runs beside its transient,
and the sampler's configuration beside them). adc_dc at tt took 9.1 minutes alone in a
`signoff sim` run of 2026-12-25 against 32.2 minutes in CI.

Part of that load was work done three times: adc_dc, model_agreement and adc_model each ran the
same block runs at a corner (the array and top-plate capacitance, the sampler's transfer, the
comparator's delays and offset, and the three trip-point searches, about 5 minutes alone),
because signoff shares no runs between benches. Runner.simulate now keeps each composed block
run's log in the sign-off run's own folder (RUN/shared_runs, which signoff empties at the start
of every run), keyed by a digest of the deck with the header and cells read in place of their
.include lines. A bench that composes the same deck at the same corner takes that log instead
of running it again, and writes reused.txt beside it naming the run that made it; the first to
reach a deck runs it while the others wait on its lock. A deck whose header, cells, parameters
or .spiceinit differ runs anew, and a failed run is not kept (tests/test_model_bench.py). In a
`signoff sim signoff/mellow_sar.toml adc_dc adc_model --corner tt` run the two benches shared
eleven block runs and printed the CI run's figures unchanged (code error 0.5323 LSB, trip points
+3.4028, -0.2609 and -4.0447 mV, model SNDR 60.667 dB, agreement 1 LSB).

The clean-clone CI run of commit 0dcf778 (2026-12-25) took 42.7 minutes and 243.8 CPU minutes,
with three other jobs sharing the machine, and gave every figure of the spec table as the run
before it; 73 block runs in it took another bench's log.

## First firing of sar_delay shorter than the loop's

In adc_async's conversions (review V9) the registrations after the first came about a third
further apart than the first two, so T3 in the loop was longer than delay_trim's single firing.
delay_trim now fires the cell as the loop does. A stand-in for the decision, the gates and valid
raises valid 3 ns after each falling edge of the output and holds it 1.3 ns, and a counter stops
it after ten firings. The deck runs two conversions 1 us apart and measures the second: T3 of its
first firing, and the mean, shortest and longest T3 of the nine after it (the in-loop T3).

A copy of that deck with node probes, run on main's sar_delay at tt and code 4 (schematic,
2026-12-25), gave these voltages at the start of a firing (valid rising) and at the release of
the ramp (valid falling):

| Node | First firing, valid rising | Third firing, valid rising | First firing, release | Third firing, release |
|---|---|---|---|---|
| ramp | 1.796 V | 1.161 V | -0.011 V | -0.012 V |
| starve_mid | 1.800 V | 1.590 V | 1.810 V | 1.593 V |
| cap0, cap1 (open legs) | 1.213, 1.297 V | 0.650, 0.702 V | -0.374, -0.392 V | -0.370, -0.388 V |
| T3 | 24.50 ns | 32.41 ns | | |

The reset leaves the ramp and the open legs' bottom plates at the same voltages in both firings.
The node between the two starved pfets does not: after a rest it sits at vdd with the ramp, in
the loop it stays near 1.59 V because the next firing starts 4.3 ns after the trip. Its charge
above the loop's level, with that of the 8 um channels beside it, runs into the ramp at the
start of the first firing, which ended 24% early. The node does keep its charge between firings,
as the cell's comment expected, but after a rest it keeps a different charge. With the conversion
period cut from 1 us to 400 ns the first firing at code 2 took 20.59 ns instead of 20.15 ns, so
T3 also followed the time since the last firing.

The fix is xmid_set, a pfet that sets the node to vdd while in is high, so every firing starts
from the same state. In the same deck on the new cell (tt, code 2) the node stood at 1.790 V at the
release of the first and of every later firing, the first firing took 22.855 ns and the later
ones 22.883 to 22.885 ns, and the 400 ns period gave 22.857 ns. The trim search now takes the
lowest code whose first and in-loop T3 both reach 22 ns at the test condition, and delay_monotonic
and delay_step are judged on both.

## sar_delay over its power target

The plan gives sar_delay 1 uW at tt in the converter. In the loop deck main's cell drew 194 fJ a
later firing and 2.01 uW at tt (code 4), and 398 fJ and 4.21 uW at fast_hot (code 6). The 4.06 uW
that the single-firing delay_trim printed at fast_hot was mostly energy_fj: 366 fJ a firing gave
3.66 uW, the tail 0.19 uW and idle_na (104 nA) 0.21 uW. Splitting the cell's supply by device at
fast_hot put 99 fJ a firing in xdet_p, which fights the weak pull-down while the ramp passes and
kept conducting into the snap path after the trip, and 118 fJ in the senseb inverter, which
conducts while the sense node sags. The idle current was leakage of xout_p (64 nA) and xset_p
(37 nA).

Three attempts were made. The figures are from copies of the loop deck, interpolated between
codes 0 and 7 to T3 = 22 ns at test (schematic, 2026-12-25):

| Attempt | Later firing at tt | Power at tt | Later firing at fast_hot | Power at fast_hot |
|---|---|---|---|---|
| main's cell (tt code 4, fast_hot code 6, not interpolated) | 194 fJ | 2.01 uW | 398 fJ | 4.21 uW |
| 1. xmid_set, weak path straight to ground with the snap alone on the enable, hvt xset_p and xout_p | 172 fJ | 1.79 uW | 376 fJ | 3.86 uW |
| 2. senseb pfet 0.42 um | 161 fJ | 1.68 uW | 326 fJ | 3.36 uW |
| 3. xdet_p and xsense_n1 at l = 1 um, senseb pfet at l = 1 um, starved pfets 0.8 um wide | 135 fJ | 1.42 uW | 201 fJ | 2.11 uW |

Two other changes were tried and dropped. Weak-path devices of 16 um drew more (173 fJ against
158 fJ at tt), since their channels are charged in every firing. A pfet that cut xdet_p's supply after the trip
saved 1.5%. Attempt 3 lowers the trip, so T3 now follows temperature more: at fast_hot code 6
gives 22.3 ns at test and 18.2 ns at the corner (21.2 ns before), and at slow_cold code 0 gives
24.9 and 41.4 ns. ss at 1.62 V and 85 C gave 33.9 ns at code 0, so slow_cold stays the slowest
point.

`signoff sim signoff/mellow_sar.toml delay_trim --corner NAME` on the final cell (schematic,
2026-12-25) printed:

| Corner | Code | Later firing | First firing | Tail | Power at 1 MS/s |
|---|---|---|---|---|---|
| tt | 2 | 136.5 fJ | 125.4 fJ | 88.7 fJ | 1.44 uW |
| slow_cold | 0 | 102.8 fJ | 96.4 fJ | 62.9 fJ | 1.08 uW |
| fast_hot | 6 | 202.5 fJ | 184.0 fJ | 118.1 fJ | 2.13 uW |

At tt a later firing splits into 66 fJ for the ramp (starved pfets and xmid_set), 25 fJ for the
output into mux2_1 and 5 fF of wire, 20 fJ to set the sense node, 13 fJ for senseb, 12 fJ for inb
and 2 fJ in xdet_p. The ramp and the output load alone give 91 fJ, so ten firings and the tail
come to about 1.0 uW before any logic. The ramp cannot shrink further because the 1 um MIM unit
(capm.1 is 1.0 um) fixes the smallest ramp for a trim step of at most 15%. The target is out of
reach with a MIM ramp trimmed in whole units, and the best figure is 1.44 uW at tt.

## Controller clocked on every edge

The controller drew 19.9 uW synchronous and 15.9 uW asynchronous at tt (adc_power and `make
power-async`), because its frame, mode and gate flip-flops, and in the synchronous mode every
pair's flip-flops, took every edge of the 14 MHz clock. The cycle counter now counts on the
falling edge, so every enable decoded from it settles while clk is low, and each group of
flip-flops takes clk through a kit clock gate of its own: the frame only on the edges into
cycles 0, 1, 3 and 13, the code register on the edge into cycle 13, each synchronous pair on its
own decision edge, with its cm flip-flop reset from a twin of window so that it returns to VCM
(review V5), and the mode flip-flops only while the controller is in reset, through a
latch-based dlclkp_1. Written as plain logic, the gates were merged by synthesis with their
enables' decoders into cells that neither the clock tree nor the timer could trace, so each gate
is an instance of a kit cell. logic_flow builds the tree of clk through the gates and prints the
gating checks of all 27 gates. In a `signoff sim signoff/mellow_sar.toml logic_flow` run of
2026-12-25 the worst gating setup slack was 8.29 ns (slow Liberty) and 9.90 ns (fast), the worst
gating hold slack 0.91 and 0.27 ns, and logic_bench passed 954 codes with 416,006 checks and no
failure in both modes. An adc_power run at tt on the controller's working branch read 9.7 uW for
the controller against the 7 uW target. The 14 MHz counter, its decode and the tree of clk are
what remains; a Gray-coded counter with the reset synchroniser clocked only in reset is on the
controller's branch and not yet merged or run in the converter.

## Copy of valid through five delay gates

The registering copy of valid ran through five dlygate4sd3_1 cells and a buf_2, which switched
twelve slow stages on each edge of valid, about 3 uW at tt, and gave the asynchronous transient
most of its extra time points. The copy is now sar_valid_copy (spice/sar_valid_copy.spice), a
one-shot that starts when valid falls while delayed is still high, raises a lag node through a
2 um long pfet and ends its pulse through a 3.5 um long one. The comparator's outputs have long
settled when valid falls, so the copy follows them by 2.06 ns at tt (loop_timing's copy margin in
a `signoff sim` model_agreement run of 2026-12-25) against the 1 ns that the controller's
constraints take. clk_ctl's driver is a buf_2 instead of a clkbuf_4. A buf_1 on the cm and up
lines would take 0.41 and 0.31 ns at slow_cold against the loop's 0.3 ns share, so the
control buffers stay buf_2.

## Converter power transient past its time-out

The clean-clone CI run of the merged low-power clocking stopped adc_power at its 60-minute
time-out, and the next CI run at 90 minutes, where the controller's branch had taken about 17
minutes alone. The cause was the order in which spice/sar_valid_copy.spice listed its devices.
Listed from the input forward, the same circuit left the transient under KLU taking small steps
from the hold edge on. The cell now lists its devices from the output back. With nothing else
changed, two `signoff sim signoff/mellow_sar.toml adc_power --corner tt` runs side by side on
2026-12-25 took 18.3 CPU minutes (output first, finished) and over 31 CPU minutes (input first,
stopped unfinished). The run that finished read 29.43 uW in all, 9.69 uW for the controller and
5.67 uW for the core's cells, with two eoc pulses and the gate-level codes 7 LSB from ideal. The
order changes no figure that a bench prints, only the solver's steps, so a cell that a long
transient includes is timed after every edit.

## Implied T3 from busy off by 6.5% at slow_cold

busy's width was read as the half period that arms the loop, ten decisions of 3 ns of gate,
comparator and valid time, and nine firings of the delay. In the clean-clone CI run of
2026-12-25 the loop took 3.3 ns a decision at tt but 5.4 ns at slow_cold, so the implied T3 was
6.5% long there, against the 5% of busy_t3_agreement. The gates and the comparator slow down
with the same devices' drive as the starved delay, so each decision's time is now taken as a
share of T3, 0.144, read at tt from that run's busy width and in-loop T3. Applied to the same
run's widths it gives T3 within +0.04%, -1.29% and -0.72% of delay_trim's in-loop T3 at tt,
slow_cold and fast_hot. At one die the share only holds near the trimmed code, since the loop's
own time does not change with the code, which is where the trim procedure reads busy.

## Clock gates merged with their enables by synthesis

The first version wrote each gate as an AND of clk with its decoded enable, with both nets
marked keep. abc kept the nets but mapped the gates from the decoder's inputs anyway: frame_clk
came out of an a21oi whose inputs were clk and two terms of the decode, and load_clk went
straight to clk instead of behind frame_clk. OpenSTA inferred no gating check on the a21oi.
Each gate of clk is now a kit cell instantiated in the RTL (sky130_fd_sc_hd__and2_1 when
SYNTHESIS is defined, an AND for simulation), which abc leaves in place.

## Inverted clock gates timed a period off by OpenSTA

armed and the mode flip-flops first took falling edges through nor2 gates of clk, blocked by
sample and by rst_sync_n, both rising-edge registers. OpenSTA reported their hold checks at 36.9
and 72.8 ns at the slow corner, because it paired the enable launched on one rising edge with
the rising edge a period earlier. A three-gate test at tt gave the same offset for an and2b and
for an inverter and an and2, and it passed a nor2 whose enable came from a falling-edge
register and so moved while the gate was open, where an and2 of the true clock with an enable
from a rising-edge register failed by 4.7 ns. The design now has no inverted gate of clk: armed
takes the falling edges of frame_clk, and the mode flip-flops take mode_clk, which a kit
clock-gate cell (dlclkp_1) passes only in reset. OpenSTA times that cell's
enable by its own setup and hold arcs, and timing.tcl counts them as the gate's checks.

## Tree of clk stopped at the gates

With CTS_ARGS naming clk as the root (-clk_nets clk), TritonCTS took the two gates on clk as
sinks ("Clock net clk for macros has 2 sinks") and built nothing behind them. Without a named
root it follows each clock through its gates, but valid's tree had cost the loop's pairs their
3 ns before. pre_cts.tcl now deletes the clock valid before the tree is built, so TritonCTS
finds clk alone and builds 16 clock nets, one behind each gate, and post_cts.tcl reads the
constraints again with valid.

## Synchronous pairs off VCM from time 0 in Verilator

The first synchronous pairs kept cm in a flip-flop set by pairs_reset_n. The logic bench found
every cm at 0 in the first conversion, because Verilator applies an asynchronous set held from
time 0 only on an edge, and the pair's gated clock has none in reset. The flip-flop now holds
moved, which resets to 0 as the loop's pairs do, and cm is its inverse.

## Lower-power frame lost the asynchronous codes

A later version counted the frame in Gray code, clocked the reset synchroniser from mode_clk and
gave each mode's pairs a copy of the decision of their own. The logic bench and the reset test
passed, and adc_power read 7.59 uW for the controller, but the asynchronous converter gave code
541 for 604 in its second conversion, where the loop ran nine registrations. Without the copies
of the decision the synchronous controller read 8.73 uW and the asynchronous second conversion
gave 511 for 604 (b9 decided 0), while the netlist above converted the same deck to 605. The
cause was not found in the time left, so the controller went back to the netlist above. In the
second failing run the count of valid stepped as it should and b9 was decided 0, so the next step is to compare the first
decision after run rises, on both netlists in the same deck.

## Core cells' power, attempt 2: clock gate ahead of the mux

After the first attempt the core's own cells drew 5.86 uW at tt in the synchronous mode
(adc_power) against the 4 uW row. Their shares were estimated at tt in scratch benches of
2026-12-25, each cell on a supply of its own with the core's wire estimates and the pins that
it drives, over the 14 clock cycles of a conversion:

| Cells | Share at tt | Wire and pin loads in it |
|---|---|---|
| Clock input buffer, buf_2 into clk_ctl, every cycle | 2.03 uW | 1.72 uW (30 fF of wire, about 8 fF of pins) |
| Clock gate mux2_1, every cycle | 0.27 uW | |
| Clock gate nor2_1 onto comp_clk, 10 cycles | 0.71 uW | most of it |
| 27 control buffers, 9 cm and 9 up cycles | 1.60 uW | 1.24 uW |
| Comparator output buffers, 2.5 changes of decision a conversion | 0.33 uW | about 0.2 uW |
| Sample drivers, comp_en buffer and inverter, from C V^2 f alone | about 0.25 uW | most of it |
| Valid gate, copy of valid and its buf_2 | none, they stay still in the synchronous mode | |

The estimates add up to 5.2 uW. The scratch bench loaded comp_clk with the comparator's clock
devices alone, without the extracted comparator's wiring, which is the likely home of the rest.
The wire and pin loads alone come to about 4 uW, so the 4 uW row leaves the cells themselves
close to nothing. A split inside one adc_power run, with a zero-volt source for each group in a
scratch copy of the core, was stopped after 72 minutes, while the plain bench took 17 minutes
under the same load.

The mux2_1 sat between clk_ctl and the NOR, so it switched on every cycle, and the NOR's series
pfets drove comp_clk. Each source is now gated first by a nor2_1 of its own (clk_ctl and delayed,
each with comp_en_b), and the mux selects between the gated clocks and drives comp_clk. Outside
the decisions clk_ctl moves one NOR input whose output is held low. Each NOR still sees comp_en
change only while its clock input is high, so the gated clock cannot glitch. loop_timing repeats
the new order. In scratch runs of loop_timing with the schematic comparator the gate's delay fell
from 0.80 to 0.45 ns at tt (1.45 to 0.77 ns at slow_cold, 0.59 to 0.36 ns at fast_hot), and the
copy's margin over comp_p and comp_n rose from 2.06 to 2.21 ns at tt, 3.36 to 3.62 ns at
slow_cold and 1.51 to 1.60 ns at fast_hot.

`signoff sim signoff/mellow_sar.toml adc_power --corner tt` (2026-12-25, extracted comparator,
samplers and array) read rest_uw 5.63 uW, power_uw 29.42 uW, two eoc pulses and a gate-level
code error of 7 LSB, in 16.6 minutes. Note that delayed now drives a nor2_1 input (1.65 um of
gate) where it drove a mux2_1 input (0.84 um), and delay_trim still loads sar_delay with the
mux2_1.

## Core cells' power, attempt 3: hand-written line buffers

Each of the 27 control buffers spent about 20 fJ a cycle inside its buf_2, most of it on the
gates of the 1.3 um nfet and 2 um high-threshold pfet of the output stage. sar_line_buffer
(spice/sar_line_buffer.spice, included by the core) is a minimum inverter into an output
inverter of a 0.5 um nfet and a 1 um regular-threshold pfet. In a scratch bench of one line with
two switch cells it brings a cm line to its cells in 0.24 ns at slow_cold (buf_2 0.23 ns) and an
up line in 0.23 ns (buf_2 0.21 ns), inside the loop's 0.3 ns share, for 84 and 78 fJ a cycle at
tt against 92 and 86 fJ.

The same adc_power command (2026-12-25) read rest_uw 5.52 uW, power_uw 29.29 uW, two eoc pulses
and a gate-level code error of 6 LSB, in 16.2 minutes. This version, with attempt 2, is kept.
`signoff sim signoff/mellow_sar.toml model_agreement` on it (2026-12-25, extracted comparator,
samplers and array) read:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| valid_margin_ns | 2.19 | 3.59 | 1.57 |
| code_error_lsb | 0.36 | 0.29 | 0.68 |
| code_difference_lsb | 1 | 1 | 1 |
| conversion_time_ns | 271.0 | 456.3 | 221.4 |
| t3_busy_error_pct (busy_t3_agreement) | +0.13 | +4.73 | -4.19 |
| time points in the run | 66,144 | 66,547 | 64,982 |
| minutes | 14.8 | 16.7 | 17.8 |

On main the valid margin read 2.06, 3.36 and 1.49 ns and the code error 0.53, 0.73 and 0.55 LSB.
The faster clock gate of attempt 2 shortens each decision of the loop, so the T3 implied by busy
moved from +6.5% to +4.7% at slow_cold and from -3.2% to -4.2% at fast_hot, both now inside 5%.

dac_settling drove group 8 through kit buf_2 cells of its own, so it did not see the new
buffer, and now drives it through sar_line_buffer. With buf_2 it read 11.58, 17.43 and 8.46 ns of settling and a worst time constant
of 1.46, 2.25 and 1.07 ns at tt, slow_cold and fast_hot. A scratch copy with sar_line_buffer in
their place read 11.54, 17.38 and 8.45 ns with the same time constants.

The core's cells stay 1.5 uW over their 4 uW row. Their wire and pin loads alone take about 4 uW,
so what is left lies in fewer line and clock edges a conversion or in smaller wire estimates
once the core is drawn, not in the cells.

## Count of valid that moved with no clock edge

The lower-power frame of the controller's branch (a Gray-coded cycle counter and a reset
synchroniser clocked only in reset) lost codes in the asynchronous mode on transistors. On the
current core, `signoff sim signoff/mellow_sar.toml adc_power --corner tt --at async_en=1 --at
trim=4` (2026-12-25, the flow's synthesised netlist as kit cells) converted 127 for 220 in
conversion 1 and 605 for 604 in conversion 2 with that netlist, and 213 and 603 with main's.

A copy of that deck that saved the loop's nets found count[0] rising from 0 to 1.53 V at
1524.3 ns, 23.5 ns after the count's last clock edge. count_clk stayed at 1.8 V, the reset stayed
high, and no other saved net moved in that time step. The count then skipped pair 6, which
stayed at VCM, so b7 read 0 and every later decision read 1 (0001111111). The two earlier
failures have the same form: 511 for 604 is pair 8 left at VCM, and nine registrations is a count
that reached b0 one step early.

The jump came in the first step that the simulator shortened after a run of 2 ns steps, the
deck's limit, as sar_delay began to fire. count[0] had rung by 0.1 mV from step to step before
it, and at the next point it overshot to 1.89 V and the delay's output to 1.804 V. OpenSTA gives
count[0] 0.58 ns of hold slack on the same netlist at tt. The same deck and netlist with
`method=gear` added to the options counted every registration, ten in conversion 1, and count[0]
moved only on count_clk's edges. The lost codes are therefore a jump of the trapezoidal solution
in a latch that holds against its input, not a race in the logic. The count's flip-flops hold
the next count at D with their clock high for 29 ns between registrations, but every register of
the loop holds against its input at some time, so no netlist is safe from it. Attempt 2's
netlist below converted right in the same deck, and attempt 3's lost a code in it. The fix
belongs to the converter's benches, which are outside the controller's files: a run at a shorter
step limit or with gear integration. The gear run took 25 minutes against 18 for the trapezoidal one.

## Controller power, attempt 2

The frame of the first attempt is kept: the cycle counter steps through 4-bit Gray codes, the
reset synchroniser takes clk only while the controller is in reset (through mode_clk), and each
mode's pairs take a copy of the decision gated by the mode. Three changes were added:

- Each synchronous pair keeps its decision in its two up flip-flops, which sync_held clears from
  the falling edge in cycle 13 to the falling edge in cycle 3. window masks the pair's outputs
  from the edge into cycle 13, so it still returns to VCM on that edge. held is the former armed
  taken in both modes, and armed and sync_held are held gated by the mode.
- ovr is eoc gated by late, which changes only on the edge into cycle 13, so its flip-flop goes.
- Each group of the loop takes valid through a kit and2 of its own, with valid at one pin, so the
  enables that the count moves on valid's falling edge reach gates that valid has already shut.

Synthesis now maps onto the kit cells that sweeps/power_async.toml lists, because the netlist of
the first attempt used cells that the sweep's bench does not load. flow/sar_control/config.mk
excludes every other cell in the yosys step only. The flow names each loop gate's output after
the gate, so post_cts.tcl sizes the loop from the gates instead of the step_clk nets.

| Run at tt, 2026-12-25, controller as kit cells | Controller | Total | Codes, ideal 220 and 604 |
|---|---|---|---|
| Synchronous, `signoff sim signoff/mellow_sar.toml adc_power --corner tt` | 7.59 uW | 28.08 uW | 213, 605 |
| Asynchronous, the same with `--at async_en=1 --at trim=4` | 11.07 uW | 34.77 uW | 213, 605 |
| main, asynchronous, the same deck | 13.70 uW | 37.25 uW | 213, 603 |

The same design with valid gated as logic read 7.33 uW synchronous, so the 0.26 uW between the
two is within the spread that synthesis gives one design. Both modes miss 7 uW. This design is the one
kept, and these runs of 2026-12-25 on it passed:

| Run | Figures |
|---|---|
| logic_bench | 954 codes, 416,003 checks, 0 failures in both modes |
| logic_reset | 578 checks, 0 unknown outputs |
| tests/faults/eoc_one_cycle_late.patch on logic_bench | 2870 failures |
| logic_flow, route | 0 violations |
| logic_flow, setup slack at the slow and fast Liberty | 0.106 and 0.706 ns (clk 2.149 and 4.084 ns) |
| logic_flow, hold slack at the slow and fast Liberty | 0.314 and 0.148 ns (valid 1.217 and 0.379 ns) |
| logic_flow, gating checks on 24 of 25 gates | setup 8.168 and 9.826 ns, hold 1.645 and 0.567 ns |

The 25th gate is count_clk's, whose only enable is the mode. The loop's setup slack at the slow
corner, from valid through a gate to the pairs' outputs, is the thinnest figure. An OpenSTA
estimate from the activity of tb/sar_control_activity_tb.sv (flow/sar_control/power_estimate.tcl,
which reads 1.3 to 1.5 times the transistor figure) puts 3.1 of its 11.2 uW in the four counter
flip-flops, which take every falling edge of clk, and 3.5 uW in combinational cells, most of them
the counter's decoders and the window and decision nets.

## Controller power, attempt 3

Each loop pair kept two flip-flops, as the synchronous pairs do, and took cm from both through
window. The moved flip-flop went from each of the nine pairs, with nine clock edges a conversion
and nine reset pins on armed. The estimate put the change at 0.8 of 16 uW in the asynchronous
mode.

| Run at tt, 2026-12-25, controller as kit cells | Controller | Total | Codes, ideal 220 and 604 |
|---|---|---|---|
| Synchronous, `signoff sim signoff/mellow_sar.toml adc_power --corner tt` | 7.54 uW | 27.91 uW | 213, 605 |
| Asynchronous, `signoff run sweeps/power_async.toml -j 1` (its trim search gave code 2) | 10.86 uW | 35.57 uW | 213, 608 |
| Asynchronous, adc_power with `--at async_en=1 --at trim=4` | 9.66 uW | 31.04 uW | 159, 605 |

`signoff sim signoff/mellow_sar.toml model_agreement --corner tt` on this RTL gave
code_error_lsb 0.5323 and code_difference_lsb 1 (trim code 2, no registration error, no ovr,
valid margin 2.06 ns), and logic_flow, logic_bench and logic_reset passed. The gate-level
conversion at trim code 4 read 159 for 220, a code lost as in the note on the count of valid
above, and the controller's lower figure in that run comes from the registrations that it
missed. The run that saved the nets to show whether the same jump caused it was not made in the
time left, so the attempt was not kept, and the controller went back to attempt 2.

Tried and dropped before it: gating each pair's D inputs with its own cycle (pair_enable in the
synchronous mode, step in the asynchronous one), so that a master latch switches only in its own
cycle. The decision then fed 36 gates, synthesis buffered it, and adc_power read 8.35 uW
synchronous. A frame counter whose upper three bits take the falling edges of its lowest bit
gave a higher estimate than the Gray counter, because the lowest bit then drives three clock pins
and the decoders at 14 MHz, so it was not run on transistors.

What remains in both modes is the frame at 14 MHz: four counter flip-flops and their decoders,
about 2 uW and 2.4 uW on transistors by the estimate's split. A frame with fewer 14 MHz sinks
than a 4-bit counter is the next lever. In the asynchronous mode the count of valid and its
gates add about 2 uW.

## Asynchronous power run without an operating point

`signoff run sweeps/power_async.toml --out build/signoff/power_async -j 1` on attempt 3
(2026-12-25) found trim code 2, and its converter run then found no operating point. Dynamic and
true gmin stepping and source stepping failed, and so did the transient's own operating point,
with the array's bottom plates and several line buffers' nodes volts outside the supply. The same
deck at trim 4 failed alike, while attempt 2's netlist at trim 2 converged by source stepping. As
with sar_valid_copy, the order in which ngspice meets the devices decided it. sar_line_buffer now
lists its devices from the input on, and with that order source stepping converges.

`signoff sim signoff/mellow_sar.toml adc_power --corner tt --at async_en=1 --at trim=2`, the deck
and parameters that adc_power_async runs after its trim search, read (2026-12-25):

| Figure | Attempt 2 | Attempt 3, devices from the input on |
|---|---|---|
| rest_uw | 7.72 uW | 7.58 uW |
| power_uw | 37.12 uW | 36.94 uW |
| controller_uw | 13.65 uW | 13.60 uW |
| delay_uw | 1.48 uW | 1.48 uW |
| eoc pulses, gate-level code error | 2, 6 LSB | 2, 6 LSB |
| minutes | 27.0 | 27.1 |

The core's cells stay 2.6 uW over their 5 uW row in the asynchronous mode. In the synchronous
mode the new order read the same figures as the old one (rest_uw 5.52 uW, power_uw 29.30 uW, two
eoc pulses, 6 LSB, in 16.4 minutes), and model_agreement at fast_hot read the same figures
within 0.01 (valid margin 1.57 ns, code error 0.68 LSB, code difference 1 LSB, 221.4 ns).
model_agreement at tt and slow_cold was not run again with the new order.

## CI over its budget after low-power clocking

The clean-clone CI run of the merged low-power clocking took 46.1 minutes and 274.9 CPU minutes
on 2026-12-25, against 45 and 240. It passed, with only the open rows open. `make power-async`
ran beside it for its last 22 minutes, one process at a time, so the wall time is slightly
high. A second clean-clone run, of the documents that followed and with the machine to itself,
took 38.4 minutes and 242.3 CPU minutes. In the first, model_agreement at fast_hot waited 13.3 minutes for a free
job, because make check runs twelve sign-off jobs on eight cores and the short block and layout
runs took the slots first. It then ended the spec group at 38.8 minutes, and the four planted
faults took 6.3 minutes more. The CPU minutes rise with the load: the converter transients take
about 1.7 times their time alone when eight or more run at once. Not mended yet. The levers are
to start the three asynchronous converter runs with the other long runs, and to run fewer
transients at once so that each takes its own time.

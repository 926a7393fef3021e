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

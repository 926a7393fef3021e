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
| data[9:0] | out | offset-binary code, 512 at zero input |
| eoc | out | end of conversion, high for one cycle; sample data on its rising edge |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

A conversion takes fourteen cycles of the 71.4 ns clock. The inputs are tracked for cycles 0
to 2, the sampling switches open on the edge that starts cycle 3, and the comparator decides b9
in the low half of cycle 3 and one bit in each cycle after it. data[9:0] changes on the edge
that starts cycle 13 and eoc rises one cycle later, so data is stable whenever eoc rises. The
first conversion after reset raises no eoc. LSB is 2.344 mV.

## Results

Every figure below comes from ngspice at transistor level. Rows marked extracted simulate the
drawn capacitor array from its Magic extraction, with the other blocks as hand-written
schematics that carry junction areas and estimated wire loads. Rows marked schematic contain
no array. The figures were produced by `signoff run signoff/mellow_sar.toml` and
`signoff run signoff/sar_cdac.toml` in the clean-clone CI run of 2026-12-24 on this machine.
Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, cap and res high) and fast_hot
(ff, 1.98 V, 85 C, cap and res low).

| Figure | Bench | Source | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| Worst code error after a best-fit line, eight DC inputs | adc_dc | extracted | 0.29 LSB | 0.56 LSB | 0.53 LSB | at most 2 LSB |
| Offset, untrimmed | adc_dc | extracted | -0.05 LSB | +0.01 LSB | +0.12 LSB | reported |
| Gain error, untrimmed | adc_dc | extracted | +1.9% | +1.5% | +2.3% | reported |
| Top-plate common-mode movement at the decisions | adc_dc | extracted | 1.20 mV | 0.88 mV | 1.71 mV | |
| Code difference on a repeated input | adc_dc | extracted | 0 | 0 | 0 | 0 |
| Total power from supply and references at 1 MS/s | adc_power | extracted | 40.0 uW | | | at most 200 uW |
| eoc pulses of the synthesised controller | adc_power | extracted | 2 | | | exactly 2 |
| Gate-level codes against the ideal transfer | adc_power | extracted | 215 and 605 (ideal 220 and 604) | | | within 12 LSB |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | extracted | 87.9 dB | 91.5 dB | 99.8 dB | at least 70 dB |
| Largest sampler \|Vgs\|, \|Vgd\|, \|Vds\| | sampler_sfdr | extracted | 2.00, 1.87, 1.87 V | 1.88, 1.71, 1.68 V | 2.07, 2.06, 2.06 V | at most 1.98 V (open) |
| Hold droop over 764 ns | sampler_sfdr | extracted | 0.0009 LSB | 0.0009 LSB | 0.0004 LSB | at most 0.1 LSB |
| Comparator decision time at 1 mV | comparator_delay | schematic | 0.91 ns | 1.29 ns | 0.69 ns | at most 5 ns |
| Comparator trip shift, stored 0 against stored 1 | comparator_memory | schematic | 0.003 mV | 0.003 mV | 0.003 mV | at most 0.25 mV |
| Comparator input-referred noise, estimate from .noise | comparator_noise | schematic | 176 uV | 158 uV | 196 uV | at most 250 uV |
| Comparator offset, largest of 20 mismatch seeds | comparator_offset | schematic | 8.1 mV | | | at most 26.5 mV |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | extracted | 11.6 ns | 17.4 ns | 8.5 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | extracted | 1.46 ns | 2.25 ns | 1.07 ns | at most 3.8 ns |
| Sampling capacitance at one top plate | cdac_capacitance | extracted | 3.15 pF | 3.87 pF | 2.54 pF | at most 4 pF |

The power at tt splits into 37.5 uW from the supply and 2.5 uW from the references and VCM.
The gain error is positive because the top-plate parasitic outside the array's units (the
array's own 27 fF, the sampler drains and the comparator gates) makes each DAC step smaller
than the sampled input. At tt, +1.9% corresponds to about 60 fF, of which the array holds 27 fF, and the usable range is
about 98% of 2.4 V. The comparator noise is an estimate from .noise of the latch linearised at
the end of its integration phase, integrated up to the bandwidth that its measured integration
window sets (benches/comparator_noise.sp gives the method). The comparator offset over the
20 seeds has a sigma of 3.1 mV, and its limit is the range that the ±94% test inputs keep
before 0 or 1023 under the plan's worst gain error, less 2 LSB. The sampler SFDR is read from
64 held samples, so its noise floor is the simulator's, not kT/C. The sampler's terminal
voltages exceed 1.98 V at tt and fast_hot after five recorded attempts, so those rows stand in
signoff/pending with the analysis in doc/design_notes.md. The rows of the real-number model
and the logic's own benches and flow are not built yet, and stand in signoff/pending.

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

### Mismatch and crossings

`make mismatch` converts the eight DC inputs on three fixed seeds of the kit's device mismatch
at tt on the extracted array (sweeps/mismatch.toml, outside CI). Its run of 2026-12-24 gave:

| Seed | Worst code error after a best-fit line | Offset | Gain error |
|---|---|---|---|
| 1 | 0.29 LSB | -0.05 LSB | +1.91% |
| 2 | 0.56 LSB | -1.81 LSB | +1.84% |
| 3 | 0.37 LSB | +0.68 LSB | +1.80% |

Seed 1 gave the same eight codes as the run without mismatch. The code error stays within the
2 LSB of dc_linearity on every seed. The spread of the offset (-1.81 to +0.68 LSB) is of the
size of the comparator's own offset, whose sigma over 20 seeds is 3.1 mV (1.3 LSB).

`make crossings` runs each block's shortest bench where the specification's ranges cross
(sweeps/crossings.toml, outside CI). doc/crossings.md holds its results. Every block works at
every crossing, and the sampler's terminal voltages miss 1.98 V at ff, 1.98 V, 85 C with cap
and res high (2.12 V).

### Run time

The whole of `.ci/run`, from a fresh clone with an empty HOME on this machine's 8 cores, took
570 s (9.5 minutes) of wall time on 2026-12-24. The converter's sign-off took 503 s for its rows
and 47 s for its planted fault, and the array's configuration (DRC, LVS, extraction,
capacitance and its planted fault) took about 8 s. In that run each adc_dc corner took 8.0 to
8.4 minutes and adc_power 7.8 minutes, with every core busy. The plan's CPU table allowed 8
minutes for the array's checks and 5 for its extraction in the converter's configuration, and
Magic extracts the 612 capacitors in about a second.

## Getting started

The project needs the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Yosys
with read_slang, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which judges every row of the
specification. Two commands set up a fresh clone and run the whole job:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` draws the capacitor array, builds the controller for co-simulation and for the
power bench, runs the unit tests, runs `signoff run signoff/sar_cdac.toml` (DRC, LVS and
extraction of the array and its capacitance) and `signoff run signoff/mellow_sar.toml` (every
converter row, on the extracted array), and prints `signoff/pending`, the list of rows that
are not met yet. Only a run whose last line reads SIGNOFF PASS is signed off. While any row of
signoff/pending stands, the verdict of the converter is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make build` | draws the array, Verilates the controller for d_cosim and synthesises it into kit cells |
| `make layout` | draws build/gds/sar_cdac.gds |
| `make layout-png` | draws the array and renders doc/sar_cdac_layout.png |
| `make sim` | converts eight DC inputs on transistors at the typical corner and prints the codes |
| `make test` | unit tests of the measurement code |
| `make dac-settling` | settling of the 256-unit pair at slow_cold, both sides and both directions |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make mismatch` | adc_dc on three fixed mismatch seeds at tt, outside CI |
| `make check` | build, tests and the whole sign-off |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated capacitor array netlist |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches and the two controller views of the converter |
| mellow_sar/ | measurement code that the benches call (FFT, best-fit line) |
| signoff/ | sign-off configurations, locked limits and the list of open items |
| sweeps/ | configurations of the crossings and mismatch runs, which CI does not run |
| scripts/ | the array's drawing script and the generators of its netlist and of the controller's cell netlist |
| tests/ | unit tests and planted faults |
| doc/ | design review table, design notes, crossings results and the layout picture |

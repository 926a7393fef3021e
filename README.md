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

Every figure below comes from transistor-level simulation of the hand-written schematics in
ngspice, with estimated wire loads and no extracted layout yet. They were produced by
`signoff run signoff/mellow_sar.toml` on 2026-12-23 on this machine, except where a row names
another run. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, cap and res high) and
fast_hot (ff, 1.98 V, 85 C, cap and res low).

| Figure | Bench | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| Worst code error after a best-fit line, eight DC inputs | adc_dc | 0.59 LSB | 0.54 LSB | 0.41 LSB | at most 2 LSB |
| Offset, untrimmed | adc_dc | -0.21 LSB | -0.02 LSB | -0.13 LSB | reported |
| Gain error, untrimmed | adc_dc | +2.6% | +2.2% | +3.2% | reported |
| Top-plate common-mode movement at the decisions | adc_dc | 0.27 mV | 0.19 mV | 0.24 mV | |
| Code difference on a repeated input | adc_dc | 0 | 0 | 0 | 0 |
| Total power from supply and references at 1 MS/s | adc_power | 30.9 uW | | | at most 200 uW |
| Sampled-signal SFDR, 484 kHz at -1 dBFS | sampler_sfdr | 97.6 dB | 101.4 dB | 82.8 dB | at least 70 dB |
| Largest sampler |Vgs|, |Vgd|, |Vds| | sampler_sfdr | 1.98, 1.92, 1.92 V | 1.82, 1.75, 1.93 V | 2.12, 2.09, 2.10 V | 1.98 V (open) |
| Comparator decision time at 1 mV | comparator_delay | 0.37 ns | 0.70 ns | 0.27 ns | at most 5 ns |
| Comparator trip shift, stored 0 against stored 1 | comparator_memory | 0.003 mV | 0.003 mV | 0.003 mV | at most 0.25 mV |
| Settling of the 256-unit pair to 0.1 LSB | dac_settling | 9.0 ns | 14.1 ns | 6.3 ns | at most 30 ns |
| Time constant of the 256-unit pair | dac_settling | 1.12 ns | 1.79 ns | 0.77 ns | at most 3.8 ns |

The gain error is positive because the top-plate parasitic (about 80 fF a side) makes each DAC
step smaller than the sampled input, so the range is about 2.7% narrower than 2.4 V. The
comparator trip shift equals the 3 uV step of its search. The sampler's terminal voltages at
fast_hot exceed 1.98 V in spikes of 50 to 140 ps at the switching edges, so that rule of the plan
is still open (see signoff/pending). The sampler SFDR is read from 64 held samples, so its
noise floor is the simulator's, not kT/C. The rows of the real-number model, the logic's own
benches and flow, and the layout are not built yet, and stand in signoff/pending.

The whole of `.ci/run`, from a fresh clone with an empty HOME on this machine's 8 cores, took
946 s (15.8 minutes) of wall time on 2026-12-23, of which the sign-off took 895 s. The longest
single runs, timed in `signoff sim` runs on the same day, were adc_power (about 13 minutes of
CPU) and adc_dc (about 8 minutes a corner).

## Getting started

The project needs the tools of this machine's image: ngspice 45 with d_cosim, Verilator, Yosys
with read_slang, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool,
which judges every row of the specification. Two commands set up a fresh clone and run the
whole job:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` builds the controller for co-simulation and for the power bench, runs the unit
tests, runs `signoff run signoff/mellow_sar.toml` and prints `signoff/pending`, the list of rows
that are not met yet. Only a run whose last line reads SIGNOFF PASS is signed off. While all of
signoff/pending stands, the verdict is SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make build` | Verilates the controller for d_cosim and synthesises it into kit cells |
| `make sim` | converts eight DC inputs on transistors at the typical corner and prints the codes |
| `make test` | unit tests of the measurement code |
| `make dac-settling` | settling of the 256-unit pair at slow_cold, both sides and both directions |
| `make check` | all of the above and the whole sign-off |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated capacitor array |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches and the two controller views of the converter |
| mellow_sar/ | measurement code that the benches call (FFT, best-fit line) |
| signoff/ | sign-off configuration, locked limits and the list of open items |
| scripts/ | generators of the array netlist and of the controller's cell netlist |
| tests/ | unit tests and planted faults |
| doc/ | design review table and design notes |

Design review
=============

The plan of the converter was reviewed before design work started. Each finding below was
worked as a concrete failing case, the plan was changed as stated, and the last column names
the test or run that now covers it. Finding S1 came from a second reading of the plan, after
the first cut of the converter was built. Findings T1 to T6 came from a review of the landed
converter and of the plan for the drawn array and the model, with waveforms of a conversion at
slow_cold. Findings U1 to U11 came from a review of the plan for the asynchronous mode and for
the drawn comparator and samplers. Findings V1 to V9 came from a review of the plan for
low-power clocking, the CI budget and detect-and-skip, after a clean-clone run of the
asynchronous mode. V3, V4 and V8 were answered first, and V1, V2, V5, V6, V7 and V9 with the
low-power clocking of both modes and the trim by busy.
Results quoted here name the run that produced them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the n-side switch cells wired with VREFT and VREFB swapped, the nfet had to pull a
       bottom plate up to 1.5 V and the pfet down to 0.3 V. Both stop far short, so inputs
       above about +63% of full scale read 1023 and the top-plate common mode moves by 0.1 to
       0.2 V.
     - serious
     - Every sar_dac_switch is wired alike (pfet on VREFT, nfet on VREFB). The controller
       drives each side with its own polarity from flip-flops (up_p = not b, up_n = b).
     - ``make dac-settling`` (dac_settling at slow_cold, both sides and both directions) and
       the project rows dac_settling_time and dac_time_constant at every corner. In the
       ``signoff run`` of 2026-12-23 the pair settled to 0.1 LSB in 14.1 ns at slow_cold with
       a time constant of 1.79 ns, and every error 30 ns after the edge was below 0.0002 LSB.
       adc_dc at every corner, where the top plates' common mode moved at most 0.27 mV
       (``top_cm_shift_mv``).
   * - R2
     - CI time was summed once a bench instead of once a run, so the three corners, the
       mismatch seeds, extraction and planted faults were missing (180 to 240 CPU minutes).
     - serious
     - The CPU table counts runs, adc_model is held to 2.5 minutes a run, no fault is aimed at
       a row with samples, and the layout fault is caught by LVS.
     - CI wall time, recorded in the README with the run that gave it.
   * - R3
     - A limit of 1.98 V between any two terminals fails on the bootstrapped switch itself,
       whose gate sits at vin + vdd above a body at vss while the oxide sees only Vgs.
     - minor
     - The rule is |Vgs|, |Vgd| and |Vds| at most 1.98 V in every phase at fast_hot, with each
       junction held to its own reverse-bias limit.
     - sampler_sfdr prints ``vgs_max_v``, ``vgd_max_v`` and ``vds_max_v`` over all 115
       terminal pairs of both samplers, held by the project rows sampler_vgs, sampler_vgd and
       sampler_vds (at most 1.98 V at every corner), and ``make crossings`` runs the same bench
       at the crossings of the ranges. Still open after five recorded attempts (design notes,
       "Sampler stress above 1.98 V"): 2.066, 2.063 and 2.064 V at fast_hot and 2.004 V |Vgs|
       at tt, in the ``signoff sim`` runs of 2026-12-24. The rows stand in signoff/pending.
   * - R4
     - Metal4 straps over the gaps between capacitor groups add about 58 fF a side, so the
       top-plate parasitic reached about 85 fF at cap low and left ±95% inputs 8 LSB from
       clipping.
     - minor
     - The budget is 80 fF a side with the top plate routed as one metal4 plate per row, and
       the DC bench keeps its outermost inputs at about ±94%.
     - The drawn array, extracted by ``signoff run signoff/sar_cdac.toml``, carries 26.7 fF of
       fixed top-plate parasitic (13.1 fF to the substrate, 13.6 fF to the dummies' net) and
       0.32 fF a unit to its own bottom plate, which scales every group alike. The plate is a
       0.33 um metal4 strap per row, because a full-width plate raised the wiring from 191 to
       298 fF in that extraction. adc_dc on the extracted array keeps its eight codes clear
       of 0 and 1023 at every corner.
   * - R5
     - data[9:0] and eoc changed on the same edge, so a register strobing data on the rising
       edge of eoc could take old data or a mix of bits.
     - minor
     - eoc rises one cycle after data changes, and b0 is loaded straight from the comparator
       at the edge that starts cycle 13.
     - adc_dc reads data on the rising edge of eoc at every corner. logic_bench checks at
       every rising edge that data changes only on the edge one cycle before eoc rises and
       holds through the next 13 edges, and the planted fault eoc_one_cycle_late must fail it.
   * - R6
     - With the controller as kit cells (about 1,500 MOS), adc_power takes 7 to 12 minutes,
       not 6.
     - minor
     - adc_power is budgeted at 12 minutes and averages two whole conversions after the first.
     - The run time of adc_power in CI. It took 13 minutes of CPU at tt with a 2 ns step
       limit (17 minutes with 0.5 ns, which gave the same power within 2.4%).
   * - R7
     - The linearity budget added to 0.75 LSB, not 0.5, because a worst-code error adds peaks.
     - minor
     - DAC settling is held to 0.1 LSB (time constant at most 3.8 ns at slow_cold) and the
       target is 0.6 LSB against the 2 LSB limit.
     - ``make dac-settling`` and dc_linearity at every corner.
   * - S1
     - The NAND SR latch loaded the StrongARM outputs directly, and its input capacitance
       depends on the bit it holds. A difference of 0.4 fF on 12 fF moves the trip point by
       about 2.5 mV between a stored 0 and a stored 1, which removes codes while every
       transistor row still passes.
     - serious
     - Matched buffers sit between the StrongARM outputs and the SR latch, so both output
       nodes see the same load whatever the latch holds.
     - comparator_memory finds the trip point after a stored 0 and after a stored 1 and
       prints ``memory_mv``, held by the project row comparator_memory (at most 0.25 mV). It
       read 10.5 mV with the latch on the StrongARM outputs and 0.003 mV (the search step) with
       the buffers, at every corner. The planted fault latch_on_strongarm restores the old
       wiring and must fail that row.
   * - T3
     - Measured in a clean-clone CI run, adc_dc took 13.5 to 15 minutes a corner and
       adc_power 15.6 minutes under full load. With mismatch runs of adc_dc, comparator offset
       seeds, extraction, the model and its agreement runs, CI would reach about 220 CPU
       minutes, 38 minutes on 8 cores.
     - serious
     - The transistor benches use ``.options klu`` and the .noise deck keeps the default
       solver. adc_dc on mismatch seeds is the make target ``make mismatch``, outside CI. The
       comparator offset keeps its 20 mismatch seeds in CI.
     - CI wall time, recorded in the README with the run that gave it. In ``signoff sim``
       runs at tt on 2026-12-23, adc_dc took 5.2 minutes with KLU (8 before, same codes and
       figures to four digits) and adc_power 4.9 minutes (13 before).
   * - T4
     - adc_power ran the synthesised controller, but nothing checked that it converted, so a
       controller that stopped would draw less power and still pass. The run yields exactly
       two eoc pulses, for its second and third inputs.
     - minor
     - adc_power counts the eoc pulses and reads the two codes on the rising edges of eoc.
     - The project rows gate_level_eoc (exactly two pulses) and gate_level_codes (both codes
       within 12 LSB of the ideal transfer, which covers the gain error that the 80 fF
       parasitic budget allows and 2 LSB of offset) at tt.
   * - T5
     - The drawn array's configuration had no locked limits file.
     - minor
     - signoff/sar_cdac.toml includes the locked sar_cdac limits with the row
       sampling_capacitance.
     - ``signoff run signoff/sar_cdac.toml``: zero DRC errors in KLayout and Magic, an LVS
       match, and 3.15, 3.87 and 2.54 pF at tt, slow_cold and fast_hot against 4 pF. The
       planted fault lsb_track_on_bot1 shorts bot0 to bot1 in the drawing script and is caught
       by lvs.
   * - T1
     - With the array extracted, a capacitor group one unit short breaks only LVS, or reaches
       the transistors and the model alike, and one unit missing from group 8 costs only about
       1.4 dB of SNDR. An input pair of unequal size shifts only the offset, which SNDR ignores.
       Neither suggested model fault could fail its row.
     - serious
     - The model fault is a slip in a block that the model reads from a block run: the
       sampler's boot capacitor drawn 16 x 1.6 um, a tenth of its value, aimed at model_sndr.
       Its loss was worked out first from the sampler bench, which read 46.2 dB of SFDR with
       it at tt (87.9 dB without), so the model's SNDR was expected near 46 dB against 57 dB.
     - The planted fault boot_cap_tenth in signoff/mellow_sar.toml, caught by model_sndr in
       the clean-clone CI run of 2026-12-24: 51.5 dB at tt and 22.2 dB at slow_cold, where the
       weak boost leaves a sampler gain of 0.42. At fast_hot the 1.98 V supply still boosts the
       gate enough, and the model read 60.7 dB. At tt the faulty sampler's 16 held samples read
       45.9 dB of SNDR on their own, and the model's cubic fit left 3.4 mV rms of them
       unexplained. The model carries only the cubic, so it reads 5 dB above the estimate.
   * - T2
     - adc_dc's gain error is set by the whole top-plate node, and the model had no source for
       the part outside the array (sampler drains, comparator gates, core wiring). Fed only the
       array, it would be 0.7 to 0.9% low in gain, 3.5 to 4.5 LSB at the ±94% inputs.
     - serious
     - adc_model, adc_dc and model_agreement run benches/model/top_plate_capacitance.sp at each
       corner: the core with the extracted arrays, the samplers open and the comparator clocked
       as in a conversion, where pair 8 steps both plates apart. The differential step and the
       group's capacitance from the extracted array give the whole node, and the array's own
       total is subtracted. Each bench prints the gain error that the result implies.
     - adc_dc and model_agreement at every corner. The node outside the array read 29.3, 29.8 and 28.8 fF
       at tt, slow_cold and fast_hot. Steps of pairs 4, 6 and 8 in replicas at tt gave the
       whole node within 0.7 fF of each other, and a step across the whole range gave the same
       value, so the parasitic is close to linear. The implied gain error (+1.69%, +1.39%,
       +2.04%) is within 0.23% of adc_dc's, and the codes agree within 1 LSB at every corner.
   * - T6
     - The comparator's kickback moves the floating top plates during each evaluation.
     - none
     - No model term. The plates return to the precharged value before each decision, and the
       comparator's decision time stays a model parameter.
     - model_agreement and comparator_delay at every corner. The runs of 2026-12-24 found a
       second-order effect that the review did not: with the pairs on the references the
       comparator's trip point moves by about 1.1 mV between the two ends of the range, the
       sign following the input, because the kickback reaches the plates through bottom
       plates driven by a pfet on one side and an nfet on the other. It accounts for the 1 LSB
       that the model differs at the ±94% inputs (design notes, "Model against transistors at
       the ends of the range"), which stays within model_agreement's 1 LSB.
   * - U1
     - Of the 41.2 uW measured at tt only the controller's clocking changes in the
       asynchronous mode, so with a 6 uW controller about 30 uW stayed before sar_delay, and the
       plan's 25 uW could not be met.
     - serious
     - The budget is 32 uW at tt, with the controller at most 8 uW and sar_delay at most 2 uW.
       The comparator and the clock and control buffers are the next levers.
     - ``make power-async`` (adc_power_async at tt, the flow's controller netlist, supply split
       by block). Its run of 2026-12-24 read 42.9 uW, over the budget: controller 15.9 uW,
       comparator 9.0 uW, clock, gate, control buffers and the copy of valid 8.9 uW, switch
       cells 3.6 uW, references 2.6 uW, sar_delay 1.9 uW, samplers 1.0 uW. The README records
       it as missed. The stretch row power_async_budget prints it and gates nothing.
   * - U2
     - A die is trimmed once, but the benches searched a code at each corner. A starved delay
       spreads 2 to 3 times over supply and temperature against a 1.3 times window, and its
       slowest point, ss at 1.62 V and 85 C, was in neither the corners nor the crossings.
     - serious
     - The trim is set at test (1.8 V, 27 C) on each corner's process and kept at the corner's
       own supply and temperature. The rows are T3 at least the DAC's settling plus 2 ns, and
       ten decisions within 600 ns.
     - delay_trim and the asynchronous converter bench at every corner (adc_async until the
       CI cut, model_agreement since), and both at ss, 1.62 V, 85 C in ``make crossings``. In the ``signoff sim`` runs of 2026-12-24 the trimmed T3 exceeded the
       256-unit pair's settling by 12.9, 18.1 and 12.7 ns at tt, slow_cold and fast_hot and by
       16.5 ns at the crossing, and ten decisions took 344, 480, 292 and 457 ns.
   * - U3
     - Benches read nets inside the comparator and the sampler, and an unlabelled extracted net
       takes a name of Magic's choosing while LVS still matches. A missing vector in ngspice
       prints an error, keeps the old value and exits 0.
     - serious
     - Each drawing script labels every net that a bench reads, and each bench fails when a
       vector that it reads is missing.
     - scripts/draw_comparator.py labels all 8 ports and 12 inner nets and
       scripts/draw_sampler.py all 6 ports and 12 inner nets, and tests/test_comparator_labels.py
       and tests/test_sampler_labels.py fail when a net that a bench reads inside either block
       is not among the script's labels. lvs in ``signoff run signoff/sar_comparator.toml`` and
       ``signoff/sar_sampler.toml`` matches the labelled nets. A scratch copy of comparator_delay
       that read a missing vector was reported as not measured (``signoff sim`` at tt,
       2026-12-24). comparator_noise also gives no figure unless the sources and inductors that
       hold its linearised copy carry current, because an element on a missing dotted node
       makes a new node without an error (design notes, "Holding elements on a missing
       comparator node").
   * - U4
     - A small residue cannot hold the loop until cycle 13, so only a lost or extra valid edge
       or a slow loop reaches it, and nothing stopped run there, so a late loop could move a
       pair while the next input was tracked.
     - serious
     - At the edge that starts cycle 13 run falls and the asynchronous domain's bit and
       DAC-state flip-flops reset until run rises again. The output ovr flags the conversion.
     - logic_bench in both modes: a suppressed valid edge and a doubled one at the tenth
       decision each give ovr and a clean next conversion, and a doubled edge earlier gives the
       code of the repeated decision. Its run of 2026-12-24 read 0 failures over 954 codes, 4
       of them with ovr. The asynchronous converter bench's ovr_count and registration_errors at
       every corner (model_agreement since the CI cut).
   * - U5
     - 111 CPU minutes took 23.5 minutes of wall time, so the plan's 156 CPU minutes were about
       30 minutes, not 27, before the drawn blocks.
     - minor
     - adc_power_async is a make target outside CI, and CI aims at 33 minutes on 8 cores.
     - The clean-clone CI wall time in the README. The run of 2026-12-24 took 56.1 minutes
       and 302 CPU minutes, over the 33-minute aim, mostly for the trip-point searches that
       U10 added and the asynchronous runs (README, "Run time").
   * - U6
     - The hold edge to the edge that starts cycle 13 is 714 ns, not 750, and valid falls
       about 1.3 ns after it rises.
     - minor
     - Corrected in the plan. T3 counts from valid falling.
     - The asynchronous converter bench's conversion time at every corner (figures under U2).
   * - U7
     - The plan's detect-and-skip section cited a review finding that did not exist yet.
     - minor
     - The plan cites U8.
     - A correction of the plan's text. No part of the project depends on it.
   * - U8
     - A charge model of the half-split detect-and-skip gave the same reference charge on
       average as the joined CMCR array.
     - none
     - The sub-DAC mode waits for a charge model of the project's own.
     - Nothing yet. The mode is not planned.
   * - U9
     - sampler_sfdr loads each top plate with two 2 um nfets, about 8 fF, while the
       comparator's input pair presents 17.5 fF in precharge.
     - minor
     - The bench loads each plate with the comparator's own input devices in their precharge
       bias.
     - sampler_sfdr at every corner, in signoff/mellow_sar.toml and in
       signoff/sar_sampler.toml, now puts the comparator subcircuit on top_p and top_n with its
       clock held low, extracted where its layout is listed. Against the old nfet loads the
       schematic sampler moved by -0.07, +0.11 and +0.57 dB at tt, slow_cold and fast_hot
       (scratch copies of the ``signoff sim`` decks, 2026-12-24).
   * - U10
     - model_agreement read 1 LSB against 1 LSB at every corner, the model one code nearer
       mid-scale at the ±94% inputs, with no term for the trip point's move with the DAC state
       and an unexplained common -9.3 mV.
     - serious
     - benches/model/trip_point.sp finds the comparator's trip point on its DAC load at each
       corner with every pair towards either end and at VCM. The model carries half the
       difference of the two ends as comparator_trip_shift, weighted by the pairs' state, from
       that run and never fitted to transistor codes.
     - model_agreement at every corner, with its margin in the README. The block runs of
       2026-12-24 read ±1.82, ±1.23 and ±2.12 mV at the ends and within 7 uV of zero at VCM at
       tt, slow_cold and fast_hot. With the shift, model_agreement read 0 LSB at tt and 1 LSB at
       slow_cold and fast_hot, at a mid-range input. The -9.3 mV was not reproduced, and a
       coarse time step gave at most 0.73 mV of common shift (design notes, "Time step of the
       trip-point search").
   * - U11
     - A replica decided a bit 0.6 LSB from its trip point differently with a 0.2 ns step at
       reltol 1e-4 than at 0.05 ns or reltol 1e-5.
     - minor
     - adc_dc at tt is run once at reltol 1e-5 and compared with the sign-off's 1e-4.
     - That run of 2026-12-24 gave the same eight codes, the same repeat difference of 0 and
       the same 0.285 LSB code error as at 1e-4, so no bench was tightened (design notes,
       "Replica decision changed with the time step").
   * - V1
     - One dfrtp_1 at tt draws about 23 fJ a clock cycle with its clock pin, and the
       synchronous controller's 19.7 uW is 27.6 fJ over each of about 713 clock events a
       conversion, so the first 3 uW target lay below the controller's own clocking.
     - serious
     - The controller's target is 7 uW, counted from 23 fJ a flip-flop clock cycle with every
       clock gate's enable.
     - adc_power's split by block (CI) with the project row power_controller_sync (at most 7 uW at
       tt), and logic_flow's gating checks. The controller clocks each group of flip-flops only
       on its own edges through kit clock gates whose enables move while clk is low, counts its
       frame in Gray code and clocks its reset synchroniser only in reset (design notes,
       "Controller clocked on every edge" and "Controller power, attempt 2"). The clean-clone
       CI run of 2026-12-25 read 7.62 uW synchronous, and ``make power-async`` of the same day
       11.01 uW asynchronous. After three recorded attempts the row stands in
       signoff/pending: by an OpenSTA estimate the 14 MHz counter and its decode take about 4 uW.
   * - V2
     - The wire and pin loads of the core (clk_ctl, comp_clk, the cm and up lines) cost 3.6 uW
       at C V^2 f before any cell's own energy, and the copy of valid charges at least 37 fF ten
       times a conversion in the asynchronous mode.
     - serious
     - The target of the clock input buffer, clock gate, control buffers and copy of valid is
       4 uW synchronous and 5 uW asynchronous, and the total is 25 and 26 uW.
     - adc_power's split by block (CI) with the project rows power_clock_buffers_sync (4 uW) and
       power_budget_sync (25 uW) at tt, and sweeps/power_async.toml's rows for the asynchronous
       mode (5 and 26 uW, ``make power-async``). The copy of valid is a one-shot, clk_ctl's
       driver a buf_2, each comparator clock source is gated ahead of the mux, and the cm and up
       lines have hand-written buffers (design notes, "Core cells' power, attempt 2" and
       "attempt 3"). The clean-clone CI run of 2026-12-25 read 5.80 uW for the group and
       27.93 uW in all, and ``make power-async`` 7.81 and 34.6 uW. The rows stand
       in signoff/pending after three attempts: the wire and pin loads alone take about 4 uW.
   * - V3
     - The per-run times of the clean-clone run (adc_async 25 to 27 minutes a corner,
       model_agreement 22 to 24 with its own converter run, adc_model 7.7 with three
       trip-point searches at a 50 ps step, adc_power 21) left the budget out of reach with the
       cuts first listed.
     - serious
     - The model's comparison with the transistors runs in the benches that convert the DC
       inputs: adc_dc in the synchronous mode, and model_agreement, which is now the
       asynchronous converter bench, because the locked agreement row names that bench. The
       trip-point search reads the latch and confirms its bracket in fewer trials, the
       asynchronous model runs where its trim search and loop timing already run, and
       boot_cap_tenth stays on adc_model, the cheapest model row.
     - The clean-clone CI run in the README, with its wall time, CPU minutes and five longest
       runs. That run of 2026-12-24 took 37.9 minutes and 232.8 CPU minutes on 8 cores with the
       same codes and rows as before, so the CPU budget of 200 minutes is still missed. The
       asynchronous converter transient takes about 23 CPU minutes a corner against 11 for the
       synchronous one, because its loop needs 1.7 times the time points, and three recorded
       attempts did not close that without a change to the circuit (design notes,
       "Asynchronous converter transient slower than the synchronous one").
   * - V4
     - Every split form rests A's half of groups 8 to 1, so a side needs eight more switch
       cells, cm lines and two join switches (2 to 4 uW), against a saving of about 1% of the
       2.5 uW of references and VCM.
     - serious
     - A form is judged by the whole converter's power at tt with what it adds, and is built
       only where the converter draws at least 1 uW less with a peak DNL of at most 0.5 LSB
       with margin.
     - ``make das-model`` (sweeps/das_model.toml) and tests/test_das_model.py. In its run of
       2026-12-24 four forms drew 4.7 to 8.6 uW more at tt, and the sixteen added switch
       cells alone draw 3.0 uW. The mode stands in signoff/pending with those figures.
   * - V5
     - With one clock edge a pair, cm stays 0 after the first conversion, so in the second
       conversion of adc_dc pair 8 would sit at its end and the code would be off by 256 LSB or
       more. An enable decoded from the cycle counter also moves while clk is high.
     - serious
     - Each pair's flip-flops take their decision edge and the edge into cycle 13, and every
       gate's enable comes from a falling-edge register or a kit clock-gate cell.
     - logic_bench in both modes with its code checks over consecutive conversions, and adc_dc.
       Each synchronous pair takes its own decision edge, keeps its decision in its two up
       flip-flops and is masked by window from the edge into cycle 13, which returns it to VCM
       there (design notes, "Controller power, attempt 2"). In the clean-clone CI run of
       2026-12-25 logic_bench checked 954 codes in both modes with 416,003 checks and no
       failure, logic_flow printed the gating checks of 24 of the 25 gates (the 25th, the count's
       gate, has the mode as its only enable) with worst setup slack 8.17 and 9.83 ns and worst
       hold slack 1.65 and 0.57 ns at the slow and fast Liberty, and adc_dc converted with a
       code error of 0.36, 0.29 and 0.68 LSB.
   * - V6
     - comparator_noise reads 196 uV at fast_hot, and cutting the integration capacitance to
       reach 5 uW gives about 250 to 265 uV there.
     - minor
     - The comparator's target is 6.5 uW, sized at fast_hot.
     - comparator_noise at every corner, and adc_power's comparator share. Sized at fast_hot in the
       drawn comparator (203, 180 and 221 uV at tt, slow_cold and fast_hot against 250 uV), it
       draws 6.20 uW at tt (adc_power, clean-clone CI run of 2026-12-25), inside its 6.5 uW
       target.
   * - V7
     - The plan said that the copy of valid keeps a 1 ns lead over comp_p and comp_n, where
       it must follow them by at least 1 ns.
     - minor
     - Worded as a lag.
     - async_valid_margin at every corner (model_agreement.valid_margin_ns). The copy is now
       sar_valid_copy, a one-shot started as valid falls, and follows comp_p and comp_n by
       2.19, 3.59 and 1.57 ns at tt, slow_cold and fast_hot in the clean-clone CI run of
       2026-12-25.
   * - V8
     - The comparator loads a plate with about 17.5 fF in precharge and 24 fF while
       evaluating, not 40 fF, so the plan's table overstated its load.
     - minor
     - The table's last row is the 29 fF that adc_model measures outside the array.
     - benches/model/comparator_input_capacitance.sp in ``make das-model``, run of 2026-12-24:
       18.5, 18.2 and 19.0 fF in precharge and 34.8, 34.1 and 35.8 fF in the settled evaluation
       at tt, slow_cold and fast_hot, and 29.3, 29.8 and 28.8 fF outside the array. The paper's
       form still gives 3.9 to 5.6 LSB of DNL, so the conclusion stands.
   * - V9
     - In the loop, sar_delay's later firings are about a third longer than its first (26.0
       then about 34.9 ns between registrations at tt), so the trim table's single firing
       does not describe T3 as the loop fires it.
     - serious
     - delay_trim characterises the first firing and the later ones, and the cause is found.
     - delay_trim's first and in-loop T3 at test and at each corner, the row busy_t3_agreement
       (model_agreement) and the design note "First firing of sar_delay shorter than the
       loop's". The cause was the node between the two starved pfets, which rests at vdd but
       runs near 1.6 V in the loop; it is now set to vdd while valid is high, and the in-loop T3
       lies within 0.33% of the first firing at every corner in delay_trim's runs of
       2026-12-25. busy's width, with each decision's own time taken as 0.144 T3 (read at tt
       from a clean-clone CI run of 2026-12-25 before the clock gate was changed), implies T3
       within -1.14%, -2.78% and -1.60% of delay_trim's in-loop T3 at tt, slow_cold and
       fast_hot in the clean-clone CI run of the final design of the same day, inside the 5% of
       busy_t3_agreement. ``make crossings`` (run of 2026-12-25) gives +0.03% at ss, 1.62 V,
       85 C.

"""das_bench: detect-and-skip forms on the corner's own block figures"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import das_model, logs
from .das_model import SIDES, VCM
from .model_bench import (GROUPS, SIMULATIONS_AT_ONCE, BenchError, Runner, array_capacitance,
                          outside_capacitance, printed)

INPUTS = 102400
PLATE_LEVELS_MV = (300, 600, 900, 1200, 1500)

# Plate swing of the outside capacitance run (pair 8 from level -0.25), over which its
# comparator share is averaged
OUTSIDE_SWING = (0.75, 1.05)

# Dummies on A, sized once at tt from this bench's run (outside 29.34 fF, comparator share
# 18.51 fF, units of 6.101 fF) and then drawn: all of B's load as MIM of the array's own units,
# or a replica of the comparator's input device with MIM for the rest.
DUMMY_UNITS = 4.81
REPLICA_REST_UNITS = 1.775

# Redundant form: B converts alone down to pair 3, and the joined plates add a redundant
# decision of 8 units, the most that pairs 2 to 0 can still resolve.
REDUNDANT_LAST_ALONE = 3
REDUNDANT_WEIGHT = 8

# Measured power at tt, synchronous mode (adc_power)
REFERENCE_UW = 2.5
SWITCH_CELL_UW = 3.4 / 18
COMPARATOR_UW = 9.5
CONTROLLER_UW = 19.7

# Switched-capacitance costs at tt: one full cycle of a node costs C vdd^2
SUPPLY = 1.8
CYCLE_FJ_PER_FF = SUPPLY**2
CLOCKS_PER_CONVERSION = 14

# Gate load of a 0.15 um device, oxide and both overlaps, an estimate
GATE_FF_PER_UM = 1.7

# buf_2 internal energy an edge at tt and light load, from the kit's Liberty
BUFFER_FJ_PER_EDGE = 13.0

# dfrtp_1 at tt with its clock pin, a clock cycle (review V1)
FLIP_FLOP_FJ_PER_CLOCK = 23.0

# Pins and wires of the switch cell's control lines, as in sar_dac_switch and sar_adc_core
CM_PIN_UM = 0.42 + 0.84 + 0.42 + 0.84
UP_PIN_UM = 0.84 + 0.84 + 0.42 + 1.68
CM_WIRE_FF = 15.0
UP_WIRE_FF = 10.0
SAMPLE_WIRE_FF = 20.0


# Block runs

def comparator_capacitance(runner):
    """Return the comparator's input capacitance in precharge at each plate level, and in evaluation, in fF."""
    name = "comparator_input_capacitance"
    text = runner.simulate("benches/model/comparator_input_capacitance.sp", name)
    precharge = {side: np.array([printed(text, f"precharge_in{side}_ff_{level}", name) for level in PLATE_LEVELS_MV])
                 for side in SIDES}
    evaluation = {side: printed(text, f"evaluation_in{side}_ff", name) for side in SIDES}
    for side in SIDES:
        if np.any(precharge[side] <= 0) or evaluation[side] <= 0:
            raise BenchError(f"{name} gave input {side} no capacitance")
    return precharge, evaluation


def chord(levels, plate):
    """Mean of the comparator's capacitance between VCM and each plate voltage, the load that charge sharing sees."""
    grid = np.linspace(0.3, 1.5, 1201)
    values = np.interp(grid, np.array(PLATE_LEVELS_MV) * 1e-3, levels)
    integral = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(grid))])
    plate = np.atleast_1d(np.asarray(plate, dtype=float))
    span = plate - VCM
    near = np.abs(span) < 1e-6
    mean = (np.interp(plate, grid, integral) - np.interp(VCM, grid, integral)) / np.where(near, 1.0, span)
    return np.where(near, np.interp(plate, grid, values), mean)


def swing_mean(levels):
    low, high = OUTSIDE_SWING
    return float((chord(levels, high)[0] * (high - VCM) - chord(levels, low)[0] * (low - VCM)) / (high - low))


# Forms

def outside_on_plate(outside, precharge, inputs, shift=0.0):
    """B's load on each plate and input: the outside figure with its comparator share at that input's plate level."""
    plate = {"p": VCM + inputs / 2, "n": VCM - inputs / 2}
    return {side: outside + shift + chord(precharge[side], plate[side]) - swing_mean(precharge[side]) for side in SIDES}


def forms(capacitance, outside, precharge, evaluation, inputs):
    groups = {group: {side: capacitance[side][group] for side in SIDES} for group in GROUPS}
    substrate = {side: capacitance[side]["substrate"] for side in SIDES}
    unit = {side: sum(capacitance[side][group] for group in GROUPS) / 511 for side in SIDES}

    # The terminating unit's net also holds the dummy ring, so B takes one unit of it and the
    # ring's coupling is shared between the halves.
    terminating = {side: unit[side] for side in SIDES}
    ring = {side: capacitance[side]["d"] - unit[side] for side in SIDES}
    whole_terminating = {side: capacitance[side]["d"] for side in SIDES}
    load = outside_on_plate(outside, precharge, inputs)

    def loads(on_b, on_a=None):
        on_a = on_a or {side: 0.0 for side in SIDES}
        result = {}
        for side in SIDES:
            result["B", side] = substrate[side] / 2 + on_b[side]
            result["A", side] = substrate[side] / 2 + on_a[side]
        return result

    # Joined array and the reference paper's split
    whole = {side: substrate[side] + load[side] for side in SIDES}
    result = {"cmcr": das_model.cmcr(groups, whole_terminating, whole, 10),
              "paper": das_model.split(groups, terminating, loads(load), 10, ring=ring, name="paper")}

    # The same with the comparator's evaluation capacitance, an upper bracket
    raised = outside_on_plate(outside, precharge, inputs,
                              shift=np.mean([evaluation[side] - swing_mean(precharge[side]) for side in SIDES]))
    result["paper_evaluation"] = das_model.split(groups, terminating, loads(raised), 10, ring=ring,
                                                 name="paper_evaluation")

    # Dummy on A of DUMMY_UNITS units, which follows the corner's MIM but not the comparator
    dummy = {side: DUMMY_UNITS * unit[side] for side in SIDES}
    result["dummy"] = das_model.split(groups, terminating, loads(load, dummy), 10, ring=ring, name="dummy")

    # Replica of the comparator's input device, at A's own plate level, with MIM for the rest
    plate = {"p": VCM + inputs / 2, "n": VCM - inputs / 2}
    replica = {side: chord(precharge[side], plate[side]) + REPLICA_REST_UNITS * unit[side] for side in SIDES}
    result["replica"] = das_model.split(groups, terminating, loads(load, replica), 10, ring=ring, name="replica")

    # Redundant decision after the join
    redundant = {side: REDUNDANT_WEIGHT * unit[side] for side in SIDES}
    result["redundant"] = das_model.split(groups, terminating, loads(load), 10, last_alone=REDUNDANT_LAST_ALONE,
                                          redundant=redundant, redundant_weight=REDUNDANT_WEIGHT, ring=ring,
                                          name="redundant")
    return result, unit


# Power at tt

def line_uw(capacitance_ff, cycles):
    """Power of a line and its buffer at 1 MS/s, given its full charge cycles a conversion."""
    return (capacitance_ff * CYCLE_FJ_PER_FF * cycles + 2 * cycles * BUFFER_FJ_PER_EDGE) * 1e-3


def split_additions():
    """Power that every split form adds at tt, in uW, item by item."""
    cm_pin = CM_PIN_UM * GATE_FF_PER_UM
    up_pin = UP_PIN_UM * GATE_FF_PER_UM
    join_gates = 2 * (1.0 + 2.0) * GATE_FF_PER_UM
    flip_flop = FLIP_FLOP_FJ_PER_CLOCK * CLOCKS_PER_CONVERSION * 1e-3
    return {
        # A's halves of groups 8 to 1 on both sides
        "switch_cells": 16 * SWITCH_CELL_UW,
        # one cm line through the eight rows to A's sixteen cells, out and back once a conversion
        "cm_line": line_uw(8 * CM_WIRE_FF + 16 * cm_pin, 1.0),
        # sixteen up lines each reach one more cell, and toggle on half the conversions
        "up_lines": 16 * (UP_WIRE_FF + up_pin) * CYCLE_FJ_PER_FF * 0.25 * 1e-3,
        # two transmission gates (1 um nfet, 2 um pfet) and their join and join_b lines
        "join_switches": line_uw(2 * SAMPLE_WIRE_FF + join_gates, 1.0),
        # flip-flops of cm_a and join, clocked on every edge as the controller is today
        "controller": 2 * flip_flop,
    }


def redundant_additions():
    flip_flop = FLIP_FLOP_FJ_PER_CLOCK * CLOCKS_PER_CONVERSION * 1e-3
    items = split_additions()
    items.update({
        "redundant_cells": 2 * SWITCH_CELL_UW,
        "redundant_lines": line_uw(CM_WIRE_FF + 2 * CM_PIN_UM * GATE_FF_PER_UM, 1.0)
        + 2 * line_uw(UP_WIRE_FF + UP_PIN_UM * GATE_FF_PER_UM, 0.25),
        "redundant_flip_flops": 3 * flip_flop,
        # an eleventh decision: one more comparator firing, and a 15-cycle frame
        "eleventh_decision": COMPARATOR_UW / 10 + CONTROLLER_UW / CLOCKS_PER_CONVERSION,
    })
    return items


ADDITIONS = {"paper": split_additions, "dummy": split_additions, "replica": split_additions,
             "redundant": redundant_additions}


def power_change(form, energy_ratio):
    added = sum(ADDITIONS[form]().values())
    saved = REFERENCE_UW * (1 - energy_ratio)
    return added - saved, added, saved


# Bench

def block_figures(runner):
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        comparator = pool.submit(comparator_capacitance, runner)
        try:
            capacitance = array_capacitance(runner)
            outside = outside_capacitance(runner, capacitance)
            precharge, evaluation = comparator.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return capacitance, outside, precharge, evaluation


def main():
    try:
        runner = Runner()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        capacitance, outside, precharge, evaluation = block_figures(runner)
        middle = PLATE_LEVELS_MV.index(900)
        print(f"outside_ff = {outside:.3f}")
        for side in SIDES:
            print(f"comparator_precharge_{side}_ff = {precharge[side][middle]:.3f}")
            print(f"comparator_evaluation_{side}_ff = {evaluation[side]:.3f}")
        for side, level in ((side, level) for side in SIDES for level in (0, -1)):
            print(f"comparator at {PLATE_LEVELS_MV[level]} mV on {side}: {precharge[side][level]:.3f} fF", file=sys.stderr)

        inputs = das_model.sweep(INPUTS)
        built, unit = forms(capacitance, outside, precharge, evaluation, inputs)
        print(f"unit_ff = {np.mean(list(unit.values())):.4f}")
        print(f"dummy_ff = {DUMMY_UNITS * np.mean(list(unit.values())):.3f}")
        print(f"replica_rest_ff = {REPLICA_REST_UNITS * np.mean(list(unit.values())):.3f}")
        sys.stdout.flush()

        figures = {}
        for name, form in built.items():
            print(f"converting {INPUTS} inputs: {name}", file=sys.stderr, flush=True)
            figures[name] = das_model.evaluate(form, INPUTS)
        base = figures["cmcr"]
        print(f"cmcr_dnl_lsb = {base.peak_dnl_lsb:.4f}")
        print(f"cmcr_missing_codes = {base.missing_codes}")
        print(f"cmcr_energy_fj = {base.signed_fj:.2f}")
        print(f"cmcr_sourced_fj = {base.sourced_fj:.2f}")
        for name, found in figures.items():
            if name == "cmcr":
                continue
            signed = found.signed_fj / base.signed_fj
            print(f"{name}_dnl_lsb = {found.peak_dnl_lsb:.4f}")
            print(f"{name}_missing_codes = {found.missing_codes}")
            print(f"{name}_energy_signed = {signed:.5f}")
            print(f"{name}_energy_sourced = {found.sourced_fj / base.sourced_fj:.5f}")
            print(f"{name}: worst DNL at code {found.worst_code}", file=sys.stderr)
            if corner == "tt" and name in ADDITIONS:
                change, added, saved = power_change(name, signed)
                print(f"{name}_power_change_uw = {change:.3f}")
                items = ", ".join(f"{item} {value:.3f}" for item, value in ADDITIONS[name]().items())
                print(f"{name}: adds {added:.3f} uW ({items}), saves {saved:.4f} uW", file=sys.stderr)
            sys.stdout.flush()
    except (BenchError, logs.LogError, das_model.CaseError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

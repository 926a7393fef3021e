"""adc_async: the DC bench's inputs converted with asynchronous bit timing at the corner's trim code"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dc_post, delay_trim, linearity, logs
from .model_bench import BenchError, Runner, printed

CONVERSIONS = 8
DECISIONS = 10
PERIOD_NS = 71.4

# The hold edge opens cycle 3 and the code loads on the edge that opens cycle 13.
WINDOW_NS = 10 * PERIOD_NS

# A comparator output that moves this close to a registration belongs to it
DECISION_WINDOW_NS = 5.0

COLUMNS = ("sample", "comp_en", "comp_p", "comp_n", "valid_reg", "busy")

# busy's width over a conversion: the half period to the falling edge that arms the loop, then
# ten decisions, each of gate, comparator and valid time, and nine firings of the delay
ARM_NS = PERIOD_NS / 2

# Gate, comparator and valid time of one decision as a share of T3
# Both follow the same devices' drive, so the share holds where a fixed time does not: the loop
# took 3.3 ns a decision at tt and 5.4 ns at slow_cold. Read at tt from the clean-clone CI run of
# 2026-12-25 (33.0 ns over ten decisions at a T3 of 22.88 ns); slow_cold and fast_hot test it.
LOOP_SHARE = 0.144

# busy rises this close to the hold edge
BUSY_WINDOW_NS = 2.0


def read_loop(path):
    """Return the time and the columns of the loop's waveform file that adc_dc writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = lines[0].split()
    if len(names) != 1 + len(COLUMNS):
        raise BenchError(f"{path} has the columns {names}, not time and {len(COLUMNS)} signals")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path} holds a garbled line: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BenchError(f"{path} holds rows of unequal length")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} runs backwards in time")
    return table[:, 0] * 1e9, dict(zip(COLUMNS, table[:, 1:].T))


def crossings(time_ns, level, threshold, rising):
    """Return the instants, interpolated, at which level crosses threshold upwards or downwards."""
    above = level > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def loop_figures(time_ns, signals, threshold):
    """Return each whole conversion's registration count and time, and the smallest valid margin.

    A conversion opens where sample falls and ends at the code load ten cycles later. Its time is
    that from the hold edge to its last registration. The margin is the time from the last change
    of comp_p or comp_n to the registration that reads it.
    """
    holds = crossings(time_ns, signals["sample"], threshold, rising=False)
    holds = holds[holds + WINDOW_NS <= time_ns[-1]]
    if not holds.size:
        raise BenchError("the waveform holds no whole conversion")
    registrations = crossings(time_ns, signals["valid_reg"], threshold, rising=True)
    changes = np.sort(np.concatenate([crossings(time_ns, signals[name], threshold, rising)
                                      for name in ("comp_p", "comp_n") for rising in (True, False)]))
    counts, times = [], []
    for hold in holds:
        inside = registrations[(registrations > hold) & (registrations <= hold + WINDOW_NS)]
        counts.append(inside.size)
        times.append(inside[-1] - hold if inside.size else WINDOW_NS)
    margins = []
    for registration in registrations:
        near = changes[np.abs(changes - registration) <= DECISION_WINDOW_NS]
        if near.size:
            margins.append(registration - near[-1])
    if not margins:
        raise BenchError("no comparator output changed near a registration")
    return counts, times, min(margins)


def busy_widths(time_ns, signals, threshold):
    """Return the width of busy in each whole conversion, from its rise at the hold edge to its fall."""
    holds = crossings(time_ns, signals["sample"], threshold, rising=False)
    holds = holds[holds + WINDOW_NS <= time_ns[-1]]
    rises = crossings(time_ns, signals["busy"], threshold, rising=True)
    falls = crossings(time_ns, signals["busy"], threshold, rising=False)
    widths = []
    for hold in holds:
        near = rises[np.abs(rises - hold) <= BUSY_WINDOW_NS]
        if near.size != 1:
            raise BenchError(f"busy rose {near.size} times within {BUSY_WINDOW_NS} ns of the hold edge at {hold:.1f} ns")
        after = falls[falls > near[0]]
        if not after.size or after[0] > hold + WINDOW_NS + BUSY_WINDOW_NS:
            raise BenchError(f"busy did not fall within the conversion held at {hold:.1f} ns")
        widths.append(float(after[0] - near[0]))
    return widths


def busy_t3(width_ns):
    """Return the delay's T3 that a busy width implies, in ns."""
    return (width_ns - ARM_NS) / (DECISIONS - 1 + DECISIONS * LOOP_SHARE)


def window_points(time_ns, signals, threshold):
    """Return the accepted time points in each whole conversion's decision window.

    wrdata writes every accepted point, so the count shows where the transient spends its time.
    """
    holds = crossings(time_ns, signals["sample"], threshold, rising=False)
    holds = holds[holds + WINDOW_NS <= time_ns[-1]]
    return [int(np.count_nonzero((time_ns > hold) & (time_ns <= hold + WINDOW_NS))) for hold in holds]


def corner_supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None or not re.fullmatch(logs.NUMBER, value):
        raise BenchError("SIGNOFF_VDD is not set to a number")
    return float(value)


def converter_figures(text, loop_path, supply):
    """Return the converter's figures from its log and the loop's waveform file, with its inputs and codes."""
    volts, codes, fit = dc_post.dc_figures(text, CONVERSIONS)
    overruns = logs.records(text, "overrun", 1, CONVERSIONS + 1)
    time_ns, signals = read_loop(loop_path)
    counts, times, margin = loop_figures(time_ns, signals, supply / 2)
    widths = busy_widths(time_ns, signals, supply / 2)
    points = window_points(time_ns, signals, supply / 2)

    # Drop the first conversion after reset, which may track short and raises no eoc
    counts, times, widths = counts[1:], times[1:], widths[1:]
    if len(counts) != CONVERSIONS + 1:
        raise BenchError(f"the waveform holds {len(counts)} whole conversions after the first, not {CONVERSIONS + 1}")
    print(f"registrations of each conversion: {counts}", file=sys.stderr)
    print(f"hold edge to the last registration (ns): {[round(value, 1) for value in times]}", file=sys.stderr)
    print(f"time points in the run: {time_ns.size}, in each decision window: {points[1:]}", file=sys.stderr)
    print(f"busy width (ns): {[round(value, 1) for value in widths]}", file=sys.stderr)
    busy_gap = max(abs(width - time) for width, time in zip(widths, times))
    return {
        "code_error_lsb": fit.code_error_lsb,
        "offset_lsb": fit.offset_lsb,
        "gain_error_pct": fit.gain_error_pct,
        "repeat_code_difference": printed(text, "repeat_code_difference", "converter"),
        "conversion_time_ns": max(times),
        "registration_errors": sum(count != DECISIONS for count in counts),
        "ovr_count": sum(values[0] > supply / 2 for values in overruns.values()),
        "valid_margin_ns": margin,
        "busy_width_ns": float(np.mean(widths)),
        "busy_gap_ns": busy_gap,
        "t3_busy_ns": busy_t3(float(np.mean(widths))),
    }, volts, codes


LOOP_FIGURES = ("gate_ns", "valid_copy_ns", "precharge_ns", "copy_margin_ns")


def loop_parameters(runner, trim):
    """Print the loop's gate timing at the corner and return the model's loop parameters, in ns."""
    text = runner.simulate("benches/model/loop_timing.sp", "loop_timing")
    timing = {name: printed(text, name, "loop_timing") for name in LOOP_FIGURES}
    for name, value in timing.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    loop = {name: timing[name] for name in ("gate_ns", "valid_copy_ns", "precharge_ns")}
    loop["t3_ns"] = trim.t3_loop_corner_ns
    loop["delay_rise_ns"] = trim.corner[trim.code]["rise_ns"]
    return loop


def trimmed(runner):
    """Trim as at test on this corner's process, print the code and T3, and return the search."""
    trim = delay_trim.search(runner)
    print(f"trim_code = {trim.code}")
    print(f"t3_test_ns = {trim.t3_test_ns:.3f}")
    print(f"t3_corner_ns = {trim.t3_corner_ns:.3f}")
    print(f"t3_loop_corner_ns = {trim.t3_loop_corner_ns:.3f}")
    sys.stdout.flush()
    return trim


def settling_margin(runner, trim):
    """Settle the 256-unit pair at the corner and print T3's margin over it."""
    text = runner.simulate("benches/dac_settling.sp", "dac_settling")
    settle = printed(text, "settle_time_ns", "dac_settling")
    print(f"settle_time_ns = {settle:.3f}")
    print(f"t3_margin_ns = {trim.t3_corner_ns - settle:.3f}")
    sys.stdout.flush()


def convert(runner, trim):
    """Convert the DC bench's inputs at the corner's own supply and temperature with the trim code."""
    return runner.simulate("benches/adc_dc.sp", "converter", {"async_en": 1, "trim": trim.code})


def busy_agreement(figures, trim):
    """Add the gap between the T3 that busy implies and delay_trim's in-loop T3, in percent."""
    figures["t3_busy_error_pct"] = (figures["t3_busy_ns"] / trim.t3_loop_corner_ns - 1) * 100
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()


def main():
    try:
        runner = Runner()
        trim = trimmed(runner)
        settling_margin(runner, trim)
        text = convert(runner, trim)
        figures, _, _ = converter_figures(text, runner.folder / "converter" / "loop.txt", corner_supply())
        print_figures(busy_agreement(figures, trim))
    except (BenchError, logs.LogError, linearity.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

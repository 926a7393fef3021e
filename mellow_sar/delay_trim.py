"""Trim search of sar_delay"""

import math
import os
import re
import sys
from dataclasses import dataclass

from . import logs
from .model_bench import BenchError, Runner, printed

DECK = "benches/delay_trim.sp"
CODES = range(8)
FIGURES = ("t3_ns", "rise_ns", "energy_fj", "tail_fj", "idle_na", "power_uw")

# test condition of a die, and the T3 that the trim must reach there
TEST_SUPPLY = 1.8
TEST_TEMPERATURE = 27.0
TARGET_NS = 22.0


@dataclass
class Trim:
    """The chosen code with the figures of every code, at test and at the corner (None until run)."""
    code: int
    test: list
    corner: list = None

    @property
    def t3_test_ns(self):
        return self.test[self.code]["t3_ns"]

    @property
    def t3_corner_ns(self):
        if self.corner is None:
            raise BenchError("the trim search did not simulate the corner")
        return self.corner[self.code]["t3_ns"]


def lowest_code(t3_table, target=TARGET_NS):
    """Return the lowest code whose T3 reaches target."""
    check_table(t3_table)
    for code, value in enumerate(t3_table):
        if value >= target:
            return code
    raise BenchError(f"no trim code reaches {target} ns (longest T3 {max(t3_table):.2f} ns)")


def largest_step_pct(t3_table):
    """Return the largest step between neighbouring codes, as a percentage of the smaller T3."""
    check_table(t3_table)
    return max(abs(high - low) / min(low, high) * 100 for low, high in zip(t3_table, t3_table[1:]))


def monotonic(t3_table):
    """Return True when T3 rises with every code."""
    check_table(t3_table)
    return all(high > low for low, high in zip(t3_table, t3_table[1:]))


def check_table(t3_table):
    if len(t3_table) != len(CODES):
        raise BenchError(f"a T3 table holds {len(t3_table)} codes, not {len(CODES)}")
    for value in t3_table:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"a T3 table holds {value!r}, not a positive time")


def figures(text, run, supply, temperature, code):
    """Return the deck's figures from its log, after checking the condition it ran at."""
    found = re.findall(rf"(?m)^Doing analysis at TEMP = ({logs.NUMBER})", text)
    if not found:
        raise BenchError(f"{run} does not state its temperature")
    if any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise BenchError(f"{run} ran at {', '.join(found)} C, not {temperature:g} C")

    condition = re.findall(rf"(?m)^condition: supply ({logs.NUMBER}) V, temperature ({logs.NUMBER}) C, code ({logs.NUMBER})\s*$", text)
    if len(condition) != 1:
        raise BenchError(f"{run} printed its condition {len(condition)} times, not once")
    stated = [float(value) for value in condition[0]]
    if abs(stated[0] - supply) > 1e-6 or abs(stated[1] - temperature) > 1e-6 or stated[2] != code:
        raise BenchError(f"{run} ran at {stated[0]:g} V, {stated[1]:g} C and code {stated[2]:g}, "
                         f"not {supply:g} V, {temperature:g} C and code {code}")

    return {name: printed(text, name, run) for name in FIGURES}


def sweep(runner, label, supply, temperature):
    """Simulate every code at one supply and temperature and return their figures."""
    table = []
    for code in CODES:
        name = f"{label}_code{code}"
        parameters = {"supply": f"{supply:g}", "temperature": f"{temperature:g}", "code": code}
        text = runner.simulate(DECK, name, parameters)
        table.append(figures(text, name, supply, temperature, code))
    return table


def search(runner, corner=True):
    """Pick the lowest code with T3 of at least 22 ns at the test condition, and return a Trim.

    With corner set, every code is simulated at the corner's own supply and temperature too.
    """
    print(f"test condition: {TEST_SUPPLY:g} V, {TEST_TEMPERATURE:g} C", file=sys.stderr, flush=True)
    test = sweep(runner, "test", TEST_SUPPLY, TEST_TEMPERATURE)
    code = lowest_code([record["t3_ns"] for record in test])
    at_corner = None
    if corner:
        supply, temperature = corner_value("SIGNOFF_VDD"), corner_value("SIGNOFF_TEMP")
        print(f"corner condition: {supply:g} V, {temperature:g} C", file=sys.stderr, flush=True)
        at_corner = sweep(runner, "corner", supply, temperature)
    return Trim(code, test, at_corner)


def corner_value(name):
    value = os.environ.get(name)
    if value is None or not re.fullmatch(logs.NUMBER, value.strip()):
        raise BenchError(f"{name} is not set to a number")
    return float(value)


def report(trim):
    """Print the table on stderr and the figures on stdout."""
    if trim.corner is None:
        raise BenchError("the report needs the corner's table")
    test = [record["t3_ns"] for record in trim.test]
    corner = [record["t3_ns"] for record in trim.corner]
    print("code  T3 at test (ns)  T3 at corner (ns)", file=sys.stderr)
    for code in CODES:
        mark = "  <- trim" if code == trim.code else ""
        print(f"{code:4d}  {test[code]:15.3f}  {corner[code]:17.3f}{mark}", file=sys.stderr)
    sys.stderr.flush()

    chosen = trim.corner[trim.code]
    every = trim.test + trim.corner
    print(f"trim_code = {trim.code}")
    print(f"t3_test_ns = {trim.t3_test_ns:.4f}")
    print(f"t3_corner_ns = {trim.t3_corner_ns:.4f}")
    print(f"step_max_pct = {max(largest_step_pct(test), largest_step_pct(corner)):.3f}")
    print(f"monotonic = {int(monotonic(test) and monotonic(corner))}")
    print(f"rise_ns = {max(record['rise_ns'] for record in every):.4f}")
    print(f"energy_fj = {chosen['energy_fj']:.2f}")
    print(f"delay_power_uw = {chosen['power_uw']:.4f}")
    print(f"idle_na = {max(record['idle_na'] for record in every):.4f}")
    sys.stdout.flush()


def main():
    try:
        runner = Runner()
        trim = search(runner)
        report(trim)
    except (BenchError, logs.LogError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

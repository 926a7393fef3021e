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
FIRINGS = 10
FIGURES = ("t3_ns", "t3_loop_ns", "t3_loop_min_ns", "t3_loop_max_ns", "rise_ns", "earlier_firings", "firings",
           "first_fj", "energy_fj", "tail_fj", "idle_na", "conversion_fj", "power_uw")

# test condition of a die, and the T3 that the trim must reach there
TEST_SUPPLY = 1.8
TEST_TEMPERATURE = 27.0
TARGET_NS = 22.0


@dataclass
class Trim:
    """The chosen code with the figures of every code, at test and at the corner (None until run).

    t3_ns is the first firing of a conversion and t3_loop_ns the mean of the nine after it.
    """
    code: int
    test: list
    corner: list = None

    @property
    def t3_test_ns(self):
        return self.test[self.code]["t3_ns"]

    @property
    def t3_corner_ns(self):
        return self.corner_record()["t3_ns"]

    @property
    def t3_loop_test_ns(self):
        return self.test[self.code]["t3_loop_ns"]

    @property
    def t3_loop_corner_ns(self):
        return self.corner_record()["t3_loop_ns"]

    def corner_record(self):
        if self.corner is None:
            raise BenchError("the trim search did not simulate the corner")
        return self.corner[self.code]


def lowest_code(t3_table, target=TARGET_NS, loop_table=None):
    """Return the lowest code whose T3 reaches target, in the loop as well where its table is given."""
    check_table(t3_table)
    shortest = list(t3_table)
    if loop_table is not None:
        check_table(loop_table)
        shortest = [min(first, loop) for first, loop in zip(t3_table, loop_table)]
    for code, value in enumerate(shortest):
        if value >= target:
            return code
    raise BenchError(f"no trim code reaches {target} ns (longest T3 {max(shortest):.2f} ns)")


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

    values = {name: printed(text, name, run) for name in FIGURES}
    for name in ("earlier_firings", "firings"):
        if abs(values[name] - FIRINGS) > 0.01:
            raise BenchError(f"{run} printed {name} = {values[name]:g}, not {FIRINGS} firings a conversion")
    return values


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
    """Pick the lowest code whose first and in-loop T3 reach 22 ns at the test condition, and return a Trim.

    With corner set, every code is simulated at the corner's own supply and temperature too.
    """
    print(f"test condition: {TEST_SUPPLY:g} V, {TEST_TEMPERATURE:g} C", file=sys.stderr, flush=True)
    test = sweep(runner, "test", TEST_SUPPLY, TEST_TEMPERATURE)
    code = lowest_code(column(test, "t3_ns"), loop_table=column(test, "t3_loop_ns"))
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


def column(table, name):
    return [record[name] for record in table]


def memory_pct(trim):
    """Return the largest difference between the in-loop and the first T3 of one code, as a share of the first."""
    every = trim.test + trim.corner
    return max(abs(record["t3_loop_ns"] - record["t3_ns"]) / record["t3_ns"] * 100 for record in every)


def report(trim):
    """Print the table on stderr and the figures on stdout.

    The steps and the order of the codes are judged on the first and on the in-loop T3 alike.
    """
    if trim.corner is None:
        raise BenchError("the report needs the corner's table")
    tables = [column(trim.test, "t3_ns"), column(trim.test, "t3_loop_ns"),
              column(trim.corner, "t3_ns"), column(trim.corner, "t3_loop_ns")]
    print("       T3 at test (ns)   T3 at corner (ns)", file=sys.stderr)
    print("code   first   in loop    first   in loop", file=sys.stderr)
    for code in CODES:
        mark = "  <- trim" if code == trim.code else ""
        values = "  ".join(f"{table[code]:7.3f}" for table in tables)
        print(f"{code:4d}  {values}{mark}", file=sys.stderr)
    sys.stderr.flush()

    chosen = trim.corner[trim.code]
    every = trim.test + trim.corner
    print(f"trim_code = {trim.code}")
    print(f"t3_test_ns = {trim.t3_test_ns:.4f}")
    print(f"t3_corner_ns = {trim.t3_corner_ns:.4f}")
    print(f"t3_loop_test_ns = {trim.t3_loop_test_ns:.4f}")
    print(f"t3_loop_corner_ns = {trim.t3_loop_corner_ns:.4f}")
    print(f"memory_pct = {memory_pct(trim):.3f}")
    print(f"step_max_pct = {max(largest_step_pct(table) for table in tables):.3f}")
    print(f"monotonic = {int(all(monotonic(table) for table in tables))}")
    print(f"rise_ns = {max(record['rise_ns'] for record in every):.4f}")
    print(f"first_fj = {chosen['first_fj']:.2f}")
    print(f"energy_fj = {chosen['energy_fj']:.2f}")
    print(f"tail_fj = {chosen['tail_fj']:.2f}")
    print(f"conversion_fj = {chosen['conversion_fj']:.2f}")
    print(f"delay_power_uw = {chosen['power_uw']:.4f}")
    print(f"idle_na = {chosen['idle_na']:.4f}")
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

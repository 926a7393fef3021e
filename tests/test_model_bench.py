"""Parameter extraction of the converter model on block-run logs written here"""

import re

import numpy as np
import pytest

from mellow_sar import model_bench

GROUP_FF = {8: 1562.0, 7: 781.0, 6: 390.5, 5: 195.2, 4: 97.6, 3: 48.8, 2: 24.4, 1: 12.2, 0: 6.1}


class CannedRunner:
    """Hands back a prepared log for each block run."""

    def __init__(self, logs):
        self.logs = logs

    def simulate(self, deck, name, parameters=None):
        return self.logs[name]


def capacitance_log(skip=None, garble=None):
    lines = []
    for side in "pn":
        for group, value in GROUP_FF.items():
            name = f"{side}{group}"
            if name == skip:
                continue
            lines.append(f"capacitance {name} {'x1' if name == garble else value}")
        lines.append(f"capacitance {side}d 19.6")
        lines.append(f"capacitance substrate_{side} 13.1")
    return "\n".join(lines)


def test_array_capacitance_reads_both_sides():
    capacitance = model_bench.array_capacitance(CannedRunner({"array_capacitance": capacitance_log()}))
    assert capacitance["p"][8] == 1562.0 and capacitance["n"][0] == 6.1
    assert model_bench.array_total(capacitance["p"]) == pytest.approx(sum(GROUP_FF.values()) + 32.7)


@pytest.mark.parametrize("log", [capacitance_log(skip="n3"), capacitance_log(garble="p5")])
def test_array_capacitance_rejects_a_missing_or_garbled_group(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.array_capacitance(CannedRunner({"array_capacitance": log}))


def test_outside_capacitance_from_the_step_of_pair_8():
    capacitance = model_bench.array_capacitance(CannedRunner({"array_capacitance": capacitance_log()}))
    array = model_bench.array_total(capacitance["p"])
    node = array + 30.0
    step = 0.6 * GROUP_FF[8] / node
    log = f"plates 3 0.75 1.05 0.9 0.9\nplates 4 {0.75 + step} {1.05 - step} 1.5 0.3\n"
    outside = model_bench.outside_capacitance(CannedRunner({"top_plate_capacitance": log}), capacitance)
    assert outside == pytest.approx(30.0, abs=0.01)


def test_sampler_transfer_recovers_a_known_cubic():
    count = model_bench.SAMPLER_CONVERSIONS - 2
    phase = 2 * np.pi * 7 * np.arange(count) / count
    late = 1.07 * np.sin(phase)
    early = late - 0.005 * np.cos(phase)
    held = 0.998 * late - 0.002 * late**3 + 0.0004
    lines = [f"pin {index + 2} {early[index]:.9f} {late[index]:.9f}" for index in range(count)]
    lines += [f"held {index + 2} {held[index]:.9f}" for index in range(count)]
    gains, residual = model_bench.sampler_transfer(CannedRunner({"sampler_transfer": "\n".join(lines)}))
    assert gains[0] == pytest.approx(0.0004, abs=1e-6)
    assert gains[1] == pytest.approx(0.998, abs=1e-6)
    assert gains[3] == pytest.approx(-0.002, abs=1e-6)
    assert residual < 1e-6


def test_sampler_transfer_needs_every_sample():
    log = "pin 2 0.1 0.1\nheld 2 0.1\n"
    with pytest.raises(Exception):
        model_bench.sampler_transfer(CannedRunner({"sampler_transfer": log}))


def test_gain_error_of_an_ideal_array_and_of_a_parasitic():
    ideal = {f"cap_{side}{group}": float(2**group) for side in "pn" for group in model_bench.GROUPS}
    ideal.update({"cap_dummy_p": 1.0, "cap_dummy_n": 1.0, "cap_substrate_p": 0.0, "cap_substrate_n": 0.0,
                  "cap_outside": 0.0, "sampler_gain1": 1.0})
    assert model_bench.implied_gain_error_pct(ideal) == pytest.approx(0.0, abs=1e-9)
    ideal["cap_outside"] = 10.24
    assert model_bench.implied_gain_error_pct(ideal) == pytest.approx(2.0, abs=1e-9)
    ideal["sampler_gain1"] = 0.99
    assert model_bench.implied_gain_error_pct(ideal) == pytest.approx(0.98, abs=1e-9)


def test_printed_figure_must_appear_once():
    assert model_bench.printed("noise_uv = 176.2\n", "noise_uv", "noise") == 176.2
    for text in ("", "noise_uv = 1\nnoise_uv = 2\n", "noise_uv = nan\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.printed(text, "noise_uv", "noise")


@pytest.mark.parametrize("model,transistor,expected", [
    ([22, 835, 548], [21, 835, 548], 1),
    ([548, 835, 22], [548, 835, 21], 1),
    ([100, 500], [103, 501], 3),
    ([103, 501], [100, 502], 3),
])
def test_code_difference_takes_the_worst_either_way(model, transistor, expected):
    assert model_bench.code_difference(model, transistor) == expected


def test_code_difference_needs_matching_records():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([1, 2], [1, 2, 3])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([], [])


def trip_log(trip_uv, start_uv=15000.0, garble=None, undecided=None, count=model_bench.TRIP_TRIALS):
    """Trial records of a bisection towards trip_uv, as the trip_point deck prints them."""
    lines = ["Circuit: comparator trip point on its DAC load"]
    low, high = -start_uv, start_uv
    plates = start_uv
    for index in range(count):
        one = int(plates > trip_uv)
        decided = 0 if index == undecided else 1
        value = "1.2.3" if index == garble else f"{plates:.6g}"
        lines.append(f"trial {index} {value} {one} {decided}")
        if one:
            high = plates
        else:
            low = plates
        plates = (low + high) / 2
    return "\n".join(lines) + "\n"


def test_trip_search_closes_on_a_known_trip_point():
    trip, bracket = model_bench.trip_search(trip_log(-1830.0), "trip_point_plus")
    assert trip == pytest.approx(-1.830e-3, abs=bracket)
    assert 0 < bracket < 20e-6


@pytest.mark.parametrize("log", [
    trip_log(-1830.0, garble=4),
    trip_log(-1830.0, undecided=7),
    re.sub(r"(?m)^trial 11 .*$", "trial 11 -9000 1 1", trip_log(-1830.0)),
    trip_log(-1830.0, count=model_bench.TRIP_TRIALS - 1),
    trip_log(-20000.0),
    trip_log(-1830.0) + "Error: measure top_p find(AT) : out of interval\n",
    "",
])
def test_trip_search_rejects_a_garbled_or_failed_search(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_search(log, "trip_point_plus")


def test_trip_shift_is_half_the_difference_of_the_ends():
    logs = {f"trip_point_{name}": trip_log(trip) for name, trip in (("minus", 1900.0), ("vcm", 30.0), ("plus", -1700.0))}
    trips = {configuration: model_bench.trip_point(CannedRunner(logs), configuration) for configuration in (-1, 0, 1)}
    assert trips[1] == pytest.approx(-1.7e-3, abs=10e-6)
    assert trips[0] == pytest.approx(0.03e-3, abs=10e-6)
    assert model_bench.trip_shift(trips) == pytest.approx(-1.8e-3, abs=10e-6)


def test_check_log_passes_a_clean_log():
    model_bench.check_log("Doing analysis at TEMP = 27.000000\nteoc = 1.2e-06\n", "converter")


@pytest.mark.parametrize("line", ["Error: measure  teoc  when(WHEN) : out of interval",
                                  " meas tran teoc when v(eoc)=0.9 rise=12 failed!",
                                  "error: no such vector v(xadc.valid_reg)"])
def test_check_log_rejects_an_error_that_ngspice_survived(line):
    with pytest.raises(model_bench.BenchError, match="printed an error"):
        model_bench.check_log(f"Doing analysis at TEMP = 27.000000\n{line}\nteoc = 1.2e-06\n", "converter")

"""Parameter extraction of the converter model on block-run logs written here"""

import os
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


READ_GAINS = (6.0, 30.0, 175.0, 740.0, 5000.0)


def trip_log(trip_uv, plates_uv, offset_uv=-2889.0, bias_uv=0.0, garble=None, undecided=None, count=None):
    """Trial records at the given plates around trip_uv, as the trip_point deck prints them.

    Each read-out falls linearly through zero at trip_uv plus bias_uv, with the deck's usual gains.
    """
    lines = ["Circuit: comparator trip point on its DAC load"]
    for index, plates in enumerate(plates_uv):
        one = int(plates > trip_uv)
        decided = 0 if index == undecided else 1
        reads = " ".join(f"{-gain * (plates - trip_uv - bias_uv) * 1e-3:.6g}" for gain in READ_GAINS)
        value = "1.2.3" if index == garble else f"{plates:.6g}"
        lines.append(f"trial {index} {plates - offset_uv:.6g} {value} {one} {decided} {reads}")
    lines.append(f"trials_run = {len(plates_uv) if count is None else count}")
    return "\n".join(lines) + "\n"


SEARCH_UV = [-2889.0, -1683.0, -1826.9, -1834.1]


@pytest.mark.parametrize("plates", [SEARCH_UV, SEARCH_UV[:2] + SEARCH_UV[:1:-1]])
def test_trip_search_interpolates_a_known_trip_point_in_its_bracket(plates):
    trip, bracket, offset = model_bench.trip_search(trip_log(-1830.0, plates), "trip_point_plus")
    assert trip == pytest.approx(-1.830e-3, abs=0.01e-6)
    assert bracket == pytest.approx(7.2e-6, abs=0.01e-6)
    assert offset == pytest.approx(-2.889e-3, abs=0.01e-6)


@pytest.mark.parametrize("plates,trip_uv", [([0.0, 10.0], 9.0), ([10.0, 0.0], 9.0), ([0.0, 10.0], 1.0), ([10.0, 0.0], 1.0)])
def test_trip_search_finds_a_trip_point_off_the_middle_in_either_order(plates, trip_uv):
    trip, bracket, _ = model_bench.trip_search(trip_log(trip_uv, plates, offset_uv=0.0), "trip_point_vcm")
    assert trip == pytest.approx(trip_uv * 1e-6, abs=0.01e-6)
    assert bracket == pytest.approx(10e-6, abs=0.01e-6)


def test_trip_search_holds_a_biased_read_out_inside_the_bracket():
    trip, _, _ = model_bench.trip_search(trip_log(-1830.0, SEARCH_UV, bias_uv=6.0), "trip_point_plus")
    assert trip == pytest.approx(-1.8269e-3, abs=0.01e-6)


@pytest.mark.parametrize("log", [
    trip_log(-1830.0, SEARCH_UV, garble=2),
    trip_log(-1830.0, SEARCH_UV, undecided=3),
    trip_log(-1830.0, SEARCH_UV, count=5),
    trip_log(-1830.0, SEARCH_UV).replace("trials_run = 4\n", ""),
    re.sub(r"(?m)^trial 1 .*\n", "", trip_log(-1830.0, SEARCH_UV)),
    re.sub(r"(?m)^(trial 3 \S+ \S+) 0 ", r"\1 1 ", trip_log(-1830.0, SEARCH_UV)),
    re.sub(r"(?m)^(trial 2 \S+ \S+) 1 ", r"\1 0 ", trip_log(-1830.0, SEARCH_UV)),
    trip_log(-1830.0, SEARCH_UV[:3]),
    trip_log(-1830.0, [-2889.0, -1683.0, -1826.9, -1850.0]),
    trip_log(-20000.0, SEARCH_UV),
    trip_log(-1830.0, SEARCH_UV, bias_uv=float("nan")),
    trip_log(-1830.0, [-1834.1 - 2000.0 * index for index in range(model_bench.TRIP_TRIALS)] + [-1826.9]),
    trip_log(-1830.0, SEARCH_UV) + "Error: measure at_level when(WHEN) : out of interval\n",
    "",
])
def test_trip_search_rejects_a_garbled_failed_or_open_search(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_search(log, "trip_point_plus")


def test_trip_search_rejects_a_read_out_that_rises_across_the_bracket():
    log = trip_log(-1830.0, SEARCH_UV)
    lines = log.splitlines()
    for index in (2, 3):
        words = lines[index + 1].split()
        words[6:] = [f"{-float(word):.6g}" for word in words[6:]]
        lines[index + 1] = " ".join(words)
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_search("\n".join(lines) + "\n", "trip_point_plus")


class RecordingRunner(CannedRunner):
    """Hands back prepared logs and keeps the parameters of every run."""

    def __init__(self, logs):
        super().__init__(logs)
        self.parameters = {}

    def simulate(self, deck, name, parameters=None):
        self.parameters[name] = parameters
        return super().simulate(deck, name, parameters)


def test_trip_points_start_the_plus_search_from_the_mirror_of_the_minus_one():
    logs = {
        "trip_point_minus": trip_log(1900.0, [2889.0, 1700.0, 1896.0, 1904.0], offset_uv=2889.0),
        "trip_point_vcm": trip_log(30.0, [25.0, 35.0], offset_uv=0.0),
        "trip_point_plus": trip_log(-1700.0, [-1697.0, -1705.0], offset_uv=-2891.0),
    }
    runner = RecordingRunner(logs)
    trips = model_bench.trip_points(runner)
    assert trips[-1] == pytest.approx(1.9e-3, abs=0.01e-6)
    assert trips[0] == pytest.approx(0.03e-3, abs=0.01e-6)
    assert trips[1] == pytest.approx(-1.7e-3, abs=0.01e-6)
    assert float(runner.parameters["trip_point_plus"]["guess"]) == pytest.approx(-1.9e-3, abs=1e-12)
    assert float(runner.parameters["trip_point_plus"]["offset"]) == pytest.approx(-2.889e-3, abs=1e-12)
    assert model_bench.trip_shift(trips) == pytest.approx(-1.8e-3, abs=0.01e-6)


def test_check_log_passes_a_clean_log():
    model_bench.check_log("Doing analysis at TEMP = 27.000000\nteoc = 1.2e-06\n", "converter")


@pytest.mark.parametrize("line", ["Error: measure  teoc  when(WHEN) : out of interval",
                                  " meas tran teoc when v(eoc)=0.9 rise=12 failed!",
                                  "error: no such vector v(xadc.valid_reg)"])
def test_check_log_rejects_an_error_that_ngspice_survived(line):
    with pytest.raises(model_bench.BenchError, match="printed an error"):
        model_bench.check_log(f"Doing analysis at TEMP = 27.000000\n{line}\nteoc = 1.2e-06\n", "converter")


# Block runs shared between the benches of one sign-off run

FAKE_NGSPICE = """#!/bin/sh
echo run >> "$COUNT_FILE"
echo "figure = 1"
exit ${FAKE_EXIT:-0}
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    count = tmp_path / "count.txt"
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("COUNT_FILE", str(count))
    return lambda: len(count.read_text().split()) if count.exists() else 0


def bench_runner(root, bench, cells="xa a b sar_cdac\n", corner="tt"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    return model_bench.Runner(folder, folder / "header.spice", folder / "cells.spice")


def test_benches_of_one_run_share_a_block_run(tmp_path, fake_ngspice):
    first = bench_runner(tmp_path, "adc_dc")
    second = bench_runner(tmp_path, "model_agreement")
    assert first.shared == second.shared == tmp_path / "shared_runs"
    assert "figure = 1" in first.simulate("benches/comparator_offset.sp", "comparator_offset")
    assert "figure = 1" in second.simulate("benches/comparator_offset.sp", "comparator_offset")
    assert fake_ngspice() == 1
    reused = second.folder / "comparator_offset"
    assert (reused / "run.log").read_text() == (first.folder / "comparator_offset" / "run.log").read_text()
    assert "adc_dc" in (reused / "reused.txt").read_text()


@pytest.mark.parametrize("change", ["cells", "parameters", "corner"])
def test_a_different_deck_netlist_or_corner_runs_again(tmp_path, fake_ngspice, change):
    first = bench_runner(tmp_path, "adc_dc")
    first.simulate("benches/comparator_delay.sp", "comparator_delay_1mV", {"overdrive": "1m"})
    if change == "cells":
        second = bench_runner(tmp_path, "adc_model", cells="xa a c sar_cdac\n")
    elif change == "corner":
        second = bench_runner(tmp_path, "adc_model", corner="fast_hot")
        (second.folder / "header.spice").write_text(".temp 85\n")
    else:
        second = bench_runner(tmp_path, "adc_model")
    overdrive = "10m" if change == "parameters" else "1m"
    second.simulate("benches/comparator_delay.sp", "comparator_delay", {"overdrive": overdrive})
    assert fake_ngspice() == 2


def test_a_failed_block_run_is_not_shared(tmp_path, fake_ngspice, monkeypatch):
    first = bench_runner(tmp_path, "adc_dc")
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(model_bench.BenchError):
        first.simulate("benches/comparator_offset.sp", "comparator_offset")
    monkeypatch.setenv("FAKE_EXIT", "0")
    bench_runner(tmp_path, "model_agreement").simulate("benches/comparator_offset.sp", "comparator_offset")
    assert fake_ngspice() == 2


def test_a_runner_outside_a_sign_off_run_shares_nothing(tmp_path, fake_ngspice):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / "header.spice").write_text(".temp 27\n")
    (folder / "cells.spice").write_text("xa a b sar_cdac\n")
    runner = model_bench.Runner(folder, folder / "header.spice", folder / "cells.spice")
    assert runner.shared is None
    runner.simulate("benches/comparator_offset.sp", "comparator_offset")
    runner.simulate("benches/comparator_offset.sp", "comparator_offset")
    assert fake_ngspice() == 2

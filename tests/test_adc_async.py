"""Loop figures of the asynchronous converter bench"""

import numpy as np
import pytest

from mellow_sar import adc_async
from mellow_sar.model_bench import BenchError

SUPPLY = 1.8
STEP_NS = 0.05


def pulse_train(time_ns, edges):
    """Return a 0/1.8 V signal that is high between each pair of (rise, fall) instants."""
    level = np.zeros_like(time_ns)
    for rise, fall in edges:
        level[(time_ns >= rise) & (time_ns < fall)] = SUPPLY
    return level


def conversion(hold_ns, registrations, settle_before_ns, decisions):
    """Return the edges of one conversion's registrations and of comp_p and comp_n."""
    valid = [(hold_ns + when, hold_ns + when + 1.5) for when in registrations]
    comp_p, comp_n = [], []
    for when, decision in zip(registrations, decisions):
        change = hold_ns + when - settle_before_ns
        (comp_p if decision else comp_n).append((change, hold_ns + when + 8.0))
    return valid, comp_p, comp_n


def waveform(holds, registrations, settle_before_ns=0.8, decisions=None, busy_lag_ns=0.5):
    time_ns = np.arange(0.0, holds[-1] + 760.0, STEP_NS)
    decisions = decisions or [index % 2 for index in range(len(registrations))]
    valid, comp_p, comp_n = [], [], []
    for hold in holds:
        parts = conversion(hold, registrations, settle_before_ns, decisions)
        valid += parts[0]
        comp_p += parts[1]
        comp_n += parts[2]
    sample = np.full_like(time_ns, SUPPLY)
    for hold in holds:
        sample[(time_ns >= hold) & (time_ns < hold + 714.0)] = 0.0
    busy = np.zeros_like(time_ns)
    for hold in holds:
        busy[(time_ns >= hold) & (time_ns < hold + registrations[-1] + busy_lag_ns)] = SUPPLY
    signals = {
        "busy": busy,
        "sample": sample,
        "comp_en": np.zeros_like(time_ns),
        "comp_p": pulse_train(time_ns, comp_p),
        "comp_n": pulse_train(time_ns, comp_n),
        "valid_reg": pulse_train(time_ns, valid),
    }
    return time_ns, signals


def test_ten_registrations_give_the_time_of_the_last():
    registrations = [40.0 + 30.0 * index for index in range(10)]
    time_ns, signals = waveform([214.2, 1213.8], registrations)
    counts, times, margin = adc_async.loop_figures(time_ns, signals, SUPPLY / 2)
    assert counts == [10, 10]
    assert times == pytest.approx([310.0, 310.0], abs=0.1)
    assert margin == pytest.approx(0.8, abs=0.1)


def test_a_lost_registration_is_counted():
    registrations = [40.0 + 30.0 * index for index in range(9)]
    time_ns, signals = waveform([214.2], registrations)
    counts, times, _ = adc_async.loop_figures(time_ns, signals, SUPPLY / 2)
    assert counts == [9]
    assert times == pytest.approx([280.0], abs=0.1)


def test_an_output_after_its_registration_gives_a_negative_margin():
    registrations = [40.0 + 30.0 * index for index in range(10)]
    time_ns, signals = waveform([214.2], registrations, settle_before_ns=-0.4)
    _, _, margin = adc_async.loop_figures(time_ns, signals, SUPPLY / 2)
    assert margin == pytest.approx(-0.4, abs=0.1)


def test_the_worst_margin_is_taken_in_either_order():
    registrations = [40.0 + 30.0 * index for index in range(10)]
    early = waveform([214.2], registrations, settle_before_ns=2.0)
    late = waveform([214.2], registrations, settle_before_ns=0.5)
    time_ns = early[0]
    for first, second in ((early, late), (late, early)):
        signals = dict(first[1])
        cut = time_ns >= 214.2 + 150.0
        for name in ("comp_p", "comp_n", "valid_reg"):
            signals[name] = np.where(cut, second[1][name], first[1][name])
        _, _, margin = adc_async.loop_figures(time_ns, signals, SUPPLY / 2)
        assert margin == pytest.approx(0.5, abs=0.1)


def test_window_points_count_the_points_of_each_whole_conversion():
    registrations = [40.0 + 30.0 * index for index in range(10)]
    time_ns, signals = waveform([214.2, 1213.8], registrations)
    points = adc_async.window_points(time_ns, signals, SUPPLY / 2)
    assert points == pytest.approx([adc_async.WINDOW_NS / STEP_NS] * 2, abs=2)


def test_a_record_without_a_whole_conversion_fails():
    time_ns = np.arange(0.0, 300.0, STEP_NS)
    signals = {name: np.full_like(time_ns, SUPPLY) for name in adc_async.COLUMNS}
    with pytest.raises(BenchError):
        adc_async.loop_figures(time_ns, signals, SUPPLY / 2)


def test_read_loop_reads_the_columns(tmp_path):
    path = tmp_path / "loop.txt"
    header = "time " + " ".join(f"v(xadc.{name})" for name in adc_async.COLUMNS)
    rows = [f"{index * 1e-9:.3e} 1.8 0 0 1.8 0 1.8" for index in range(4)]
    path.write_text("\n".join([header, *rows]) + "\n")
    time_ns, signals = adc_async.read_loop(path)
    assert time_ns == pytest.approx([0, 1, 2, 3])
    assert signals["sample"] == pytest.approx([1.8] * 4)
    assert signals["comp_n"] == pytest.approx([1.8] * 4)


@pytest.mark.parametrize("text", [
    "",
    "time a b\n0 1 2\n1 1 2\n2 1 2\n",
    "time a b c d e f\n0 1 2 3 4 5 6\n1e-9 1 2 x 4 5 6\n2e-9 1 2 3 4 5 6\n",
    "time a b c d e f\n0 1 2 3 4 5 6\n1e-9 1 2 3 4 6\n2e-9 1 2 3 4 5 6\n",
    "time a b c d e f\n2e-9 1 2 3 4 5 6\n1e-9 1 2 3 4 5 6\n0 1 2 3 4 5 6\n",
])
def test_read_loop_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        adc_async.read_loop(path)


def test_read_loop_fails_on_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        adc_async.read_loop(tmp_path / "loop.txt")


def test_busy_gives_each_conversion_its_width_and_the_t3_it_implies():
    overhead = adc_async.LOOP_SHARE * 23.0
    registrations = [adc_async.ARM_NS + overhead + (overhead + 23.0) * index for index in range(10)]
    time_ns, signals = waveform([214.2, 1213.8], registrations, busy_lag_ns=0.0)
    widths = adc_async.busy_widths(time_ns, signals, SUPPLY / 2)
    assert widths == pytest.approx([registrations[-1]] * 2, abs=0.1)
    assert adc_async.busy_t3(widths[0]) == pytest.approx(23.0, abs=0.02)


def test_busy_that_never_falls_or_rises_late_fails():
    registrations = [40.0 + 30.0 * index for index in range(10)]
    time_ns, signals = waveform([214.2], registrations)
    stuck = dict(signals, busy=np.where(time_ns >= 214.2, SUPPLY, 0.0))
    with pytest.raises(BenchError):
        adc_async.busy_widths(time_ns, stuck, SUPPLY / 2)
    late = dict(signals, busy=np.where((time_ns >= 220.0) & (time_ns < 600.0), SUPPLY, 0.0))
    with pytest.raises(BenchError):
        adc_async.busy_widths(time_ns, late, SUPPLY / 2)

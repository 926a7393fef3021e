"""Trim search of sar_delay on tables and logs written here"""

import math

import pytest

from mellow_sar import delay_trim
from mellow_sar.model_bench import BenchError

RISING = [16.0, 18.0, 20.0, 22.0, 24.0, 26.0, 28.0, 30.0]


def deck_log(t3_ns, supply=1.8, temperature=27, code=0, skip=None, garble=None, loop=None, firings=10, earlier=10):
    loop = t3_ns if loop is None else loop
    values = {"t3_ns": t3_ns, "t3_loop_ns": loop, "t3_loop_min_ns": loop - 0.01, "t3_loop_max_ns": loop + 0.01,
              "rise_ns": 0.21, "earlier_firings": earlier, "firings": firings, "first_fj": 125.4, "energy_fj": 136.5,
              "tail_fj": 88.7, "idle_na": 0.02, "conversion_fj": 1444.1, "power_uw": 1.44}
    lines = [
        "Circuit: sar_delay at one trim code, fired as the asynchronous loop fires it",
        f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000",
        f"condition: supply {supply:g} V, temperature {temperature:g} C, code {code}",
    ]
    for name, value in values.items():
        if name == skip:
            continue
        lines.append(f"{name} = {'garbled' if name == garble else format(value, '.10e')}")
    return "\n".join(lines) + "\n"


class CannedRunner:
    """Hands back a deck log for each run, the first and in-loop T3 from a table a condition."""

    def __init__(self, test, corner, test_loop=None, corner_loop=None):
        self.tables = {"test": test, "corner": corner}
        self.loops = {"test": test_loop or test, "corner": corner_loop or corner}
        self.runs = []

    def simulate(self, deck, name, parameters=None):
        label, code = name.rsplit("_code", 1)
        self.runs.append((name, parameters))
        return deck_log(self.tables[label][int(code)], float(parameters["supply"]),
                        float(parameters["temperature"]), parameters["code"],
                        loop=self.loops[label][int(code)])


def report_of(capsys, runner):
    delay_trim.report(delay_trim.search(runner))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# lowest code

def test_lowest_code_takes_the_first_code_at_22_ns():
    assert delay_trim.lowest_code(RISING) == 3
    assert delay_trim.lowest_code([21.99] + RISING[1:]) == 3
    assert delay_trim.lowest_code([22.5] + RISING[1:]) == 0


def test_lowest_code_fails_when_no_code_reaches_22_ns():
    with pytest.raises(BenchError, match="no trim code"):
        delay_trim.lowest_code([value / 2 for value in RISING])


def test_lowest_code_needs_the_in_loop_t3_too():
    loop = [value - 1.0 for value in RISING]
    assert delay_trim.lowest_code(RISING, loop_table=loop) == 4
    assert delay_trim.lowest_code(loop, loop_table=RISING) == 4
    assert delay_trim.lowest_code(RISING, loop_table=[value + 1.0 for value in RISING]) == 3


def test_lowest_code_checks_the_in_loop_table():
    with pytest.raises(BenchError, match="T3 table"):
        delay_trim.lowest_code(RISING, loop_table=RISING[:7])


# largest step

def test_largest_step_is_a_share_of_the_smaller_value():
    table = [10.0, 11.0, 12.0, 13.5, 14.0, 15.0, 16.0, 17.0]
    assert delay_trim.largest_step_pct(table) == pytest.approx(12.5)


def test_largest_step_reads_a_fall_as_large_as_a_rise():
    up = [10.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0]
    down = [12.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0]
    assert delay_trim.largest_step_pct(up) == pytest.approx(20.0)
    assert delay_trim.largest_step_pct(down) == pytest.approx(20.0)


# monotonic

def test_monotonic_for_a_rising_table():
    assert delay_trim.monotonic(RISING)


@pytest.mark.parametrize("table", [
    [16.0, 18.0, 17.0, 22.0, 24.0, 26.0, 28.0, 30.0],
    [16.0, 18.0, 20.0, 22.0, 24.0, 26.0, 30.0, 28.0],
    [16.0, 18.0, 18.0, 22.0, 24.0, 26.0, 28.0, 30.0],
])
def test_monotonic_fails_on_a_fall_or_a_flat_step(table):
    assert not delay_trim.monotonic(table)


# bad tables

@pytest.mark.parametrize("table", [
    RISING[:7],
    RISING + [32.0],
    [16.0, math.nan, 20.0, 22.0, 24.0, 26.0, 28.0, 30.0],
    [16.0, 18.0, -20.0, 22.0, 24.0, 26.0, 28.0, 30.0],
    [0.0, 18.0, 20.0, 22.0, 24.0, 26.0, 28.0, 30.0],
    [16.0, 18.0, 20.0, math.inf, 24.0, 26.0, 28.0, 30.0],
    [16.0, 18.0, "20", 22.0, 24.0, 26.0, 28.0, 30.0],
])
@pytest.mark.parametrize("function", [delay_trim.lowest_code, delay_trim.largest_step_pct, delay_trim.monotonic])
def test_a_bad_table_fails_clearly(function, table):
    with pytest.raises(BenchError, match="T3 table"):
        function(table)


# log parsing

def test_figures_reads_every_figure():
    values = delay_trim.figures(deck_log(23.4, code=5, loop=23.5), "test_code5", 1.8, 27.0, 5)
    assert values["t3_ns"] == pytest.approx(23.4)
    assert values["t3_loop_ns"] == pytest.approx(23.5)
    assert values["rise_ns"] == pytest.approx(0.21)
    assert values["energy_fj"] == pytest.approx(136.5)
    assert values["power_uw"] == pytest.approx(1.44)


@pytest.mark.parametrize("firings, earlier", [(9, 10), (11, 10), (10, 9), (0, 0)])
def test_figures_fails_unless_each_conversion_fired_ten_times(firings, earlier):
    with pytest.raises(BenchError, match="firings"):
        delay_trim.figures(deck_log(23.4, firings=firings, earlier=earlier), "test_code0", 1.8, 27.0, 0)


@pytest.mark.parametrize("skip", delay_trim.FIGURES)
def test_figures_fails_on_a_missing_figure(skip):
    with pytest.raises(BenchError, match=skip):
        delay_trim.figures(deck_log(23.4, skip=skip), "test_code0", 1.8, 27.0, 0)


def test_figures_fails_on_a_garbled_figure():
    with pytest.raises(BenchError, match="t3_ns"):
        delay_trim.figures(deck_log(23.4, garble="t3_ns"), "test_code0", 1.8, 27.0, 0)


def test_figures_fails_on_a_figure_printed_twice():
    text = deck_log(23.4) + "t3_ns = 2.5e+01\n"
    with pytest.raises(BenchError, match="2 times"):
        delay_trim.figures(text, "test_code0", 1.8, 27.0, 0)


@pytest.mark.parametrize("supply, temperature, code", [(1.62, 27, 0), (1.8, -20, 0), (1.8, 27, 1)])
def test_figures_fails_on_another_condition(supply, temperature, code):
    with pytest.raises(BenchError, match="ran at"):
        delay_trim.figures(deck_log(23.4, supply, temperature, code), "test_code0", 1.8, 27.0, 0)


def test_figures_fails_without_the_temperature_line():
    text = "\n".join(line for line in deck_log(23.4).splitlines() if not line.startswith("Doing analysis"))
    with pytest.raises(BenchError, match="temperature"):
        delay_trim.figures(text, "test_code0", 1.8, 27.0, 0)


def test_figures_fails_without_the_condition_line():
    text = "\n".join(line for line in deck_log(23.4).splitlines() if not line.startswith("condition"))
    with pytest.raises(BenchError, match="condition"):
        delay_trim.figures(text, "test_code0", 1.8, 27.0, 0)


# whole search

def test_search_picks_at_test_and_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    corner = [value * 1.5 for value in RISING]
    runner = CannedRunner(RISING, corner)
    trim = delay_trim.search(runner)
    assert trim.code == 3
    assert trim.t3_test_ns == pytest.approx(22.0)
    assert trim.t3_corner_ns == pytest.approx(33.0)
    assert [name for name, _ in runner.runs] == [f"test_code{code}" for code in range(8)] + [f"corner_code{code}" for code in range(8)]
    assert runner.runs[0][1] == {"supply": "1.8", "temperature": "27", "code": 0}
    assert runner.runs[15][1] == {"supply": "1.62", "temperature": "-20", "code": 7}


def test_search_fails_when_no_code_reaches_22_ns(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(BenchError, match="no trim code"):
        delay_trim.search(CannedRunner([value / 2 for value in RISING], RISING))


@pytest.mark.parametrize("value", [None, "", "hot"])
def test_search_fails_without_the_corner_temperature(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        delay_trim.search(CannedRunner(RISING, RISING))


def test_search_picks_on_the_shorter_of_the_first_and_in_loop_t3(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    loop = [value - 0.5 for value in RISING]
    trim = delay_trim.search(CannedRunner(RISING, RISING, loop, loop))
    assert trim.code == 4
    assert trim.t3_test_ns == pytest.approx(24.0)
    assert trim.t3_loop_test_ns == pytest.approx(23.5)
    assert trim.t3_loop_corner_ns == pytest.approx(23.5)


def test_corner_figure_needs_the_corner_run():
    trim = delay_trim.search(CannedRunner(RISING, RISING), corner=False)
    assert trim.t3_test_ns == pytest.approx(22.0)
    assert trim.t3_loop_test_ns == pytest.approx(22.0)
    with pytest.raises(BenchError, match="corner"):
        trim.t3_corner_ns
    with pytest.raises(BenchError, match="corner"):
        trim.t3_loop_corner_ns


def test_report_prints_the_figures_of_the_chosen_code(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    corner = RISING[:4] + [21.0] + RISING[5:]
    delay_trim.report(delay_trim.search(CannedRunner(RISING, corner)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "3"
    assert float(printed["t3_test_ns"]) == pytest.approx(22.0)
    assert float(printed["t3_corner_ns"]) == pytest.approx(22.0)
    assert float(printed["step_max_pct"]) == pytest.approx(100 * 5 / 21, abs=1e-3)
    assert printed["monotonic"] == "0"
    assert float(printed["delay_power_uw"]) == pytest.approx(1.44)
    assert float(printed["energy_fj"]) == pytest.approx(136.5)


def test_report_prints_the_in_loop_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    corner = [value * 1.5 for value in RISING]
    corner_loop = [value * 1.53 for value in RISING]
    printed = report_of(capsys, CannedRunner(RISING, corner, RISING, corner_loop))
    assert float(printed["t3_loop_test_ns"]) == pytest.approx(22.0)
    assert float(printed["t3_loop_corner_ns"]) == pytest.approx(33.66)
    assert float(printed["memory_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert printed["monotonic"] == "1"


def test_report_judges_order_and_steps_on_the_in_loop_t3(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    corner_loop = RISING[:5] + [23.0] + RISING[6:]
    printed = report_of(capsys, CannedRunner(RISING, RISING, RISING, corner_loop))
    assert printed["monotonic"] == "0"
    assert float(printed["step_max_pct"]) == pytest.approx(100 * 5 / 23, abs=1e-3)

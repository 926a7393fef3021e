"""Detect-and-skip charge model on cases worked by hand"""

import json
from pathlib import Path

import numpy as np
import pytest

from mellow_sar import das_bench, das_model

CASES = Path(__file__).parent / "cases"
CASE_FILES = ["cmcr_2bit.json", "cmcr_3bit.json", "split_3bit.json", "split_3bit_loaded.json",
              "split_4bit_loaded.json"]


def converted(name):
    form, inputs, case = das_model.load_case(CASES / name)
    return das_model.convert(form, inputs, trace=True), case


@pytest.mark.parametrize("name", CASE_FILES)
def test_codes_match_the_hand_worked_case(name):
    result, case = converted(name)
    assert result.codes.tolist() == case["codes"]


@pytest.mark.parametrize("name", CASE_FILES)
def test_plates_and_charges_after_each_step(name):
    result, case = converted(name)
    column = case["trace_of"]
    assert [event["step"] for event in result.trace] == [event["step"] for event in case["trace"]]
    for found, expected in zip(result.trace, case["trace"]):
        for kind in ("top", "charge"):
            for node, value in expected.get(kind, {}).items():
                assert found[kind][node][column] == pytest.approx(value, abs=1e-9), (found["step"], kind, node)


@pytest.mark.parametrize("name", [name for name in CASE_FILES if "energy_fj" in json.loads((CASES / name).read_text())])
def test_reference_energy_signed_and_sourced(name):
    result, case = converted(name)
    assert result.signed_fj.tolist() == pytest.approx(case["energy_fj"]["signed"], abs=1e-9)
    assert result.sourced_fj.tolist() == pytest.approx(case["energy_fj"]["sourced"], abs=1e-9)


def test_split_without_load_gives_the_joined_codes():
    groups = das_model.unit_groups(3)
    joined = das_model.cmcr(groups, das_model.both(1.0), das_model.both(0.0), 3)
    split, inputs, _ = das_model.load_case(CASES / "split_3bit.json")
    dense = das_model.sweep(2400)
    assert np.array_equal(das_model.convert(split, dense).codes, das_model.convert(joined, dense).codes)


def test_ten_bit_split_without_load_gives_the_joined_codes_and_energy():
    groups = das_model.unit_groups(10, 5.7)
    unit = das_model.both(5.7)
    joined = das_model.cmcr(groups, unit, das_model.both(0.0), 10)
    split = das_model.split(groups, unit, {}, 10)
    dense = das_model.sweep(20480)
    joined_result = das_model.convert(joined, dense)
    split_result = das_model.convert(split, dense)
    assert np.array_equal(split_result.codes, joined_result.codes)
    assert np.array_equal(joined_result.codes, np.arange(20480) // 20)
    assert split_result.signed_fj.mean() == pytest.approx(joined_result.signed_fj.mean(), rel=2e-3)

    # The joined array draws about 170 Cu Vref^2 a conversion (review U8)
    assert joined_result.signed_fj.mean() / (5.7 * 1.2**2) == pytest.approx(170, abs=1.5)


def test_load_on_b_alone_loses_the_named_codes():
    form, _, case = das_model.load_case(CASES / "split_4bit_loaded.json")
    codes = das_model.convert(form, das_model.sweep(case["sweep"]["count"])).codes
    found = das_model.linearity(codes, form.bits)
    assert found.missing_codes == case["sweep"]["missing_codes"]
    assert 11 in found.missing_codes


def test_equal_load_on_both_halves_keeps_every_code():
    groups = das_model.unit_groups(4)
    loads = {(dac, side): 4.0 for dac in "AB" for side in das_model.SIDES}
    form = das_model.split(groups, das_model.both(1.0), loads, 4, last_alone=2)
    found = das_model.linearity(das_model.convert(form, das_model.sweep(1600)).codes, 4)
    assert found.missing_codes == [] and found.peak_dnl_lsb < 0.02


def test_redundant_decision_recovers_what_the_load_costs():
    groups = das_model.unit_groups(10, 5.7)
    unit = das_model.both(5.7)
    load = {("B", side): 29.0 for side in das_model.SIDES}
    plain = das_model.evaluate(das_model.split(groups, unit, load, 10), 20480)
    redundant = das_model.evaluate(das_model.split(groups, unit, load, 10, last_alone=3,
                                                   redundant=das_model.both(8 * 5.7), redundant_weight=8), 20480)
    assert plain.missing_codes > 100 and plain.peak_dnl_lsb > 4
    assert redundant.missing_codes == 0 and redundant.peak_dnl_lsb < 0.1


def test_linearity_counts_widths_between_the_end_codes():
    codes = np.repeat(np.arange(8), [50, 10, 10, 20, 0, 10, 10, 50])
    found = das_model.linearity(codes, 3)
    assert found.missing_codes == [4]
    assert found.peak_dnl_lsb == pytest.approx(1.0)


def test_a_missing_case_file_names_itself(tmp_path):
    with pytest.raises(das_model.CaseError, match="does not exist"):
        das_model.load_case(tmp_path / "absent.json")


@pytest.mark.parametrize("text, message", [
    ('{"bits": 3, "form": "cmcr", "inputs": [0.5]', "not valid JSON"),
    ('{"bits": 3, "form": "cmcr"}', "has no 'inputs'"),
    ('{"bits": 1, "form": "cmcr", "inputs": [0.5]}', "gives bits"),
    ('{"bits": 3, "form": "joined", "inputs": [0.5]}', "unknown form"),
])
def test_a_garbled_case_file_fails_clearly(tmp_path, text, message):
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(das_model.CaseError, match=message):
        das_model.load_case(path)


def test_comparator_chord_of_a_flat_and_a_sloped_load():
    flat = np.full(5, 18.0)
    assert das_bench.chord(flat, np.array([0.3, 0.9, 1.5])) == pytest.approx([18.0, 18.0, 18.0])
    sloped = np.array([20.0, 19.0, 18.0, 17.0, 16.0])
    assert das_bench.chord(sloped, np.array([0.3, 1.5])) == pytest.approx([19.0, 17.0])


class CannedRunner:
    def __init__(self, text):
        self.text = text

    def simulate(self, deck, name, parameters=None):
        return self.text


def comparator_log(skip=None):
    lines = []
    for side in das_model.SIDES:
        for level in das_bench.PLATE_LEVELS_MV:
            name = f"precharge_in{side}_ff_{level}"
            if name != skip:
                lines.append(f"{name} = 18.5")
        lines.append(f"evaluation_in{side}_ff = 34.8")
    return "\n".join(lines)


def test_comparator_capacitance_reads_both_phases():
    precharge, evaluation = das_bench.comparator_capacitance(CannedRunner(comparator_log()))
    assert precharge["n"].tolist() == [18.5] * 5 and evaluation["p"] == 34.8


def test_comparator_capacitance_needs_every_level():
    with pytest.raises(das_bench.BenchError, match="precharge_inn_ff_1200"):
        das_bench.comparator_capacitance(CannedRunner(comparator_log(skip="precharge_inn_ff_1200")))


def test_power_change_counts_additions_against_the_saving():
    change, added, saved = das_bench.power_change("paper", 0.99)
    assert saved == pytest.approx(0.025)
    assert added == pytest.approx(sum(das_bench.split_additions().values()))
    assert das_bench.split_additions()["switch_cells"] == pytest.approx(16 * 3.4 / 18)
    assert change == pytest.approx(added - saved)

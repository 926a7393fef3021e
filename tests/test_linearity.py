"""Best-fit code error on conversions with a known answer"""

import numpy as np
import pytest

from mellow_sar import linearity

VOLTS = np.array([-1.128, -0.85, -0.52, -0.14, 0.08, 0.43, 0.77, 1.128])


def codes_of(volts, gain=1.0, offset=0.0):
    return np.clip(np.floor(volts * gain / linearity.LSB_V + 512 + offset), 0, 1023)


def test_ideal_converter_has_only_quantisation_error():
    fit = linearity.best_fit(VOLTS, codes_of(VOLTS))
    assert fit.code_error_lsb <= 0.5
    assert abs(fit.offset_lsb) < 0.3
    assert abs(fit.gain_error_pct) < 0.1


def test_offset_has_its_sign():
    assert linearity.best_fit(VOLTS, codes_of(VOLTS, offset=3)).offset_lsb == pytest.approx(3, abs=0.3)
    assert linearity.best_fit(VOLTS, codes_of(VOLTS, offset=-3)).offset_lsb == pytest.approx(-3, abs=0.3)


def test_gain_error_in_percent():
    assert linearity.best_fit(VOLTS, codes_of(VOLTS, gain=0.96)).gain_error_pct == pytest.approx(-4, abs=0.1)


def test_fit_removes_offset_and_gain():
    assert linearity.best_fit(VOLTS, codes_of(VOLTS, gain=0.96, offset=5)).code_error_lsb < 0.8


@pytest.mark.parametrize("moved", [1, 6])
def test_worst_error_found_wherever_it_is(moved):
    codes = codes_of(VOLTS)
    codes[moved] += 4
    other = 7 - moved
    codes[other] -= 2
    fit = linearity.best_fit(VOLTS, codes)
    assert fit.worst_index == moved
    assert 2.5 < fit.code_error_lsb < 4.0


def test_ideal_code_centre():
    assert linearity.ideal_code(0.0) == pytest.approx(511.5)
    assert linearity.ideal_code(linearity.LSB_V) == pytest.approx(512.5)


@pytest.mark.parametrize("codes", [
    [512, 513, 1024, 515, 516, 517, 518, 519],
    [512, 513, -1, 515, 516, 517, 518, 519],
    [512, 513, 514.5, 515, 516, 517, 518, 519],
    [512, 513, np.nan, 515, 516, 517, 518, 519],
    [512, 513, 514],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(linearity.RecordError):
        linearity.best_fit(VOLTS, codes)


def test_too_few_points_fail():
    with pytest.raises(linearity.RecordError):
        linearity.best_fit(VOLTS[:2], codes_of(VOLTS[:2]))

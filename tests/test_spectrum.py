"""Spectrum measurements on records with a known answer"""

import numpy as np
import pytest

from mellow_sar import spectrum

LENGTH = 64
CYCLES = 31


def tone(amplitude=0.5, harmonics=(), length=LENGTH, cycles=CYCLES):
    index = np.arange(length)
    record = 0.9 + amplitude * np.sin(2 * np.pi * cycles * index / length)
    for order, relative in harmonics:
        record += amplitude * relative * np.sin(2 * np.pi * order * cycles * index / length + 0.3)
    return record


def test_sfdr_of_one_third_harmonic():
    assert spectrum.sfdr_db(tone(harmonics=[(3, 1e-3)])) == pytest.approx(60.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert spectrum.sfdr_db(tone(harmonics=[(2, 1e-4)]) + 0.4) == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("second, third, expected", [(1e-3, 3e-4, 60.0), (3e-4, 1e-3, 60.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(second, third, expected):
    assert spectrum.sfdr_db(tone(harmonics=[(2, second), (3, third)])) == pytest.approx(expected, abs=0.01)


def test_sndr_sums_every_spur():
    measured = spectrum.sndr_db(tone(harmonics=[(2, 1e-3), (3, 1e-3)]))
    assert measured == pytest.approx(-10 * np.log10(2e-6), abs=0.01)


def test_thd_is_negative_below_the_tone():
    assert spectrum.thd_db(tone(harmonics=[(5, 1e-2)])) == pytest.approx(-40.0, abs=0.01)


def test_folded_harmonic_bins():
    assert spectrum.harmonic_bins(31, 64, 3) == [2, 29]


def test_short_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sfdr_db([0.1, 0.2, 0.3])


def test_record_with_nan_fails():
    record = tone()
    record[5] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.sfdr_db(record)


def test_flat_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sfdr_db(np.full(LENGTH, 0.9))

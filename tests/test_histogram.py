"""Code density linearity on converters with a known answer"""

import numpy as np
import pytest

from mellow_sar import histogram, spectrum

SINE_LENGTH = 2**16
SINE_CYCLES = 1021


def ideal_levels():
    # Transition into code k sits at k - 512 LSB, at index k - 1
    return np.arange(1, 1024) - 512.0


def convert(inputs, levels):
    return np.searchsorted(levels, inputs, side="right")


def ramp(levels, per_lsb=200):
    return convert((np.arange(-513 * per_lsb, 513 * per_lsb) + 0.5) / per_lsb, levels)


def sine(levels, amplitude=530.0, offset=0.0):
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_LENGTH) / SINE_LENGTH
    return convert(offset + amplitude * np.sin(phase), levels)


def linearity(kind, codes):
    return histogram.ramp_linearity(codes) if kind == "ramp" else histogram.sine_linearity(codes)


def write(path, lines):
    path.write_text("\n".join(str(line) for line in lines) + "\n")
    return path


def test_ideal_converter_ramp():
    result = histogram.ramp_linearity(ramp(ideal_levels()))
    assert result.peak_dnl_lsb < 0.01
    assert result.peak_inl_lsb < 0.01
    assert result.missing_codes == []
    assert np.isnan(result.dnl_lsb[[0, 1023]]).all()


def test_ideal_converter_sine():
    result = histogram.sine_linearity(sine(ideal_levels(), offset=3.0))
    assert result.peak_dnl_lsb < 0.1
    assert result.peak_inl_lsb < 0.05
    assert result.missing_codes == []
    assert result.amplitude_lsb == pytest.approx(530, abs=0.1)
    assert result.offset_lsb == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("kind", ["ramp", "sine"])
def test_missing_code(kind):
    levels = ideal_levels()
    levels[600] = levels[599]
    result = linearity(kind, ramp(levels) if kind == "ramp" else sine(levels))
    assert result.dnl_lsb[600] == -1
    assert result.missing_codes == [600]
    assert result.dnl_lsb[601] == pytest.approx(1, abs=0.1)


@pytest.mark.parametrize("kind", ["ramp", "sine"])
def test_wide_code(kind):
    levels = ideal_levels()
    levels[400] += 0.5
    result = linearity(kind, ramp(levels) if kind == "ramp" else sine(levels))
    assert result.dnl_lsb[400] == pytest.approx(0.5, abs=0.1)
    assert result.dnl_lsb[401] == pytest.approx(-0.5, abs=0.1)
    assert result.dnl_lsb[[399, 402]] == pytest.approx([0, 0], abs=0.1)
    assert result.inl_lsb[401] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("kind", ["ramp", "sine"])
@pytest.mark.parametrize("bow", [2.0, -1.5])
def test_inl_bow(kind, bow):
    levels = ideal_levels()
    levels += bow * (1 - (levels / 512) ** 2)
    result = linearity(kind, ramp(levels) if kind == "ramp" else sine(levels))
    assert result.inl_lsb[512] == pytest.approx(bow, abs=0.05)
    assert result.peak_inl_lsb == pytest.approx(abs(bow), abs=0.05)
    assert result.peak_dnl_lsb < 0.1


@pytest.mark.parametrize("low, high", [(0.9, -0.6), (-0.6, 0.9), (-0.9, 0.6), (0.6, -0.9)])
def test_peak_dnl_is_the_largest_magnitude(low, high):
    levels = ideal_levels()
    levels[300:] += low
    levels[700:] += high
    result = histogram.ramp_linearity(ramp(levels))
    assert result.peak_dnl_lsb == pytest.approx(0.9, abs=0.01)
    assert result.worst_dnl_code == (300 if abs(low) > abs(high) else 700)


@pytest.mark.parametrize("low, high", [(0.9, -0.6), (-0.6, 0.9), (-0.9, 0.6), (0.6, -0.9)])
def test_peak_inl_is_the_largest_magnitude(low, high):
    levels = ideal_levels()
    levels[299] += low
    levels[699] += high
    result = histogram.ramp_linearity(ramp(levels))
    assert result.inl_lsb[[300, 700]] == pytest.approx([low, high], abs=0.01)
    assert result.peak_inl_lsb == pytest.approx(0.9, abs=0.01)
    assert result.worst_inl_code == (300 if abs(low) > abs(high) else 700)


def test_third_harmonic_read_back(tmp_path):
    phase = 2 * np.pi * 127 * np.arange(4096) / 4096
    inputs = 500 * (np.sin(phase) + 1e-3 * np.sin(3 * phase + 0.3))
    codes = histogram.read_codes(write(tmp_path / "codes.txt", convert(inputs, ideal_levels())))
    assert spectrum.sfdr_db(codes) == pytest.approx(60, abs=0.5)
    quantisation = 1 / 12 / (500**2 / 2)
    assert spectrum.sndr_db(codes) == pytest.approx(-10 * np.log10(1e-6 + quantisation), abs=0.5)


def test_reader_allows_a_blank_last_line(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n1023\n\n")
    assert histogram.read_codes(path).tolist() == [0, 512, 1023]


@pytest.mark.parametrize("text, words", [
    ("", "no codes"),
    ("\n\n", "no codes"),
    ("512\n5l3\n514\n", "line 2"),
    ("512\n513.0\n", "line 2"),
    ("512\n\n514\n", "line 2"),
    ("512\n1024\n", "line 2"),
    ("-1\n512\n", "line 1"),
])
def test_garbled_record_fails(tmp_path, text, words):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(histogram.RecordError, match=words) as raised:
        histogram.read_codes(path)
    assert str(path) in str(raised.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(histogram.RecordError, match="absent.txt"):
        histogram.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", ["ramp", "sine"])
def test_short_record_fails(kind):
    with pytest.raises(histogram.RecordError, match="hits a code"):
        linearity(kind, np.arange(100, 400))


def test_record_of_two_codes_fails():
    with pytest.raises(histogram.RecordError):
        histogram.ramp_linearity([511] * 50 + [512] * 50)

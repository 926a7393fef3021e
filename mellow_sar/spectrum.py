"""Coherent spectrum of a sampled record"""

import numpy as np


class RecordError(ValueError):
    """A record that can't give a spectrum."""


def coherent_bin(record):
    """Return the FFT bin of the strongest tone, which must be a coherent one."""
    record = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    return int(np.argmax(power[1:]) + 1)


def tone_power(record):
    """Return (power of each bin, the signal bin) of a coherent record with no window."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise RecordError(f"a record needs at least 8 samples, not {record.size}")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a sample that is not a number")
    spectrum = np.fft.rfft(record) / len(record)
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if len(record) % 2 == 0:
        power[-1] /= 2
    signal = coherent_bin(record)
    if power[signal] <= 0:
        raise RecordError("the record holds no tone")
    return power, signal


def harmonic_bins(signal, length, count):
    """Return the bins that the harmonics 2 to count fold into."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * signal) % length
        bins.append(min(folded, length - folded))
    return bins


def sfdr_db(record):
    """Return the spurious-free dynamic range: the tone over the largest other bin, DC left out."""
    power, signal = tone_power(record)
    others = np.delete(power, [0, signal])
    spur = others.max()
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(power[signal] / spur))


def sndr_db(record):
    """Return the signal over everything else but DC."""
    power, signal = tone_power(record)
    rest = power[1:].sum() - power[signal]
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(power[signal] / rest))


def thd_db(record, count=7):
    """Return the harmonics 2 to count over the tone."""
    power, signal = tone_power(record)
    bins = [b for b in harmonic_bins(signal, len(record), count) if b not in (0, signal)]
    return float(10 * np.log10(power[bins].sum() / power[signal]))

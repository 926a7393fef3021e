"""Code density linearity"""

import dataclasses
import pathlib

import numpy as np

BITS = 10
CODES = 2**BITS
MID_CODE = 2 ** (BITS - 1)
MIN_HITS_PER_CODE = 4


class RecordError(ValueError):
    """A record of codes that can't be judged."""


@dataclasses.dataclass
class Linearity:
    """DNL and end-point INL in LSB, indexed by code; NaN for the two end codes and codes outside the record."""

    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    missing_codes: list
    amplitude_lsb: float = None
    offset_lsb: float = None

    @property
    def peak_dnl_lsb(self):
        return float(np.nanmax(np.abs(self.dnl_lsb)))

    @property
    def peak_inl_lsb(self):
        return float(np.nanmax(np.abs(self.inl_lsb)))

    @property
    def worst_dnl_code(self):
        return int(np.nanargmax(np.abs(self.dnl_lsb)))

    @property
    def worst_inl_code(self):
        return int(np.nanargmax(np.abs(self.inl_lsb)))


def read_codes(path):
    """Return the codes of a record file, one integer a line."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: can't read the record ({error.strerror})") from error

    # Allow blank lines at the end only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{path}: the record holds no codes")

    codes = np.empty(len(lines), dtype=int)
    for number, line in enumerate(lines, start=1):
        try:
            code = int(line.strip())
        except ValueError:
            raise RecordError(f"{path}, line {number}: {line!r} is not an integer code") from None
        if not 0 <= code < CODES:
            raise RecordError(f"{path}, line {number}: code {code} lies outside 0 to {CODES - 1}")
        codes[number - 1] = code
    return codes


def code_counts(codes):
    """Return (hits of each code, lowest code, highest code) of a record long enough to judge."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise RecordError("the record holds no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise RecordError("a code is not a whole number")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise RecordError(f"a code lies outside 0 to {CODES - 1}")

    first, last = int(codes.min()), int(codes.max())
    span = last - first + 1
    if span < 3:
        raise RecordError(f"the record spans {span} codes, which leaves no code between the end codes")
    if codes.size < MIN_HITS_PER_CODE * span:
        raise RecordError(f"{codes.size} samples over {span} codes is fewer than "
                          f"{MIN_HITS_PER_CODE} hits a code")
    return np.bincount(codes, minlength=CODES), first, last


def from_transitions(levels, first, last):
    """Return DNL and INL from the transition levels into codes first + 1 to last, in any unit.

    The LSB is the end-point one, so the INL of a code is the error of its lower transition
    from the line through the lower transition of code first + 1 and that of code last.
    """
    levels = np.asarray(levels, dtype=float)
    inner = np.arange(first + 1, last)
    lsb = (levels[-1] - levels[0]) / len(inner)
    if not lsb > 0:
        raise RecordError(f"no code between {first} and {last} was hit")

    dnl = np.full(CODES, np.nan)
    inl = np.full(CODES, np.nan)
    dnl[inner] = np.diff(levels) / lsb - 1
    inl[inner] = (levels[:-1] - levels[0]) / lsb - np.arange(len(inner))
    return dnl, inl, lsb


def ramp_linearity(codes):
    """Return the DNL and INL of a record of a ramp, whose input density is uniform."""
    counts, first, last = code_counts(codes)
    levels = np.cumsum(counts)[first:last]
    dnl, inl, _ = from_transitions(levels, first, last)
    missing = [int(code) for code in np.flatnonzero(counts[first + 1:last] == 0) + first + 1]
    return Linearity(dnl_lsb=dnl, inl_lsb=inl, missing_codes=missing)


def sine_linearity(codes):
    """Return the DNL and INL of a record of a whole number of sine periods.

    Transition levels come from the cumulative count by the cosine law, on a sine of unit
    amplitude. The end-point line then gives the amplitude, and the offset of the sine's
    centre from the transition into code 512, both in LSB.
    """
    counts, first, last = code_counts(codes)
    total = counts.sum()
    levels = -np.cos(np.pi * np.cumsum(counts)[first:last] / total)
    dnl, inl, lsb = from_transitions(levels, first, last)
    missing = [int(code) for code in np.flatnonzero(counts[first + 1:last] == 0) + first + 1]
    offset = first + 1 - levels[0] / lsb - MID_CODE
    return Linearity(dnl_lsb=dnl, inl_lsb=inl, missing_codes=missing,
                     amplitude_lsb=float(1 / lsb), offset_lsb=float(offset))

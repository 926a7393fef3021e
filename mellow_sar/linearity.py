"""Static linearity of converted DC inputs"""

import dataclasses

import numpy as np

BITS = 10
FULL_SCALE_V = 2.4
LSB_V = FULL_SCALE_V / 2**BITS
MID_CODE = 2 ** (BITS - 1)


class RecordError(ValueError):
    """Conversions that can't be judged."""


@dataclasses.dataclass
class Fit:
    """Best-fit line of code against input, in LSB."""

    offset_lsb: float
    gain_error_pct: float
    errors_lsb: np.ndarray

    @property
    def code_error_lsb(self):
        return float(np.max(np.abs(self.errors_lsb)))

    @property
    def worst_index(self):
        return int(np.argmax(np.abs(self.errors_lsb)))


def ideal_code(volts):
    """Return the ideal code, as a real number, of a differential input in volts.

    Code c spans inputs from (c - 512) LSB to (c - 511) LSB, so its centre sits at c - 511.5 LSB.
    """
    return np.asarray(volts, dtype=float) / LSB_V + MID_CODE - 0.5


def best_fit(volts, codes):
    """Fit code = a + b ideal_code(volts) by least squares, and return offset, gain error and residues."""
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.shape != codes.shape or volts.ndim != 1:
        raise RecordError(f"inputs and codes differ in shape: {volts.shape} and {codes.shape}")
    if len(volts) < 3:
        raise RecordError(f"a line through {len(volts)} points leaves nothing to judge")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise RecordError("an input or code is not a number")
    if np.any(codes < 0) or np.any(codes > 2**BITS - 1) or np.any(codes != np.round(codes)):
        raise RecordError(f"a code lies outside 0 to {2**BITS - 1} or is not whole: {codes.tolist()}")
    if np.ptp(volts) == 0:
        raise RecordError("every input is the same")
    ideal = ideal_code(volts)
    slope, intercept = np.polyfit(ideal - (MID_CODE - 0.5), codes, 1)
    fitted = intercept + slope * (ideal - (MID_CODE - 0.5))
    return Fit(offset_lsb=float(intercept - (MID_CODE - 0.5)), gain_error_pct=float((slope - 1) * 100),
               errors_lsb=codes - fitted)

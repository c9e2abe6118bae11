"""Settled-level error of the ramp against the ideal accumulated code."""

from dataclasses import dataclass

import numpy as np

from .sequence import MID_CODE
from .waveform import MeasurementError

NOMINAL_LSB = 1.10e-3
GAIN_WINDOW = 0.20


@dataclass
class RampError:
    error_lsb: float      # worst absolute error
    worst_code: int       # the ideal code where it occurs
    lsb: float            # fitted gain in volts per code, or the nominal one
    fitted: bool          # False when the fitted gain fell outside the window


def ramp_error(levels, codes, reference=None):
    """Worst settled-level error in LSB, with one fitted gain.

    levels are the settled output levels and codes the ideal accumulated codes
    at the same edges. The reference level is that of mid-code; by default the
    first level, which must then be at mid-code. The gain is the least-squares
    fit of the level changes to the code changes and must lie within 20% of
    1.10 mV; otherwise the error is taken with the nominal gain.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != codes.shape or levels.size < 3:
        raise MeasurementError("ramp levels and codes must be equal lists of three or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise MeasurementError("ramp levels or codes hold NaN")
    if reference is None:
        if codes[0] != MID_CODE:
            raise MeasurementError("the first ramp level must be at mid-code to serve as reference")
        reference = levels[0]

    change = levels - reference
    offset = codes - MID_CODE
    if not np.any(offset):
        raise MeasurementError("ramp codes never leave mid-code")
    lsb = float(np.dot(change, offset) / np.dot(offset, offset))
    fitted = abs(lsb / NOMINAL_LSB - 1) <= GAIN_WINDOW
    if not fitted:
        lsb = NOMINAL_LSB

    error = change / lsb - offset
    worst = int(np.argmax(np.abs(error)))
    return RampError(float(abs(error[worst])), int(codes[worst]), lsb, fitted)

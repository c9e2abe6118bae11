"""Production trim of the integrating capacitor from the two step slopes.

With the leak off, the DAC steps +16 codes for four clocks from mid-code,
idles four clocks, steps -16 codes for four clocks and idles four more. Each
slope is the settled change over 64 codes. The capacitor code is set from the
mean of the two slopes, and the slopes are measured again at that code.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sequence import trim_sequence
from .waveform import MeasurementError, read_table, settled_levels

TARGET_SLOPE = 1.10e-3    # volts per code
FIXED_CAP = 8.5e-12
UNIT_CAP = 96.8e-15
CODES = 32
NOMINAL_CODE = 16
PHASE_CODES = 64          # 16 codes for four clocks
SIGN_MISMATCH = 0.10      # larger differences between the two slopes are faults


class TrimError(RuntimeError):
    """The part cannot be trimmed, or the measurement is faulty."""


@dataclass
class Slopes:
    rising: float     # volts per code during the +16 phase
    falling: float    # volts per code during the -16 phase

    @property
    def mean(self):
        return (self.rising + self.falling) / 2

    def error_pct(self):
        """The worse of the two slopes' errors against the target, in percent."""
        return max(abs(self.rising / TARGET_SLOPE - 1), abs(self.falling / TARGET_SLOPE - 1)) * 100


@dataclass
class TrimResult:
    code: int
    untrimmed: Slopes   # at the starting code
    trimmed: Slopes     # measured again at the chosen code


def capacitance(code):
    return FIXED_CAP + code * UNIT_CAP


def slopes_from_levels(levels):
    """Slopes from the settled levels before, between and after the two phases."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (3,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"expected three finite settled levels, got {levels!r}")
    start, top, end = levels
    rising = (top - start) / PHASE_CODES
    falling = (top - end) / PHASE_CODES
    if rising <= 0:
        raise TrimError(f"the +16 phase moved the output by {top - start:.4g} V: step sign swapped or no step")
    if falling <= 0:
        raise TrimError(f"the -16 phase moved the output by {end - top:.4g} V: step sign swapped or no step")
    if abs(rising / falling - 1) > SIGN_MISMATCH:
        raise TrimError(
            f"rising slope {rising * 1e3:.4f} mV and falling slope {falling * 1e3:.4f} mV per code "
            f"differ by more than {SIGN_MISMATCH:.0%}: a step of one sign is wrong in size")
    return Slopes(rising, falling)


def waveform_levels(waveform):
    """Settled levels of one trim measurement, from a wrdata file or a (time, volts) pair."""
    if isinstance(waveform, (str, Path)):
        time, (volts,) = read_table(waveform, 1)
    else:
        time, volts = waveform
    sequence = trim_sequence()
    return settled_levels(time, volts, [edge for edge, _ in sequence.points])


def code_for(slopes, code):
    """Capacitor code that brings the mean slope to the target."""
    needed = capacitance(code) * slopes.mean / TARGET_SLOPE
    exact = (needed - FIXED_CAP) / UNIT_CAP
    chosen = int(round(exact))
    if not 0 <= chosen < CODES:
        raise TrimError(
            f"mean slope {slopes.mean * 1e3:.4f} mV per code at code {code} needs code {exact:.1f}, "
            f"beyond the bank of 0 to {CODES - 1}")
    return chosen


def trim(measure, start_code=NOMINAL_CODE):
    """Run the trim with measure(code), which returns one trim measurement's waveform."""
    untrimmed = slopes_from_levels(waveform_levels(measure(start_code)))
    code = code_for(untrimmed, start_code)
    trimmed = slopes_from_levels(waveform_levels(measure(code)))
    return TrimResult(code, untrimmed, trimmed)

"""Wake-up time from the settled size of full-scale steps after power-up."""

from dataclasses import dataclass

import numpy as np

from .ramp import GAIN_WINDOW, NOMINAL_LSB
from .waveform import MeasurementError

GAIN_STEPS = 4


@dataclass
class WakeUp:
    time: float | None    # None when the last step is still off
    errors: list          # error of each step in LSB
    lsb: float            # volts per code, fitted on the last GAIN_STEPS steps


def wake_up(levels, codes, times, tolerance=1.0):
    """Instant of the first step whose settled size, and that of every later step, is right.

    levels are the settled output levels at the judged edges and codes the
    ideal accumulated codes there; the first pair is the level before the
    first step. times holds the instant of each step. The gain is fitted on
    the last GAIN_STEPS steps, which must then lie within 20% of 1.10 mV, so
    that the trim's gain error is not taken for a start-up error.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    times = np.asarray(times, dtype=float)
    if levels.ndim != 1 or levels.shape != codes.shape or times.shape != (levels.size - 1,):
        raise MeasurementError("wake-up needs equal levels and codes and one instant per step")
    if levels.size <= GAIN_STEPS + 1:
        raise MeasurementError(f"wake-up needs more than {GAIN_STEPS} steps")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes)) and np.all(np.isfinite(times))):
        raise MeasurementError("wake-up levels, codes or instants hold NaN")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("step instants must increase")

    sizes = np.diff(levels)
    ideal = np.diff(codes)
    if np.any(ideal == 0):
        raise MeasurementError("every judged step must change the code")
    last = slice(-GAIN_STEPS, None)
    lsb = float(np.dot(sizes[last], ideal[last]) / np.dot(ideal[last], ideal[last]))
    if abs(lsb / NOMINAL_LSB - 1) > GAIN_WINDOW:
        raise MeasurementError(f"gain of the last steps, {lsb * 1e3:.4f} mV, is not within 20% of 1.10 mV")

    errors = sizes / lsb - ideal
    wrong = np.flatnonzero(np.abs(errors) > tolerance)
    if wrong.size == 0:
        time = float(times[0])
    elif wrong[-1] == errors.size - 1:
        time = None
    else:
        time = float(times[wrong[-1] + 1])
    return WakeUp(time, [float(error) for error in errors], lsb)

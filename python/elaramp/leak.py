"""Damped-integration corner from the output's decay after a step."""

import math

import numpy as np

from .waveform import MeasurementError


def decay_corner(times, levels, baseline):
    """Corner frequency 1/(2 pi tau) of levels decaying exponentially to baseline.

    The levels are settled samples after the step, all on one side of the
    baseline; tau is fitted to the logarithm of their distance from it.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if times.shape != levels.shape or times.size < 3:
        raise MeasurementError("decay needs three or more samples with times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels)) and math.isfinite(baseline)):
        raise MeasurementError("decay samples hold NaN")
    distance = (levels - baseline) * np.sign(levels[0] - baseline)
    if np.any(distance <= 0):
        raise MeasurementError("the output does not stay on one side of its baseline")
    slope, _ = np.polyfit(times, np.log(distance), 1)
    if slope >= 0:
        raise MeasurementError("the output does not decay towards its baseline")
    return -slope / (2 * math.pi)

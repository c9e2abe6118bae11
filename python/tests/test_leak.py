import math

import numpy as np
import pytest

from elaramp.leak import decay_corner
from elaramp.waveform import MeasurementError, window_mean

TIMES = np.arange(5, 45, 4) * 1e-6


def decay(corner, sign=1, baseline=0.6):
    return baseline + sign * 0.035 * np.exp(-2 * math.pi * corner * TIMES)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_corner(sign):
    assert decay_corner(TIMES, decay(3.3e3, sign), 0.6) == pytest.approx(3.3e3, rel=1e-9)


def test_factor_of_two_is_seen():
    assert decay_corner(TIMES, decay(6.6e3), 0.6) == pytest.approx(6.6e3, rel=1e-9)


def test_wrong_baseline_side_fails():
    with pytest.raises(MeasurementError):
        decay_corner(TIMES, decay(3.3e3), 0.7)


def test_growing_output_fails():
    with pytest.raises(MeasurementError):
        decay_corner(TIMES, decay(-3.3e3), 0.6)


def test_nan_and_short_input_fail():
    levels = decay(3.3e3)
    levels[3] = np.nan
    with pytest.raises(MeasurementError):
        decay_corner(TIMES, levels, 0.6)
    with pytest.raises(MeasurementError):
        decay_corner(TIMES[:2], decay(3.3e3)[:2], 0.6)


def test_window_mean_of_a_ramp_and_a_spike():
    time = np.array([0, 1e-6, 1.001e-6, 1.002e-6, 4e-6])
    current = np.array([0, 0, 1e-3, 0, 0])
    assert window_mean(time, current, 0, 4e-6) == pytest.approx(1e-3 * 2e-9 / 2 / 4e-6)
    with pytest.raises(MeasurementError):
        window_mean(time, current, 0, 5e-6)

import numpy as np
import pytest

from elaramp.spectrum import resample, tone_and_image
from elaramp.waveform import MeasurementError

PERIODS = 4
CLOCKS = 128
POINTS = 8192


def record(tone=0.125, image=0.0, image_bin=CLOCKS - PERIODS, phase=0.3):
    n = np.arange(POINTS)
    return (0.6 + tone * np.sin(2 * np.pi * PERIODS * n / POINTS)
            + image * np.sin(2 * np.pi * image_bin * n / POINTS + phase))


def test_known_image_level():
    result = tone_and_image(record(image=0.125e-3), PERIODS, CLOCKS)
    assert result.tone == pytest.approx(0.125, rel=1e-6)
    assert result.image_dbc == pytest.approx(-60.0, abs=0.01)


def test_factor_of_two_is_seen():
    one = tone_and_image(record(image=0.125e-3), PERIODS, CLOCKS).image_dbc
    two = tone_and_image(record(image=0.25e-3), PERIODS, CLOCKS).image_dbc
    assert two - one == pytest.approx(6.02, abs=0.01)


def test_image_on_the_other_side_of_the_clock_is_not_the_first_image():
    result = tone_and_image(record(image=0.125e-3, image_bin=CLOCKS + PERIODS), PERIODS, CLOCKS)
    assert result.image_dbc < -150


@pytest.mark.parametrize("samples", [
    np.full(POINTS, np.nan),
    np.zeros(4),
    np.full(POINTS, 0.6),
])
def test_bad_record_fails(samples):
    with pytest.raises(MeasurementError):
        tone_and_image(samples, PERIODS, CLOCKS)


def test_record_sampled_too_slowly_fails():
    with pytest.raises(MeasurementError):
        tone_and_image(record()[::64], PERIODS, CLOCKS)


def test_resample_needs_the_whole_window():
    time = np.linspace(0, 1e-4, 1001)
    with pytest.raises(MeasurementError):
        resample(time, np.zeros_like(time), 0, 2e-4, 100)

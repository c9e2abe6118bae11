import numpy as np
import pytest

from elaramp.wakeup import wake_up
from elaramp.waveform import MeasurementError

LSB = 1.08e-3
STEPS = [63, -63, -63, 63, 63, -63, -63, 63]
CODES = np.concatenate(([128], 128 + np.cumsum(STEPS)))
TIMES = 22.5e-6 + 8e-6 * np.arange(len(STEPS))


def levels(errors=None):
    """Settled levels for the steps, each step off by errors[k] LSB."""
    sizes = np.array(STEPS, dtype=float)
    if errors:
        for step, error in errors.items():
            sizes[step] += error
    return 0.6 + LSB * np.concatenate(([0], np.cumsum(sizes)))


def test_clean_start_wakes_at_the_first_step():
    result = wake_up(levels(), CODES, TIMES)
    assert result.time == pytest.approx(TIMES[0])
    assert result.lsb == pytest.approx(LSB)
    assert np.allclose(result.errors, 0, atol=1e-9)


def test_known_wake_up():
    result = wake_up(levels({0: -63, 1: 6.5, 2: -0.5}), CODES, TIMES)
    assert result.time == pytest.approx(TIMES[2])
    assert result.errors[0] == pytest.approx(-63)
    assert result.errors[1] == pytest.approx(6.5)


def test_half_size_step_is_caught():
    result = wake_up(levels({3: -31.5}), CODES, TIMES)
    assert result.errors[3] == pytest.approx(-31.5)
    assert result.time == pytest.approx(TIMES[4])


def test_swapped_sign_is_caught():
    result = wake_up(levels({1: 126}), CODES, TIMES)
    assert result.errors[1] == pytest.approx(126)
    assert result.time == pytest.approx(TIMES[2])


@pytest.mark.parametrize("errors", [{0: 5.0, 2: 1.5}, {0: 1.5, 2: 5.0}])
def test_later_of_two_wrong_steps_sets_the_time_in_both_orders(errors):
    assert wake_up(levels(errors), CODES, TIMES).time == pytest.approx(TIMES[3])


def test_wrong_last_step_is_not_awake():
    assert wake_up(levels({7: 1.5}), CODES, TIMES).time is None


def test_gain_far_from_nominal_fails():
    with pytest.raises(MeasurementError):
        wake_up(2 * levels(), CODES, TIMES)


def test_garbled_input_fails():
    bad = levels()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        wake_up(bad, CODES, TIMES)
    with pytest.raises(MeasurementError):
        wake_up(levels()[:-1], CODES, TIMES)
    with pytest.raises(MeasurementError):
        wake_up(levels()[:4], CODES[:4], TIMES[:3])
    with pytest.raises(MeasurementError):
        wake_up(levels(), CODES, TIMES[::-1])

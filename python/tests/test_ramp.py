import numpy as np
import pytest

from elaramp.ramp import NOMINAL_LSB, ramp_error
from elaramp.sequence import ramp_sequence
from elaramp.waveform import MeasurementError, settled_levels
from synthetic import held_waveform

SEQUENCE = ramp_sequence()
EDGES = [edge for edge, _ in SEQUENCE.points]
CODES = [code for _, code in SEQUENCE.points]


def measured(**options):
    time, volts = held_waveform(SEQUENCE, **options)
    return ramp_error(settled_levels(time, volts, EDGES), CODES)


def test_first_order_hold_through_loop_reads_under_005_lsb():
    result = measured()
    assert result.fitted
    assert result.error_lsb < 0.05
    assert result.lsb == pytest.approx(NOMINAL_LSB, rel=1e-3)


def test_bit3_at_half_size_reads_at_least_3_lsb():
    assert measured(n_bit_scale={3: 0.5}).error_lsb >= 3


def test_levels_judged_at_the_step_edge_fail():
    time, volts = held_waveform(SEQUENCE)
    early = [edge - 4 for edge in EDGES]
    assert ramp_error(settled_levels(time, volts, early), CODES).error_lsb > 1


def test_double_gain_is_not_fitted_away():
    offsets = np.array(CODES) - 128
    result = ramp_error(0.6 + 2 * NOMINAL_LSB * offsets, CODES)
    assert not result.fitted
    assert result.error_lsb == pytest.approx(128, rel=1e-6)


def test_swapped_sign_is_caught():
    result = measured(sign=-1)
    assert not result.fitted
    assert result.error_lsb > 200


def test_worst_error_is_picked_in_either_order():
    codes = [128, 130, 140, 160]
    base = 0.6 + NOMINAL_LSB * (np.array(codes) - 128)
    first = base + NOMINAL_LSB * np.array([0, 0.3, -0.6, 0])
    second = base + NOMINAL_LSB * np.array([0, -0.6, 0.3, 0])
    for levels, where in ((first, 140), (second, 130)):
        result = ramp_error(levels, codes)
        assert result.error_lsb > 0.4
        assert result.worst_code == where


@pytest.mark.parametrize("levels, codes", [
    ([0.6, float("nan"), 0.61], [128, 130, 140]),
    ([0.6, 0.61], [128, 130, 140]),
    ([], []),
    ([0.6, 0.602, 0.61], [130, 132, 140]),
])
def test_bad_input_fails(levels, codes):
    with pytest.raises(MeasurementError):
        ramp_error(levels, codes)


def test_levels_outside_the_record_fail():
    time, volts = held_waveform(SEQUENCE)
    with pytest.raises(MeasurementError):
        settled_levels(time[: len(time) // 2], volts[: len(time) // 2], EDGES)

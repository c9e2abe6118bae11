import numpy as np
import pytest

from elaramp.sequence import trim_sequence
from elaramp.trim import (NOMINAL_CODE, Slopes, TARGET_SLOPE, TrimError, capacitance,
                          slopes_from_levels, trim, waveform_levels)
from elaramp.waveform import MeasurementError
from synthetic import held_waveform

SEQUENCE = trim_sequence()


def part(scale, **options):
    """A part whose slope at code 16 is scale times the target."""
    def measure(code):
        lsb = TARGET_SLOPE * scale * capacitance(NOMINAL_CODE) / capacitance(code)
        return held_waveform(SEQUENCE, lsb=lsb, **options)
    return measure


def test_lagged_ramp_slope_is_read_within_01_percent():
    time, volts = held_waveform(SEQUENCE, lsb=1.234e-3)
    slopes = slopes_from_levels(waveform_levels((time, volts)))
    assert slopes.rising == pytest.approx(1.234e-3, rel=1e-3)
    assert slopes.falling == pytest.approx(1.234e-3, rel=1e-3)


@pytest.mark.parametrize("scale, direction", [(1.08, 1), (0.93, -1)])
def test_code_moves_the_right_way(scale, direction):
    result = trim(part(scale))
    assert (result.code - NOMINAL_CODE) * direction > 0
    assert result.trimmed.error_pct() < 0.6
    assert result.untrimmed.error_pct() == pytest.approx(abs(scale - 1) * 100, rel=0.01)


def test_half_size_step_of_one_sign_is_caught():
    with pytest.raises(TrimError, match="one sign"):
        trim(part(1.0, n_bit_scale={4: 0.5}))


def test_sign_swapped_step_is_caught():
    with pytest.raises(TrimError, match="sign swapped"):
        trim(part(1.0, sign=-1))


def test_half_size_steps_of_both_signs_fail_beyond_the_bank():
    with pytest.raises(TrimError, match="beyond the bank"):
        trim(part(0.5))


@pytest.mark.parametrize("scale", [1.25, 0.80])
def test_slope_beyond_the_bank_fails_instead_of_pinning(scale):
    with pytest.raises(TrimError, match="beyond the bank"):
        trim(part(scale))


def test_nan_in_measurement_fails():
    def measure(code):
        time, volts = held_waveform(SEQUENCE)
        volts[len(volts) // 2] = np.nan
        return time, volts
    with pytest.raises(MeasurementError):
        trim(measure)


def test_missing_samples_fail():
    def measure(code):
        time, volts = held_waveform(SEQUENCE)
        return time[: len(time) * 2 // 3], volts[: len(time) * 2 // 3]
    with pytest.raises(MeasurementError):
        trim(measure)


def test_text_measurement_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("simulation aborted: timestep too small\n")
    with pytest.raises(MeasurementError):
        trim(lambda code: path)


def test_worse_sign_is_reported_in_either_order():
    low, high = TARGET_SLOPE * 0.99, TARGET_SLOPE * 1.02
    assert Slopes(low, high).error_pct() == pytest.approx(2.0)
    assert Slopes(high, low).error_pct() == pytest.approx(2.0)

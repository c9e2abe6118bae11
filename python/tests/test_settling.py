import numpy as np
import pytest
from synthetic import LSB, held_waveform

from elaramp.sequence import tone_sequence
from elaramp.settling import period_drift
from elaramp.waveform import MeasurementError

SEQUENCE = tone_sequence()
FIRST, LAST = SEQUENCE.points
PERIOD = 32
TIME, SETTLED = held_waveform(SEQUENCE)


def drifting(lsb_per_period):
    return SETTLED + lsb_per_period * LSB * TIME / (PERIOD * 1e-6)


def test_settled_tone_reads_zero():
    assert period_drift(TIME, SETTLED, FIRST, LAST, PERIOD) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("drift", [0.25, -0.25])
def test_known_drift_and_sign(drift):
    assert period_drift(TIME, drifting(drift), FIRST, LAST, PERIOD) == pytest.approx(drift, abs=2e-3)


def test_factor_of_two_is_seen():
    assert period_drift(TIME, drifting(0.5), FIRST, LAST, PERIOD) == pytest.approx(0.5, abs=2e-3)


def test_drift_is_shared_among_periods():
    late = (LAST[0] + PERIOD, LAST[1])
    time, volts = held_waveform(tone_sequence(record_clocks=2 * PERIOD))
    volts = volts + 0.25 * LSB * time / (PERIOD * 1e-6)
    assert period_drift(time, volts, FIRST, late, PERIOD) == pytest.approx(0.25, abs=2e-3)


def test_garbled_input_fails():
    volts = SETTLED.copy()
    volts[len(volts) // 2] = np.nan
    with pytest.raises(MeasurementError):
        period_drift(TIME, volts, FIRST, LAST, PERIOD)
    with pytest.raises(MeasurementError):
        period_drift(TIME, SETTLED, (FIRST[0], None), LAST, PERIOD)


def test_short_record_fails():
    inside = TIME < TIME[-1] - 2e-6
    with pytest.raises(MeasurementError):
        period_drift(TIME[inside], SETTLED[inside], FIRST, LAST, PERIOD)
    with pytest.raises(MeasurementError):
        period_drift(TIME, SETTLED, FIRST, (LAST[0] - 8, LAST[1]), PERIOD)

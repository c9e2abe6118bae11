import numpy as np
import pytest

from elaramp.loop import INITIAL, fit_loop, transimpedance
from elaramp.waveform import MeasurementError

CAPACITANCE = 10.05e-12
LEAK = 1 / 4.8e6
FREQUENCIES = np.logspace(2, 8, 121)

# an op-amp unlike the starting point, so the fit has to move
TRUE = dict(INITIAL, stage1_gm=11e-6, stage1_conductance=20e-9, stage1_capacitance=1.4e-12,
            miller_capacitance=3.7e-12, miller_resistance=33e3, stage2_gm=64e-6, stage2_conductance=11e-6,
            sum_capacitance=0.32e-12, load_capacitance=10.4e-12)


def test_integrator_follows_its_feedback_where_the_loop_gain_is_high():
    out, _ = transimpedance(TRUE, [3e3], CAPACITANCE, LEAK)
    assert out[0] == pytest.approx(-1 / (2j * np.pi * 3e3 * CAPACITANCE + LEAK), rel=0.02)


def test_fit_recovers_a_known_loop():
    out, sum_node = transimpedance(TRUE, FREQUENCIES, CAPACITANCE, LEAK)
    fit = fit_loop(FREQUENCIES, out, sum_node, CAPACITANCE, LEAK)
    assert fit.error_db < 0.05 and fit.error_deg < 0.5
    model_out, _ = transimpedance(fit.parameters, FREQUENCIES, CAPACITANCE, LEAK)
    assert np.max(np.abs(model_out / out - 1)) < 0.01


def test_fit_shows_a_capacitance_off_by_two():
    out, sum_node = transimpedance(TRUE, FREQUENCIES, CAPACITANCE, LEAK)
    fit = fit_loop(FREQUENCIES, out, sum_node, CAPACITANCE / 2, LEAK)
    assert fit.error_db > 3


@pytest.mark.parametrize("damage", ["short", "nan", "zero"])
def test_fit_fails_on_garbled_runs(damage):
    out, sum_node = transimpedance(TRUE, FREQUENCIES, CAPACITANCE, LEAK)
    frequencies = FREQUENCIES
    if damage == "short":
        frequencies, out, sum_node = frequencies[:5], out[:5], sum_node[:5]
    elif damage == "nan":
        out = out.copy()
        out[7] = np.nan
    else:
        sum_node = sum_node.copy()
        sum_node[3] = 0
    with pytest.raises(MeasurementError):
        fit_loop(frequencies, out, sum_node, CAPACITANCE, LEAK)

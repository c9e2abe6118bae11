import math
from pathlib import Path

import numpy as np
import pytest

from elaramp.model import (NAMES, ModelError, nominal_parameters, parameter_text, run_model, sample_times,
                           write_parameters)
from elaramp.loop import matrices, transimpedance
from elaramp.sequence import Sequence, delivered_steps, ramp_sequence, tone_sequence
from elaramp.spectrum import tone_and_image
from elaramp.waveform import settled_levels

NOMINAL_FILE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model_nominal.params"
POINTS = 16


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def lsb(parameters):
    return parameters["n_current_0"] * 1e-6 / parameters["capacitance"]


def ramp_levels(folder, parameters):
    """Settled ramp levels with the leak off; one more clock holds the last judged edge."""
    ramp = ramp_sequence()
    sequence = Sequence(ramp.codes + ramp.codes[-1:], ramp.releases, ramp.points)
    samples = run_model(folder, parameters, sequence, leak_on=False, points=POINTS)
    time = sample_times(0, sequence.clocks, POINTS)
    edges = [edge for edge, _ in ramp.points]
    codes = np.array([code for _, code in ramp.points])
    return settled_levels(time, samples, edges), codes


# small-signal loop, broken at the first stage's input
def loop_gain(parameters, frequency):
    e, g = matrices(parameters, parameters["capacitance"], 0.0)
    g[2, 0] = 0.0
    drive = np.array([0, 0, parameters["stage1_gm"], 0])
    return -np.linalg.solve(2j * math.pi * frequency * e + g, drive)[0]


def test_nominal_loop_crosses_near_350_khz_with_about_70_degrees():
    parameters = nominal_parameters()
    gain = parameters["stage1_gm"] * parameters["stage2_gm"] / (
        parameters["stage1_conductance"] * parameters["stage2_conductance"])
    assert 20 * math.log10(gain) == pytest.approx(70, abs=1)
    assert abs(loop_gain(parameters, 300e3)) > 1 > abs(loop_gain(parameters, 400e3))
    for frequency in (300e3, 350e3, 400e3):
        margin = 180 + math.degrees(np.angle(loop_gain(parameters, frequency)))
        assert 65 < margin < 75


def test_nominal_file_is_current():
    lines = NOMINAL_FILE.read_text().splitlines(keepends=True)
    assert lines[0].startswith("# written by python/elaramp/model.py")
    assert "".join(lines[1:]) == parameter_text(nominal_parameters())


def test_reset_and_clear_return_to_vcm(folder):
    parameters = nominal_parameters()
    levels, codes = ramp_levels(folder, parameters)
    assert codes[0] == codes[-1] == 128
    assert abs(levels[0] - parameters["vcm"]) < 0.05e-3
    # the last level follows a short reset pulse taken at code 255
    assert abs(levels[-1] - parameters["vcm"]) < 0.05e-3


def test_ramp_levels_are_binary_steps(folder):
    parameters = nominal_parameters()
    levels, codes = ramp_levels(folder, parameters)
    error = (levels - parameters["vcm"]) / lsb(parameters) - (codes - 128)
    assert np.max(np.abs(error)) < 0.1


def test_double_n_bit_3_is_seen(folder):
    parameters = nominal_parameters()
    parameters["n_current_3"] *= 2
    levels, codes = ramp_levels(folder, parameters)
    steps = (levels - parameters["vcm"]) / lsb(parameters)
    up = list(codes).index(136)
    assert steps[up] == pytest.approx(16, abs=0.1)
    assert codes[up + 1] == 128
    assert steps[up + 1] == pytest.approx(8, abs=0.1)


def test_turn_on_charge_adds_to_its_step(folder):
    parameters = nominal_parameters()
    parameters["n_charge_5"] = 0.01 * parameters["n_current_5"] * 1e-6
    parameters["p_charge_5"] = 0.02 * parameters["p_current_5"] * 1e-6
    levels, codes = ramp_levels(folder, parameters)
    steps = (levels - parameters["vcm"]) / lsb(parameters)
    up = list(codes).index(160)
    assert steps[up] == pytest.approx(32 * 1.01, abs=0.1)
    assert steps[up + 1] == pytest.approx(32 * 1.01 - 32 * 1.02, abs=0.1)


def test_delay_shifts_the_waveform(folder):
    # two whole steps of 15.625 ns, then a quarter step on one bit
    sequence = ramp_sequence()
    plain = run_model(folder, nominal_parameters(), sequence, leak_on=False, points=64)
    parameters = nominal_parameters()
    for name in NAMES:
        if "_delay_" in name:
            parameters[name] = 31.25e-9
    delayed = run_model(folder, parameters, sequence, leak_on=False, points=64)
    # up to the short reset pulse, which the delay does not move
    end = 64 * (max(sequence.releases) - 2)
    assert np.max(np.abs(plain[:end - 2] - delayed[2:end])) < 1e-9
    assert np.max(np.abs(plain[:end] - delayed[:end])) > 1e-3

    parameters = nominal_parameters()
    parameters["n_delay_0"] = 15.625e-9 / 4
    levels, codes = ramp_levels(folder, parameters)
    nominal, _ = ramp_levels(folder, nominal_parameters())
    assert np.max(np.abs(levels - nominal)) < 1e-9


def test_first_image_of_the_tone(folder):
    sequence = tone_sequence()
    (start, _), (stop, _) = sequence.points
    samples = run_model(folder, nominal_parameters(), sequence, leak_on=True, first_edge=start, points=POINTS)
    result = tone_and_image(samples, (stop - start) // 32, stop - start)
    # -58.56 dBc measured; the loop lifts the first-order hold's -59.6 dBc by about 1 dB
    assert result.image_dbc == pytest.approx(-59, abs=1)
    assert result.tone == pytest.approx(128 * 10 ** (-1 / 20) * lsb(nominal_parameters()), rel=0.02)


def nominal_lines():
    return parameter_text(nominal_parameters()).splitlines()


@pytest.mark.parametrize("change", ["missing", "garbled", "unknown", "twice", "infinite"])
def test_bad_parameter_file_fails(folder, change):
    lines = nominal_lines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("miller_resistance ")]
    elif change == "garbled":
        lines = [line + "x" if line.startswith("capacitance ") else line for line in lines]
    elif change == "unknown":
        lines.append("trim 16")
    elif change == "twice":
        lines.append(lines[5])
    else:
        lines = ["capacitance 1e400" if line.startswith("capacitance ") else line for line in lines]
    path = folder / f"{change}.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        run_model(folder, path, tone_sequence(), leak_on=True)


def test_samples_off_the_model_steps_fail(folder):
    with pytest.raises(ModelError):
        run_model(folder, nominal_parameters(), tone_sequence(), leak_on=True, points=10)


@pytest.mark.parametrize("change", ["missing", "unknown", "nan"])
def test_write_parameters_refuses_bad_sets(tmp_path, change):
    parameters = nominal_parameters()
    if change == "missing":
        del parameters["stage2_gm"]
    elif change == "unknown":
        parameters["trim"] = 16
    else:
        parameters["vcm"] = math.nan
    with pytest.raises(ModelError):
        write_parameters(tmp_path / "bad.params", parameters)
    assert len(NAMES) == len(set(NAMES)) == 49


def analytic_image_dbc(parameters, sequence):
    """First image of a settled, coherent record from the loop equations, in the frequency domain.

    The array's current is the delivered step held for one clock, so its
    spectrum at f is the record's step sum times (1 - e^(-j2 pi f T)) / (j2 pi f),
    and the output is that current through the loop's transimpedance.
    """
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    (first, _), (last, _) = sequence.points
    record = np.array(steps[first:last], dtype=float)
    clocks = record.size
    levels = {}
    for name, periods in (("tone", clocks // 32), ("image", clocks - clocks // 32)):
        frequency = periods / (clocks * 1e-6)
        phase = np.exp(-2j * math.pi * frequency * 1e-6 * np.arange(clocks))
        current = np.sum(record * phase) * (1 - np.exp(-2j * math.pi * frequency * 1e-6)) / (2j * math.pi * frequency)
        out, _ = transimpedance(parameters, [frequency], parameters["capacitance"], parameters["leak_conductance"])
        levels[name] = abs(out[0] * current)
    return 20 * math.log10(levels["image"] / levels["tone"])


def test_model_image_follows_the_fitted_loop_equations(folder):
    # the parameter fit and the model must share one set of equations
    parameters = nominal_parameters()
    sequence = tone_sequence()
    (first, _), (last, _) = sequence.points
    samples = run_model(folder, parameters, sequence, leak_on=True, first_edge=first, points=64)
    measured = tone_and_image(samples, (last - first) // 32, last - first).image_dbc
    assert measured == pytest.approx(analytic_image_dbc(parameters, sequence), abs=0.15)

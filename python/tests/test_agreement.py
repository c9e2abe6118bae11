import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from elaramp.agreement import record_difference
from elaramp.model import nominal_parameters, run_model
from elaramp.sequence import delivered_steps, tone_sequence
from elaramp.waveform import CLOCK_PERIOD, MeasurementError, edge_time
from synthetic import LSB, held_waveform

POINTS = 64
PERIODS = 2
COUNT = 64 * POINTS

CONFIG = Path(__file__).resolve().parents[2] / "signoff" / "elaramp.toml"


def row_limit():
    rows = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", []) if row["name"] == "model_difference"]
    assert len(rows) == 1, "signoff/elaramp.toml holds no single model_difference row"
    return rows[0]["max"]


LIMIT_DB = row_limit()


def sine(amplitude=0.125, periods=PERIODS, phase=0.0, count=COUNT):
    n = np.arange(count)
    return 0.6 + amplitude * np.sin(2 * np.pi * periods * n / count + phase)


def test_known_difference():
    transistors = sine()
    model = transistors + 0.125e-2 * np.sin(2 * np.pi * 7 * np.arange(COUNT) / COUNT)
    result = record_difference(model, transistors, PERIODS)
    assert result.tone_rms == pytest.approx(0.125 / math.sqrt(2), rel=1e-9)
    assert result.difference_db == pytest.approx(-40.0, abs=1e-6)


def test_offset_is_removed_and_reported():
    result = record_difference(sine() + 3e-3, sine(), PERIODS)
    assert result.offset == pytest.approx(3e-3, rel=1e-9)
    assert result.difference_db < -200


def test_factor_of_two_reads_zero_db():
    result = record_difference(0.6 + 2 * (sine() - 0.6), sine(), PERIODS)
    assert result.difference_db == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign_reads_six_db():
    result = record_difference(0.6 - (sine() - 0.6), sine(), PERIODS)
    assert result.difference_db == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_delay_is_not_fitted_away():
    # 1 % of a period late: 2 sin(pi / 100) of the tone
    delayed = sine(phase=-2 * np.pi * PERIODS * 0.01 / PERIODS)
    result = record_difference(delayed, sine(), PERIODS)
    assert result.difference_db == pytest.approx(20 * math.log10(2 * math.sin(math.pi * 0.01)), abs=1e-6)


def test_lead_of_the_first_tone_runs_misses_the_row():
    # the first tone runs found the model 17 ns ahead of the transistors at the tone at tt
    tone = 1e6 / 32
    count = 32 * 64
    shift = 2 * np.pi * tone * 17e-9
    model = sine(periods=1, count=count, phase=shift)
    assert record_difference(model, sine(periods=1, count=count), 1).difference_db > LIMIT_DB


def test_difference_is_taken_against_the_transistors_tone():
    small = record_difference(sine(amplitude=0.1), sine(amplitude=0.125), PERIODS)
    large = record_difference(sine(amplitude=0.125), sine(amplitude=0.1), PERIODS)
    assert small.difference_db == pytest.approx(20 * math.log10(0.025 / 0.125), abs=1e-9)
    assert large.difference_db == pytest.approx(20 * math.log10(0.025 / 0.1), abs=1e-9)


@pytest.mark.parametrize("model, transistors", [
    (None, sine()),
    (sine(), None),
    (sine()[:-1], sine()),
    (np.full(COUNT, np.nan), sine()),
    (sine(), np.full(COUNT, 0.6)),
    (sine(), np.zeros(4)),
    ("garbled", sine()),
])
def test_bad_records_fail(model, transistors):
    with pytest.raises(MeasurementError):
        record_difference(model, transistors, PERIODS)


def test_tone_outside_the_record_fails():
    with pytest.raises(MeasurementError):
        record_difference(sine(), sine(), COUNT // 2)


def ideal_hold(sequence, first, clocks, points, lsb):
    """The ideal first-order hold with no loop and no leak, on the bench's instants."""
    _, accs = delivered_steps(sequence.codes, sequence.releases)
    values = []
    for clock in range(first, first + clocks):
        for point in range(points):
            values.append(0.6 + lsb * (accs[clock - 1] + (accs[clock] - accs[clock - 1]) * point / points - 128))
    return np.array(values)


def test_ideal_hold_fails_against_a_two_pole_loop():
    sequence = tone_sequence(period_clocks=32)
    first, last = (edge for edge, _ in sequence.points)
    time, volts = held_waveform(sequence, crossover=350e3, margin_deg=70.0)
    grid = edge_time(first) + np.arange((last - first) * POINTS) * CLOCK_PERIOD / POINTS
    transistors = np.interp(grid, time, volts)
    model = ideal_hold(sequence, first, last - first, POINTS, LSB)
    assert record_difference(model, transistors, (last - first) // 32).difference_db > LIMIT_DB + 25


def test_ideal_hold_fails_against_the_nominal_model(tmp_path):
    # the nominal model has the leak, whose phase lead takes back part of the loop's lag
    sequence = tone_sequence(period_clocks=32)
    first, last = (edge for edge, _ in sequence.points)
    parameters = nominal_parameters()
    reference = run_model(tmp_path, parameters, sequence, leak_on=1, first_edge=first, points=POINTS)
    lsb = parameters["n_current_0"] * CLOCK_PERIOD / parameters["capacitance"]
    model = ideal_hold(sequence, first, last - first, POINTS, lsb)
    assert record_difference(model, reference, (last - first) // 32).difference_db > LIMIT_DB + 15

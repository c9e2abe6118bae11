import math

import numpy as np
import pytest

from elaramp.model import MODEL_STEP, ModelError, model_steps, nominal_parameters, run_model
from elaramp.noise import (RUNS, UNITS, band_rms, cell_noise, device_totals, mean_density, noise_current,
                           read_noise_table, shaped_noise, units_on_sum)
from elaramp.sequence import MID_CODE, Sequence, tone_sequence
from elaramp.spectrum import band_noise
from elaramp.waveform import MeasurementError

FREQUENCY = np.geomspace(10, 10e6, 61)
RATE = 1 / MODEL_STEP
COUNT = 1 << 20

SUMMARY = """No. of Data Rows : 1
inoise_total = 7.187038e-09
onoise_total = 9.044528e-05
onoise_total_n.xleak.xr1.nr1 = 2.019118e-05
onoise_total_n.xleak.xr1.nr1_body 1/f noise = 3.277858e-13
onoise_total_n.xopamp.xm1.nsg13_lv_nmos = 2.903541e-05
"""


def write_table(path, current, out):
    rows = np.column_stack([FREQUENCY, current, FREQUENCY, out])
    np.savetxt(path, rows)
    return path


def test_noise_table_is_read(tmp_path):
    path = write_table(tmp_path / "noise.txt", np.full(61, 2e-13), np.full(61, 1e-6))
    frequency, current, out = read_noise_table(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert current == pytest.approx(np.full(61, 2e-13))
    assert out == pytest.approx(np.full(61, 1e-6))


@pytest.mark.parametrize("text", [
    "",
    "garbled table\n",
    "1 2 1\n" * 20,
    "".join(f"{f} nan {f} 1e-6\n" for f in FREQUENCY),
    "".join(f"{f} 1e-13 {2 * f} 1e-6\n" for f in FREQUENCY),
    "".join(f"{f} -1e-13 {f} 1e-6\n" for f in FREQUENCY),
])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_noise_table(path)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_noise_table(tmp_path / "absent.txt")


def test_device_summary_is_read():
    totals = device_totals(SUMMARY)
    assert totals["onoise_total"] == pytest.approx(9.044528e-05)
    assert totals["onoise_total_n.xleak.xr1.nr1_body 1/f noise"] == pytest.approx(3.277858e-13)


@pytest.mark.parametrize("text", [
    SUMMARY.replace("2.019118e-05", "-2.019118e-05"),
    SUMMARY.replace("2.903541e-05", "nan"),
    SUMMARY.replace("2.903541e-05", "garbled"),
    "inoise_total = 7.187038e-09\nonoise_total = 9.044528e-05\n",
    "",
])
def test_negative_or_missing_device_noise_fails(text):
    with pytest.raises(MeasurementError):
        device_totals(text)


def synthetic_tables(idle, linear, square, transimpedance=4.8e6):
    tables = {"idle": (FREQUENCY, np.sqrt(idle), np.sqrt(idle) * transimpedance)}
    for side in "np":
        for units in UNITS:
            density = idle + units * linear[side] + units ** 2 * square[side]
            tables[f"{side}{units}"] = (FREQUENCY, np.sqrt(density), np.sqrt(density) * transimpedance)
    return tables


def test_cell_noise_splits_own_and_common_parts():
    idle = 6e-27 * (1 + 1e3 / FREQUENCY)
    linear = {"n": np.full(61, 3e-27), "p": 6e-27 * (1 + 300 / FREQUENCY)}
    square = {"n": np.full(61, 5e-29), "p": np.full(61, 1e-28)}
    densities = cell_noise(synthetic_tables(idle, linear, square))
    assert densities.idle == pytest.approx(idle, rel=1e-9)
    assert densities.n_linear == pytest.approx(linear["n"], rel=1e-9)
    assert densities.p_linear == pytest.approx(linear["p"], rel=1e-9)
    assert densities.n_square == pytest.approx(square["n"], rel=1e-6)
    assert densities.p_square == pytest.approx(square["p"], rel=1e-6)
    assert densities.transimpedance == pytest.approx(np.full(61, 4.8e6))
    assert densities.at(14, 0) == pytest.approx(idle + 14 * linear["n"] + 196 * square["n"], rel=1e-9)


def test_cell_noise_needs_every_run_and_growth():
    idle = np.full(61, 6e-27)
    tables = synthetic_tables(idle, {"n": idle, "p": idle}, {"n": 0 * idle, "p": 0 * idle})
    for name in RUNS:
        partial = dict(tables)
        del partial[name]
        with pytest.raises(MeasurementError):
            cell_noise(partial)
    # units that add nothing, or whose two runs are swapped
    flat = synthetic_tables(idle, {"n": 0 * idle, "p": idle}, {"n": 0 * idle, "p": 0 * idle})
    with pytest.raises(MeasurementError):
        cell_noise(flat)
    swapped = dict(tables)
    swapped["p7"], swapped["p21"] = tables["p21"], tables["p7"]
    with pytest.raises(MeasurementError):
        cell_noise(swapped)


def test_band_rms_known_answers():
    white = np.full(61, 4e-26)
    assert band_rms(FREQUENCY, white, 1e3, 101e3) == pytest.approx(math.sqrt(4e-26 * 100e3), rel=1e-4)
    flicker = 1e-22 / FREQUENCY
    assert band_rms(FREQUENCY, flicker, 1e2, 1e5) == pytest.approx(math.sqrt(1e-22 * math.log(1e3)), rel=1e-3)
    with pytest.raises(MeasurementError):
        band_rms(FREQUENCY, white, 1, 1e3)


def periodogram(samples):
    power = np.abs(np.fft.rfft(samples)) ** 2 * 2 / (RATE * samples.size)
    return np.arange(power.size) * RATE / samples.size, power


@pytest.mark.parametrize("density", [np.full(61, 1e-26), 1e-26 * (1 + 1e4 / FREQUENCY)])
def test_shaped_noise_follows_its_density(density):
    samples = shaped_noise(np.random.default_rng(3), COUNT, RATE, FREQUENCY, density)
    bins, power = periodogram(samples)
    for low, high in ((2e3, 12e3), (20e3, 60e3), (300e3, 1e6), (2e6, 3.9e6)):
        inside = (bins >= low) & (bins < high)
        expected = np.interp(bins[inside], FREQUENCY, density)
        assert np.mean(power[inside]) / np.mean(expected) == pytest.approx(1, abs=0.2)
    assert np.all(power[bins > 4.01e6] == pytest.approx(0, abs=1e-40))
    total = band_rms(FREQUENCY, density, RATE / COUNT, 4e6)
    assert np.std(samples) == pytest.approx(total, rel=0.05)


def test_shaped_noise_repeats_with_its_seed_alone():
    density = np.full(61, 1e-26)
    first = shaped_noise(np.random.default_rng(5), 4096, RATE, FREQUENCY, density)
    again = shaped_noise(np.random.default_rng(5), 4096, RATE, FREQUENCY, density)
    other = shaped_noise(np.random.default_rng(6), 4096, RATE, FREQUENCY, density)
    assert np.array_equal(first, again)
    assert np.corrcoef(first, other)[0, 1] == pytest.approx(0, abs=0.1)


def test_shaped_noise_scales_with_the_root_of_its_density():
    one = shaped_noise(np.random.default_rng(5), 4096, RATE, FREQUENCY, np.full(61, 1e-26))
    two = shaped_noise(np.random.default_rng(5), 4096, RATE, FREQUENCY, np.full(61, 2e-26))
    assert two == pytest.approx(math.sqrt(2) * one, rel=1e-9)


@pytest.mark.parametrize("count, top", [(8, 4e6), (4096, 40e6)])
def test_shaped_noise_refuses_bad_requests(count, top):
    with pytest.raises(MeasurementError):
        shaped_noise(np.random.default_rng(5), count, RATE, FREQUENCY, np.full(61, 1e-26), top=top)


def step_sequence():
    # after reset and clear, +5 then -3 for one clock each
    codes = [MID_CODE] * 13 + [MID_CODE + 5, MID_CODE + 2] + [MID_CODE + 2] * 3
    return Sequence(codes, {3}, [])


def test_units_follow_the_delivered_steps():
    sequence = step_sequence()
    count = model_steps(sequence)
    n_units, p_units = units_on_sum(sequence, count)
    clock = np.floor((np.arange(count) * MODEL_STEP - 0.5e-6) / 1e-6 + 1e-9).astype(int)
    assert set(n_units[clock == 13]) == {5} and set(p_units[clock == 13]) == {0}
    assert set(p_units[clock == 14]) == {3} and set(n_units[clock == 14]) == {0}
    others = (clock != 13) & (clock != 14)
    assert not n_units[others].any() and not p_units[others].any()


def flat_densities(**parts):
    tables = synthetic_tables(np.full(61, 1e-26), {"n": np.full(61, 1e-27), "p": np.full(61, 1e-27)},
                              {"n": np.zeros(61), "p": np.zeros(61)})
    densities = cell_noise(tables)
    for name, value in parts.items():
        setattr(densities, name, np.full(61, value))
    return densities


def test_noise_current_is_fixed_by_its_seed():
    sequence = tone_sequence(period_clocks=32)
    count = model_steps(sequence)
    densities = flat_densities()
    first = noise_current(densities, sequence, 4, count)
    assert np.array_equal(first, noise_current(densities, sequence, 4, count))
    other = noise_current(densities, sequence, 5, count)
    assert np.corrcoef(first, other)[0, 1] == pytest.approx(0, abs=0.1)


def test_noise_current_adds_only_the_units_on_sum():
    sequence = step_sequence()
    count = model_steps(sequence)
    clock = np.floor((np.arange(count) * MODEL_STEP - 0.5e-6) / 1e-6 + 1e-9).astype(int)
    quiet = flat_densities(idle=0.0, p_linear=0.0)
    current = noise_current(quiet, sequence, 4, count)
    assert np.all(np.abs(current[clock != 13]) < 1e-30)
    assert np.std(current[clock == 13]) > 0


def test_mean_density_counts_the_record_clocks():
    sequence = step_sequence()
    densities = flat_densities(n_square=1e-28, p_square=2e-28)
    mean = mean_density(densities, sequence, 13, 2)
    expected = 1e-26 + (5 * 1e-27 + 25 * 1e-28 + 3 * 1e-27 + 9 * 2e-28) / 2
    assert mean == pytest.approx(np.full(61, expected), rel=1e-9)
    with pytest.raises(MeasurementError):
        mean_density(densities, sequence, 13, 20)


def test_model_output_noise_matches_the_leaky_integrator(tmp_path):
    # white current into sum reaches out through R in parallel with C: S R / (4 C) in all
    parameters = nominal_parameters()
    codes = [MID_CODE] * (13 + 2048)
    sequence = Sequence(codes, {3}, [])
    count = model_steps(sequence)
    density = 1.4e-25
    current = shaped_noise(np.random.default_rng(9), count, RATE, FREQUENCY, np.full(61, density))
    points = 16
    quiet = run_model(tmp_path / "quiet", parameters, sequence, leak_on=1, first_edge=13, points=points)
    noisy = run_model(tmp_path / "noisy", parameters, sequence, leak_on=1, first_edge=13, points=points,
                      noise=current)
    resistance = 1 / parameters["leak_conductance"]
    expected = math.sqrt(density * resistance / (4 * parameters["capacitance"]))
    assert np.all(quiet == quiet[0])
    assert band_noise(noisy - quiet, points) == pytest.approx(expected, rel=0.15)
    doubled = run_model(tmp_path / "doubled", parameters, sequence, leak_on=1, first_edge=13, points=points,
                        noise=2 * current)
    assert band_noise(doubled - quiet, points) == pytest.approx(2 * band_noise(noisy - quiet, points), rel=1e-6)


def test_model_refuses_a_short_or_garbled_noise_current(tmp_path):
    parameters = nominal_parameters()
    sequence = Sequence([MID_CODE] * 20, {3}, [])
    count = model_steps(sequence)
    for current in (np.zeros(count - 1), np.full(count, np.nan)):
        with pytest.raises(ModelError):
            run_model(tmp_path, parameters, sequence, leak_on=1, noise=current)

import numpy as np
import pytest

from elaramp.spectrum import sndr
from elaramp.waveform import MeasurementError

CLOCKS = 128
POINTS = 16
PERIODS = 4


def record(harmonic=0.0, harmonic_bin=3 * PERIODS, image=0.0):
    n = np.arange(CLOCKS * POINTS) / (CLOCKS * POINTS)
    return (0.6 + 0.125 * np.sin(2 * np.pi * PERIODS * n)
            + harmonic * np.sin(2 * np.pi * harmonic_bin * n + 0.4)
            + image * np.sin(2 * np.pi * (CLOCKS - PERIODS) * n))


def test_known_harmonic():
    assert sndr(record(harmonic=0.125e-3), PERIODS, POINTS) == pytest.approx(60.0, abs=0.001)


def test_factor_of_two_in_the_harmonic_is_seen():
    one = sndr(record(harmonic=0.125e-3), PERIODS, POINTS)
    two = sndr(record(harmonic=0.25e-3), PERIODS, POINTS)
    assert one - two == pytest.approx(6.02, abs=0.01)


def test_harmonic_at_half_the_clock_counts():
    assert sndr(record(harmonic=0.125e-3, harmonic_bin=CLOCKS // 2), PERIODS, POINTS) == pytest.approx(60.0, abs=0.001)


def test_image_above_half_the_clock_is_left_out():
    with_image = sndr(record(harmonic=0.125e-3, image=0.01), PERIODS, POINTS)
    assert with_image == pytest.approx(60.0, abs=0.001)


def test_quantised_sine_at_minus_1_dbfs():
    clocks, periods = 4096, 127
    n = np.arange(clocks)
    ideal = 128 * 10 ** (-1 / 20) * np.sin(2 * np.pi * periods * n / clocks)
    codes = np.round(128 + ideal)

    # the tone by least squares, and what is left of the codes without it
    basis = np.column_stack([np.ones(clocks), np.sin(2 * np.pi * periods * n / clocks),
                             np.cos(2 * np.pi * periods * n / clocks)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    tone_power = (fit[1] ** 2 + fit[2] ** 2) / 2
    error_power = np.mean((codes - basis @ fit) ** 2)
    expected = 10 * np.log10(tone_power / error_power)

    measured = sndr(codes, periods, 1)
    assert measured == pytest.approx(expected, abs=0.01)
    assert measured == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.5)


@pytest.mark.parametrize("samples, periods, points", [
    (np.full(CLOCKS * POINTS, np.nan), PERIODS, POINTS),
    (np.zeros(4), 1, 1),
    (np.full(CLOCKS * POINTS, 0.6), PERIODS, POINTS),
    (record()[:-3], PERIODS, POINTS),
    (record(), CLOCKS // 2, POINTS),
    (record(), 0, POINTS),
    (record(), PERIODS, 0),
])
def test_bad_record_fails(samples, periods, points):
    with pytest.raises(MeasurementError):
        sndr(samples, periods, points)

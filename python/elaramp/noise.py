"""Noise into sum from the noise block run, and the model's seeded noise current.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the clocked circuit is an estimate from .noise
runs of the static circuit. Idle units are steered to vdump, so only the
units on sum add their noise there. The run gives the noise with no unit on
sum and with 7 and 21 units of one side on it. Each side's extra density is
split per frequency into a part that grows with the units on sum (each
unit's own noise) and a part that grows with their square (the bias line's
noise, common to every unit of the side). The model's current follows the
units that each clock's step steers to sum.
"""

import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import MODEL_STEP
from .sequence import delivered_steps
from .waveform import CLOCK_PERIOD, FIRST_EDGE, MeasurementError

UNITS = (7, 21)
RUNS = ("idle",) + tuple(f"{side}{units}" for side in "np" for units in UNITS)

# top of the model's noise current, far above the band and under the record's Nyquist rate
TOP_FREQUENCY = 4e6


def read_noise_table(path):
    """Frequency, input-referred current density (A/rtHz) and output density (V/rtHz).

    The table is ngspice's wrdata of inoise_spectrum and onoise_spectrum.
    """
    try:
        text = Path(path).read_text()
        data = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.empty((0, 4))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable noise table ({error})") from error
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise MeasurementError(f"{path}: expected 4 columns and at least 10 rows, got shape {data.shape}")
    frequency = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != data[:, 2]) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: NaN values or frequency columns that disagree")
    if frequency[0] <= 0 or np.any(data[:, 1] <= 0) or np.any(data[:, 3] <= 0):
        raise MeasurementError(f"{path}: a density or frequency that is not positive")
    return frequency, data[:, 1], data[:, 3]


def device_totals(text):
    """Each device's integrated output noise from the run's printed summary.

    A negative or unreadable share fails, because a device model that gives
    negative noise would make the whole figure read low.
    """
    totals = {}
    for name, value in re.findall(r"^(onoise_total\S*(?: [^=\n]*)?) = (\S+)\s*$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{name}: cannot read {value!r}") from None
        if not math.isfinite(number) or number < 0:
            raise MeasurementError(f"{name} is {value}, which is not a noise figure")
        totals[name] = number
    if "onoise_total" not in totals or len(totals) < 2:
        raise MeasurementError("the noise run prints no per-device summary")
    return totals


@dataclass
class NoiseDensities:
    """Current densities into sum (A^2/Hz) on one frequency grid."""
    frequency: np.ndarray
    idle: np.ndarray
    n_linear: np.ndarray     # per unit on sum
    n_square: np.ndarray     # per unit squared
    p_linear: np.ndarray
    p_square: np.ndarray
    transimpedance: np.ndarray   # |out / current into sum|, ohms

    def at(self, n_units, p_units):
        return (self.idle + n_units * self.n_linear + n_units ** 2 * self.n_square
                + p_units * self.p_linear + p_units ** 2 * self.p_square)


def _split(extra_low, extra_high):
    """Linear and square parts per frequency from the extra density at UNITS."""
    low, high = UNITS
    square = (extra_high - extra_low * high / low) / (high ** 2 - high * low)
    linear = (extra_low - low ** 2 * square) / low
    # a part below zero is dropped and the other fitted to both points alone
    negative = square < 0
    square = np.where(negative, 0.0, square)
    linear = np.where(negative, (low * extra_low + high * extra_high) / (low ** 2 + high ** 2), linear)
    negative = linear < 0
    linear = np.where(negative, 0.0, linear)
    square = np.where(negative, (low ** 2 * extra_low + high ** 2 * extra_high) / (low ** 4 + high ** 4), square)
    return np.maximum(linear, 0.0), np.maximum(square, 0.0)


def cell_noise(tables):
    """NoiseDensities from the tables of RUNS, each (frequency, inoise, onoise)."""
    missing = [name for name in RUNS if name not in tables]
    if missing:
        raise MeasurementError(f"noise tables missing for {missing}")
    frequency, idle_current, idle_out = tables["idle"]
    for name in RUNS:
        if tables[name][0].shape != frequency.shape or np.any(tables[name][0] != frequency):
            raise MeasurementError(f"the {name} noise run has another frequency grid")
    idle = idle_current ** 2
    parts = {}
    for side in "np":
        low, high = (tables[f"{side}{units}"][1] ** 2 - idle for units in UNITS)
        if np.median(low) <= 0 or np.median(high) <= np.median(low):
            raise MeasurementError(f"the {side} units add no noise that grows with their number")
        parts[side] = _split(np.maximum(low, 0.0), np.maximum(high, 0.0))
    return NoiseDensities(frequency, idle, *parts["n"], *parts["p"], idle_out / idle_current)


def band_rms(frequency, density, low, high):
    """Rms over [low, high] of a one-sided density (units^2/Hz), log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError("the band lies outside the noise table")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(math.sqrt(np.trapezoid(values, grid)))


def shaped_noise(rng, count, rate, frequency, density, top=TOP_FREQUENCY):
    """count samples at rate of Gaussian noise with the one-sided density (units^2/Hz).

    The density is log-log interpolated on the table, held at its first value
    below it, and zero at DC and above top.
    """
    if count < 16 or rate <= 0 or not 0 < top <= rate / 2:
        raise MeasurementError("a noise record needs 16 samples or more and a top under half its rate")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("the noise density must be finite and not negative")
    bins = np.arange(count // 2 + 1) * rate / count
    inside = (bins > 0) & (bins <= min(top, frequency[-1]))
    level = np.zeros(bins.size)
    log_density = np.log(np.maximum(density, 1e-300))
    level[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), log_density))
    spectrum = (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2)
    spectrum *= np.sqrt(level * rate * count / 2)
    return np.fft.irfft(spectrum, n=count)


def units_on_sum(sequence, count, step=MODEL_STEP):
    """Units of each side on sum during each model step, from the delivered steps."""
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    steps = np.array(steps + [0])
    clock = np.floor((np.arange(count) * step - FIRST_EDGE) / CLOCK_PERIOD + 1e-9).astype(int)
    delivered = np.where((clock >= 0) & (clock < len(steps) - 1), steps[np.clip(clock, 0, len(steps) - 1)], 0)
    return np.maximum(delivered, 0), np.maximum(-delivered, 0)


def noise_current(densities, sequence, seed, count, step=MODEL_STEP):
    """Noise current into sum for each of count model steps, from the seed alone."""
    rng = np.random.default_rng(seed)
    rate = 1 / step
    n_units, p_units = units_on_sum(sequence, count, step)
    parts = (
        (np.ones(count), densities.idle),
        (np.sqrt(n_units), densities.n_linear),
        (n_units, densities.n_square),
        (np.sqrt(p_units), densities.p_linear),
        (p_units, densities.p_square),
    )
    current = np.zeros(count)
    for scale, density in parts:
        current += scale * shaped_noise(rng, count, rate, densities.frequency, density)
    return current


def mean_density(densities, sequence, first_edge, clocks):
    """The current density averaged over the clocks of the record."""
    steps, _ = delivered_steps(sequence.codes, sequence.releases)
    steps = np.array(steps[first_edge:first_edge + clocks])
    if steps.size != clocks:
        raise MeasurementError("the record runs past the sequence")
    n_units = np.maximum(steps, 0)
    p_units = np.maximum(-steps, 0)
    return (densities.idle
            + np.mean(n_units) * densities.n_linear + np.mean(n_units ** 2) * densities.n_square
            + np.mean(p_units) * densities.p_linear + np.mean(p_units ** 2) * densities.p_square)

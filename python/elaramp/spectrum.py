"""Tone and first image from a coherent record of the output."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError


@dataclass
class ToneImage:
    tone: float        # amplitude in volts
    image: float       # amplitude of the first image (fclk - fout) in volts
    image_dbc: float


def amplitudes(samples):
    """One-sided amplitude of each bin of a coherent record, no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError("record is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds NaN or infinite values")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size
    return spectrum


def tone_and_image(samples, tone_periods, clock_periods):
    """Tone at bin tone_periods, first image at bin clock_periods - tone_periods."""
    if not 0 < tone_periods < clock_periods / 2:
        raise MeasurementError("the tone must lie between DC and half the clock")
    image_bin = clock_periods - tone_periods
    spectrum = amplitudes(samples)
    if image_bin >= spectrum.size:
        raise MeasurementError("record is sampled too slowly to hold the first image")
    tone = spectrum[tone_periods]
    if tone <= 0:
        raise MeasurementError("no tone in the record")
    image = spectrum[image_bin]
    return ToneImage(float(tone), float(image), float(20 * np.log10(max(image, 1e-30) / tone)))


def resample(time, volts, start, stop, count):
    """Uniform samples on [start, stop), count of them, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("record does not cover the requested window")
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, np.asarray(volts, dtype=float))


def sndr(samples, tone_periods, points_per_clock):
    """Tone power over every other bin from bin 1 to the bin at fclk/2, in dB.

    The record is coherent and taken without a window, points_per_clock
    samples a clock. DC and everything above fclk/2 are left out.
    """
    samples = np.asarray(samples, dtype=float)
    if int(points_per_clock) != points_per_clock or points_per_clock < 1:
        raise MeasurementError("points_per_clock must be a positive whole number")
    amplitudes(samples)
    if samples.size % points_per_clock:
        raise MeasurementError("record does not hold a whole number of clocks")
    record_clocks = samples.size // points_per_clock
    last_bin = record_clocks // 2
    if not 0 < tone_periods < last_bin:
        raise MeasurementError("the tone must lie between DC and half the clock")

    # the bin at half the sample rate has no mirror, so it counts once
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(samples.size + 1) // 2] *= 2
    tone = power[tone_periods]
    rest = power[1:last_bin + 1].sum() - tone
    if tone <= 0:
        raise MeasurementError("no tone in the record")
    if rest <= 0:
        raise MeasurementError("no noise or distortion in the record")
    return float(10 * np.log10(tone / rest))


def band_noise(samples, points_per_clock):
    """Rms of a record over every bin from bin 1 to the bin at fclk/2, in its own units."""
    samples = np.asarray(samples, dtype=float)
    if int(points_per_clock) != points_per_clock or points_per_clock < 1:
        raise MeasurementError("points_per_clock must be a positive whole number")
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("record is too short or holds NaN or infinite values")
    if samples.size % points_per_clock:
        raise MeasurementError("record does not hold a whole number of clocks")
    last_bin = samples.size // points_per_clock // 2
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(samples.size + 1) // 2] *= 2
    return float(np.sqrt(power[1:last_bin + 1].sum()) / samples.size)

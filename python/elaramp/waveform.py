"""Reading simulated waveforms and the settled levels at clock edges."""

import numpy as np

CLOCK_PERIOD = 1e-6
FIRST_EDGE = 0.5e-6     # rising edge 0 of the bench clock
SETTLE_MARGIN = 20e-9   # levels are read this long before the judged edge


class MeasurementError(ValueError):
    """A waveform that cannot be measured."""


def edge_time(edge):
    return FIRST_EDGE + edge * CLOCK_PERIOD


def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * columns} columns and some rows, got shape {data.shape}")
    time = data[:, 0]
    values = data[:, 1::2].T
    check_waveform(time, *values)
    return time, values


def check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("waveform has fewer than two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time is not finite and increasing")
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasurementError("waveform columns differ in length")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("waveform holds NaN or infinite values")


def levels_at(time, volts, instants):
    """Linear interpolation at the instants, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    check_waveform(time, volts)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"levels wanted from {instants.min():.3g} s to {instants.max():.3g} s, "
            f"record covers {time[0]:.3g} s to {time[-1]:.3g} s")
    return np.interp(instants, time, volts)


def settled_levels(time, volts, edges):
    """Output levels just before the given clock edges."""
    return levels_at(time, volts, [edge_time(edge) - SETTLE_MARGIN for edge in edges])


def window_mean(time, values, start, stop):
    """Time average over [start, stop] of a waveform held piecewise linear."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.3g} s to {stop:.3g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))

"""Model parameters from the block runs: bit cells, passives and the loop."""

import math
import re

import numpy as np

from .waveform import MeasurementError

BITS = 6
FIRST_PULSE = 2e-6       # bits 0 to 5 of one side
PULSE_SPACING = 2e-6
PULSE_WIDTH = 1e-6
PASSIVES_FREQUENCY = 1e3


def pulse_start(bit):
    return FIRST_PULSE + PULSE_SPACING * bit


def _crossing(time, values, start, level):
    """First instant after start at which values pass level, interpolated."""
    after = np.nonzero((time > start) & (values > level))[0]
    if after.size == 0 or after[0] == 0:
        raise MeasurementError(f"no crossing after {start:.3g} s")
    k = after[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def bit_cells(time, current, side):
    """Current, edge delay and extra charge of each bit of one side from its array run.

    current is the array's current into sum with sum held at vcm, while each
    bit of side ("n" or "p") is on for one clock in turn. A bit's current is its mean
    over the last 40% of its pulse, its delay the mean of the 50% crossings
    after the pulse's two edges, and its charge what the pulse delivers
    beyond current times width. N currents leave sum, so their sign is
    turned to give positive figures, and a cell of the wrong sign fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 100:
        raise MeasurementError("the array run has too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the array run holds NaN values or a time axis that does not rise")
    if side not in ("n", "p"):
        raise MeasurementError(f"no array side {side!r}")
    last = pulse_start(BITS - 1) + PULSE_SPACING
    if time[0] > 0 or time[-1] < last - 0.1e-6:
        raise MeasurementError("the array run does not cover every pulse")

    idle = (time > FIRST_PULSE - 0.8e-6) & (time < FIRST_PULSE - 0.1e-6)
    if np.count_nonzero(idle) < 2:
        raise MeasurementError("the array run has no idle window before the first pulse")
    baseline = float(np.mean(current[idle]))

    sign = -1.0 if side == "n" else 1.0
    level = sign * (current - baseline)
    parameters = {}
    for bit in range(BITS):
        start = pulse_start(bit)
        flat = (time > start + 0.6 * PULSE_WIDTH) & (time < start + 0.95 * PULSE_WIDTH)
        window = (time > start - 0.1e-6) & (time < start + PULSE_SPACING - 0.1e-6)
        if np.count_nonzero(flat) < 2 or np.count_nonzero(window) < 10:
            raise MeasurementError(f"too few points in the pulse of {side} bit {bit}")
        cell = float(np.mean(level[flat]))
        if not cell > 0:
            raise MeasurementError(f"{side} bit {bit} drives {cell:.3g} A, of the wrong sign")
        rise = _crossing(time, level, start, cell / 2) - start
        fall = _crossing(time, -level, start + PULSE_WIDTH, -cell / 2) - (start + PULSE_WIDTH)
        charge = float(np.trapezoid(level[window], time[window])) - cell * PULSE_WIDTH
        parameters[f"{side}_current_{bit}"] = cell
        parameters[f"{side}_delay_{bit}"] = max(0.0, (rise + fall) / 2)
        parameters[f"{side}_charge_{bit}"] = charge
    return parameters


def read_echoed(text, names):
    """Values printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{name}: {len(found)} lines where one was expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name}: cannot read {found[0]!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values[name] = value
    return values


def passives(text):
    """Capacitance, leak and clear conductance from the passives run's log.

    The run prints the admittance from out into sum at PASSIVES_FREQUENCY,
    open, with the leak closed and with clear closed.
    """
    values = read_echoed(text, ("open_real", "open_imag", "leak_real", "clear_real"))
    result = {
        "capacitance": values["open_imag"] / (2 * math.pi * PASSIVES_FREQUENCY),
        "leak_conductance": values["leak_real"] - values["open_real"],
        "clear_conductance": values["clear_real"] - values["open_real"],
    }
    for name, value in result.items():
        if not value > 0:
            raise MeasurementError(f"{name} is {value:.3g}, not positive")
    return result


def read_loop(path):
    """Frequency, out and sum from the loop run's wrdata table of v(out) and v(sum)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable AC table ({error})") from error
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected 6 columns and some rows, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != data[:, 3]) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: NaN values or frequency columns that disagree")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]

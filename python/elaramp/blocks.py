"""Model parameters from the block runs: bit cells, passives and the loop."""

import math
import re

import numpy as np

from .sequence import CLEAR_CLOCKS, MID_CODE, Sequence
from .waveform import CLOCK_PERIOD, MeasurementError, edge_time

BITS = 6
RELEASE_EDGE = 1
FIRST_PULSE_EDGE = RELEASE_EDGE + CLEAR_CLOCKS + 1    # one idle clock after clear
PULSE_SPACING = 2 * CLOCK_PERIOD
PULSE_WIDTH = CLOCK_PERIOD
CENTROID_WINDOW = 0.9e-6   # each side of a pulse's middle, clear of its neighbours
PASSIVES_FREQUENCY = 1e3


def pulse_start(bit):
    """Nominal clock edge at which the array run turns bit on."""
    return edge_time(FIRST_PULSE_EDGE) + PULSE_SPACING * bit


def array_sequence(side):
    """Codes that turn each bit of one side on for one clock in turn, through the logic.

    A rising code gives a positive step, which the N cells sink.
    """
    if side not in ("n", "p"):
        raise MeasurementError(f"no array side {side!r}")
    sign = 1 if side == "n" else -1
    codes = [MID_CODE] * FIRST_PULSE_EDGE
    for bit in range(BITS):
        code = codes[-1] + sign * 2 ** bit
        codes += [code, code]
    return Sequence(codes, {RELEASE_EDGE}, [])


def bit_cells(time, current, side):
    """Current, edge delay and extra charge of each bit of one side from its array run.

    current is the array's current into sum with sum held at vcm, while each
    bit of side ("n" or "p") is on for one clock in turn, driven through the
    macro's logic from the bench's clock. A bit's current is its mean over
    the last 40% of its pulse, and its charge what the pulse delivers beyond
    current times width. The side's delay, from the nominal clock edge,
    gives the model's pulses (each bit's current for one clock and its charge
    at turn-on) the centroid of the measured ones, taken together. N currents leave sum, so their sign is
    turned to give positive figures, and a cell of the wrong sign fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 100:
        raise MeasurementError("the array run has too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) < 0):
        raise MeasurementError("the array run holds NaN values or a time axis that does not rise")
    # the logic's events can print one instant twice; the later value stands
    kept = np.append(np.diff(time) > 0, True)
    time, current = time[kept], current[kept]
    if side not in ("n", "p"):
        raise MeasurementError(f"no array side {side!r}")
    last = pulse_start(BITS - 1) + PULSE_SPACING
    if time[0] > 0 or time[-1] < last - 0.1e-6:
        raise MeasurementError("the array run does not cover every pulse")

    first = pulse_start(0)
    idle = (time > first - 0.8e-6) & (time < first - 0.1e-6)
    if np.count_nonzero(idle) < 2:
        raise MeasurementError("the array run has no idle window before the first pulse")
    baseline = float(np.mean(current[idle]))

    sign = -1.0 if side == "n" else 1.0
    level = sign * (current - baseline)
    parameters = {}
    areas, moments = [], []
    for bit in range(BITS):
        start = pulse_start(bit)
        middle = start + PULSE_WIDTH / 2
        flat = (time > start + 0.6 * PULSE_WIDTH) & (time < start + 0.95 * PULSE_WIDTH)
        window = np.abs(time - middle) < CENTROID_WINDOW
        if np.count_nonzero(flat) < 2 or np.count_nonzero(window) < 10:
            raise MeasurementError(f"too few points in the pulse of {side} bit {bit}")
        cell = float(np.mean(level[flat]))
        if not cell > 0:
            raise MeasurementError(f"{side} bit {bit} drives {cell:.3g} A, of the wrong sign")

        area = float(np.trapezoid(level[window], time[window]))
        moment = float(np.trapezoid(level[window] * (time[window] - middle), time[window]))
        charge = area - cell * PULSE_WIDTH
        parameters[f"{side}_current_{bit}"] = cell
        parameters[f"{side}_charge_{bit}"] = charge
        # the model delivers the charge at turn-on, half a clock before the middle
        areas.append(area)
        moments.append(moment + charge * PULSE_WIDTH / 2)

    # The cells settle with a tail of tens of nanoseconds, so the signal band
    # sees the pulses' centroids, not their 50 % crossings. The small bits of
    # some mismatch samples still settle through the whole clock, so one delay
    # is taken for the side, weighted by each bit's pulse.
    delay = sum(moments) / sum(areas)
    if not delay >= 0:
        raise MeasurementError(f"side {side} leads its clock edge by {-delay:.3g} s")
    for bit in range(BITS):
        parameters[f"{side}_delay_{bit}"] = delay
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

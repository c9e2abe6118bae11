"""Production trim of the integrating capacitor from the two step slopes.

With the leak off, the DAC steps +16 codes for four clocks from mid-code,
idles four clocks, steps -16 codes for four clocks and idles four more. Each
slope is the settled change over 64 codes. The capacitor code is set from the
mean of the two slopes, and the slopes are measured again at that code.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sequence import trim_sequence
from .waveform import MeasurementError, read_table, settled_levels

TARGET_SLOPE = 1.10e-3    # volts per code
FIXED_CAP = 8.5e-12
UNIT_CAP = 96.8e-15
CODES = 32
NOMINAL_CODE = 16
PHASE_CODES = 64          # 16 codes for four clocks
SIGN_MISMATCH = 0.10      # larger differences between the two slopes are faults


class TrimError(RuntimeError):
    """The part cannot be trimmed, or the measurement is faulty."""


@dataclass
class Slopes:
    rising: float     # volts per code during the +16 phase
    falling: float    # volts per code during the -16 phase

    @property
    def mean(self):
        return (self.rising + self.falling) / 2

    def error_pct(self):
        """The worse of the two slopes' errors against the target, in percent."""
        return max(abs(self.rising / TARGET_SLOPE - 1), abs(self.falling / TARGET_SLOPE - 1)) * 100


@dataclass
class TrimResult:
    code: int
    untrimmed: Slopes   # at the starting code
    trimmed: Slopes     # measured again at the chosen code


def capacitance(code):
    return FIXED_CAP + code * UNIT_CAP


def slopes_from_levels(levels):
    """Slopes from the settled levels before, between and after the two phases."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (3,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"expected three finite settled levels, got {levels!r}")
    start, top, end = levels
    rising = (top - start) / PHASE_CODES
    falling = (top - end) / PHASE_CODES
    if rising <= 0:
        raise TrimError(f"the +16 phase moved the output by {top - start:.4g} V: step sign swapped or no step")
    if falling <= 0:
        raise TrimError(f"the -16 phase moved the output by {end - top:.4g} V: step sign swapped or no step")
    if abs(rising / falling - 1) > SIGN_MISMATCH:
        raise TrimError(
            f"rising slope {rising * 1e3:.4f} mV and falling slope {falling * 1e3:.4f} mV per code "
            f"differ by more than {SIGN_MISMATCH:.0%}: a step of one sign is wrong in size")
    return Slopes(rising, falling)


def waveform_levels(waveform):
    """Settled levels of one trim measurement, from a wrdata file or a (time, volts) pair."""
    if isinstance(waveform, (str, Path)):
        time, (volts,) = read_table(waveform, 1)
    else:
        time, volts = waveform
    sequence = trim_sequence()
    return settled_levels(time, volts, [edge for edge, _ in sequence.points])


def code_for(slopes, code):
    """Capacitor code that brings the mean slope to the target."""
    needed = capacitance(code) * slopes.mean / TARGET_SLOPE
    exact = (needed - FIXED_CAP) / UNIT_CAP
    chosen = int(round(exact))
    if not 0 <= chosen < CODES:
        raise TrimError(
            f"mean slope {slopes.mean * 1e3:.4f} mV per code at code {code} needs code {exact:.1f}, "
            f"beyond the bank of 0 to {CODES - 1}")
    return chosen


def trim(measure, start_code=NOMINAL_CODE):
    """Run the trim with measure(code), which returns one trim measurement's waveform."""
    untrimmed = slopes_from_levels(waveform_levels(measure(start_code)))
    code = code_for(untrimmed, start_code)
    trimmed = slopes_from_levels(waveform_levels(measure(code)))
    return TrimResult(code, untrimmed, trimmed)


def read_measurement(path):
    """Code and settled levels of one tester measurement file.

    The file holds a line "code N" and a line "levels START TOP END" in volts,
    in either order. Blank lines and text after "#" are ignored.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable measurement ({error})") from error

    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in ("code", "levels"):
            raise MeasurementError(f"{path}:{number}: unknown line {line.strip()!r}")
        if key in fields:
            raise MeasurementError(f"{path}:{number}: second {key} line")
        fields[key] = (number, values)

    for key in ("code", "levels"):
        if key not in fields:
            raise MeasurementError(f"{path}: no {key} line")

    number, values = fields["code"]
    if len(values) != 1 or not values[0].isdigit() or not 0 <= int(values[0]) < CODES:
        raise MeasurementError(f"{path}:{number}: code must be one integer from 0 to {CODES - 1}, got {values}")
    code = int(values[0])

    number, values = fields["levels"]
    if len(values) != 3:
        raise MeasurementError(f"{path}:{number}: expected three levels, got {len(values)}")
    try:
        levels = [float(value) for value in values]
    except ValueError as error:
        raise MeasurementError(f"{path}:{number}: unparsable level ({error})") from error
    if not all(math.isfinite(level) for level in levels):
        raise MeasurementError(f"{path}:{number}: levels must be finite, got {values}")
    return code, levels


def measured_slopes(path, expected_code=None):
    code, levels = read_measurement(path)
    if expected_code is not None and code != expected_code:
        raise MeasurementError(f"{path}: measured at code {code}, the chosen code is {expected_code}")
    try:
        return code, slopes_from_levels(levels)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from error


def slope_errors(slopes):
    return [(slope / TARGET_SLOPE - 1) * 100 for slope in (slopes.rising, slopes.falling)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m elaramp.trim",
        description="Capacitor code of one part from its tester measurements.",
        epilog="Exit status: 0 trimmed, 1 the part cannot be trimmed, 2 a measurement cannot be read.")
    parser.add_argument("--start", required=True, metavar="FILE", help="measurement at the start code")
    parser.add_argument("--trimmed", metavar="FILE", help="measurement at the chosen code")
    arguments = parser.parse_args(argv)

    try:
        start_code, untrimmed = measured_slopes(arguments.start)
        code = code_for(untrimmed, start_code)
        trimmed = None
        if arguments.trimmed:
            _, trimmed = measured_slopes(arguments.trimmed, code)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except TrimError as error:
        print(f"error: part cannot be trimmed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"start_code = {start_code}")
    for label, slopes in (("start", untrimmed), ("trimmed", trimmed)):
        if slopes is not None:
            rising, falling = slope_errors(slopes)
            print(f"{label}_rising_error_pct = {rising:+.4f}")
            print(f"{label}_falling_error_pct = {falling:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

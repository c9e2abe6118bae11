"""Drift of the output's mean across a coherent record."""

import math

from .ramp import NOMINAL_LSB
from .waveform import MeasurementError, settled_levels


def period_drift(time, volts, first, last, period_clocks, lsb=NOMINAL_LSB):
    """Change of the output's one-period mean over one tone period, in LSB.

    first and last are (edge, ideal accumulated code) at the ends of a record
    of whole tone periods. The mean over one period ending at t moves at
    (v(t) - v(t - T)) / T, and the periodic part cancels in that difference,
    so the drift is the change of the settled level between the ends, less the
    change of the ideal code, shared among the periods.
    """
    try:
        (first_edge, first_code), (last_edge, last_code) = first, last
        codes = [float(first_code), float(last_code)]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record ends must be (edge, code) pairs ({error})") from error
    span = last_edge - first_edge
    if period_clocks < 1 or span < period_clocks or span % period_clocks:
        raise MeasurementError("the record must hold whole tone periods")
    if not (lsb > 0 and all(math.isfinite(code) for code in codes)):
        raise MeasurementError("the ideal codes must be finite and the LSB positive")
    before, after = settled_levels(time, volts, [first_edge, last_edge])
    change = (after - before) / lsb - (codes[1] - codes[0])
    return float(change * period_clocks / span)

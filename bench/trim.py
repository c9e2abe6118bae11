#!/usr/bin/env python3
"""Trim bench: the production trim at 1.2 V and 27 C, then slopes and leak corner here."""

import os

from simulate import simulate

from elaramp.leak import decay_corner
from elaramp.sequence import leak_sequence, trim_sequence
from elaramp.stimulus import stop_time
from elaramp.trim import NOMINAL_CODE, slopes_from_levels, trim, waveform_levels
from elaramp.waveform import edge_time, settled_levels

TRIM_VDD = 1.2
TRIM_TEMP = 27

steps = trim_sequence()


def tester(vdd=None, temp=None, label="run"):
    def measure(code):
        time, (out,) = simulate(f"trim_{label}_code{code}", steps, stop_time(steps), ["v(out)"],
                                trim_code=code, leak_on=0, vdd=vdd, temp=temp)
        return time, out
    return measure


def slopes_here(code):
    return slopes_from_levels(waveform_levels(tester()(code)))


result = trim(tester(TRIM_VDD, TRIM_TEMP, "tester"))
print(f"trim_code = {result.code}")
print(f"tester_error_pct = {result.trimmed.error_pct():.4f}")

untrimmed = slopes_here(NOMINAL_CODE)
trimmed = untrimmed if result.code == NOMINAL_CODE else slopes_here(result.code)

decay = leak_sequence()
time, (out,) = simulate(f"leak_code{result.code}", decay, stop_time(decay), ["v(out)"],
                        trim_code=result.code, leak_on=1)
edges = [edge for edge, _ in decay.points]
levels = settled_levels(time, out, edges)
corner = decay_corner([edge_time(edge) for edge in edges[1:]], levels[1:], levels[0])

print(f"rising_mv = {trimmed.rising * 1e3:.5f}")
print(f"falling_mv = {trimmed.falling * 1e3:.5f}")
print(f"untrimmed_error_pct = {untrimmed.error_pct():.4f}")
print(f"slope_error_pct = {trimmed.error_pct():.4f}")
print(f"leak_corner_khz = {corner / 1e3:.4f}")
print(f"note: trimmed at {TRIM_VDD} V and {TRIM_TEMP} C, measured at {os.environ['SIGNOFF_VDD']} V "
      f"and {os.environ['SIGNOFF_TEMP']} C")

#!/usr/bin/env python3
"""Trim bench: the production trim at 1.2 V and 27 C, then slopes and leak corner here."""

import os
import sys

from simulate import simulate

from elaramp.leak import decay_corner
from elaramp.sequence import leak_sequence, trim_sequence
from elaramp.stimulus import stop_time
from elaramp.trim import NOMINAL_CODE, slopes_from_levels, trim, waveform_levels
from elaramp.waveform import edge_time, settled_levels

TRIM_VDD = 1.2
TRIM_TEMP = 27
# settled levels are all it reads, so a 20 ns print step, which also caps the time step, serves
STEP = 20e-9
EXTREMES = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (0, 70)]

steps = trim_sequence()

# runs at the same supply, temperature and code are made once
waveforms = {}


def tester(vdd=None, temp=None, label="run"):
    conditions = (float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd,
                  float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp)

    def measure(code):
        if (conditions, code) not in waveforms:
            time, (out,) = simulate(f"trim_{label}_code{code}", steps, stop_time(steps), ["v(out)"],
                                    trim_code=code, leak_on=0, vdd=vdd, temp=temp, step=STEP)
            waveforms[conditions, code] = time, out
        return waveforms[conditions, code]
    return measure


def slopes_here(code):
    return slopes_from_levels(waveform_levels(tester()(code)))


result = trim(tester(TRIM_VDD, TRIM_TEMP, "tester"))
print(f"trim_code = {result.code}")
print(f"tester_error_pct = {result.trimmed.error_pct():.4f}")

# extremes mode, for make trim-mismatch
# It measures the trimmed slopes at the four supply and temperature extremes of
# this sample, in place of the slopes here and the leak corner.
if os.environ.get("ELARAMP_TRIM_EXTREMES") == "1":
    errors = {}
    for vdd, temp in EXTREMES:
        waveform = tester(vdd, temp, f"{vdd:g}v_{temp:g}c")(result.code)
        errors[vdd, temp] = slopes_from_levels(waveform_levels(waveform)).error_pct()
        print(f"note: slope error {errors[vdd, temp]:.4f} % at {vdd:g} V and {temp:g} C")
    (worst_vdd, worst_temp), worst = max(errors.items(), key=lambda item: item[1])
    print(f"slope_error_pct = {worst:.4f}")
    print(f"worst_vdd = {worst_vdd:g}")
    print(f"worst_temp = {worst_temp:g}")
    sys.exit(0)

untrimmed = slopes_here(NOMINAL_CODE)
trimmed = untrimmed if result.code == NOMINAL_CODE else slopes_here(result.code)

decay = leak_sequence()
time, (out,) = simulate(f"leak_code{result.code}", decay, stop_time(decay), ["v(out)"],
                        trim_code=result.code, leak_on=1, step=STEP)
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

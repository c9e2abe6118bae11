#!/usr/bin/env python3
"""Trim bench: the production trim at 1.2 V and 27 C, then the slopes at a row's conditions or the leak corner."""

import os
import re
import sys
from pathlib import Path

from simulate import simulate

from elaramp.leak import decay_corner
from elaramp.sequence import leak_sequence, trim_sequence
from elaramp.stimulus import stop_time
from elaramp.trim import NOMINAL_CODE, code_for, slopes_from_levels, trim, waveform_levels
from elaramp.waveform import edge_time, settled_levels

TRIM_VDD = 1.2
TRIM_TEMP = 27
# the print step caps the time step; 5 ns moves the slopes by under 0.004 % and takes twice as long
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


def run_kind():
    """'row' for a run at a slope row's supply and temperature, 'corner' for the corner's own run.

    A row's run makes the tester's code from the tester's first measurement
    and measures its own slopes. The corner's own run makes the whole
    production trim and the leak decay, which only the leak row reads.
    signoff's environment is the same for both except the run's folder, which
    signoff names after the corner, then _temp_T_vdd_V where a row's supply
    and temperature list (or --at) set them, then _sample_N. At the slow and
    fast corners a row's extreme and the corner's own conditions are equal,
    so the folder's name is read, and any other name stops the bench.
    """
    folder = Path(os.environ["SIGNOFF_DIR"]).name
    corner = os.environ["SIGNOFF_CORNER"]
    match = re.fullmatch(rf"{re.escape(corner)}(?:_temp_([^_]+)_vdd_([^_]+))?(?:_sample_(\d+))?", folder)
    if not match:
        sys.exit(f"run folder {folder!r} is neither the own run of corner {corner!r} nor one at a row's "
                 f"supply and temperature, so the trim bench cannot tell which figures to make")
    temp, vdd, sample = match.groups()
    if sample is not None and sample != os.environ.get("SIGNOFF_SEED"):
        sys.exit(f"run folder {folder!r} names sample {sample}, signoff gives seed {os.environ.get('SIGNOFF_SEED')!r}")
    if temp is None:
        return "corner"
    try:
        named = float(vdd), float(temp)
    except ValueError:
        sys.exit(f"run folder {folder!r} names no number for the supply or temperature")
    if named != (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])):
        sys.exit(f"run folder {folder!r} names other conditions than signoff's {os.environ['SIGNOFF_VDD']} V "
                 f"and {os.environ['SIGNOFF_TEMP']} C")
    return "row"


def print_slopes(untrimmed, trimmed):
    print(f"rising_mv = {trimmed.rising * 1e3:.5f}")
    print(f"falling_mv = {trimmed.falling * 1e3:.5f}")
    print(f"untrimmed_error_pct = {untrimmed.error_pct():.4f}")
    print(f"slope_error_pct = {trimmed.error_pct():.4f}")


def leak_corner(code):
    decay = leak_sequence()
    time, (out,) = simulate(f"leak_code{code}", decay, stop_time(decay), ["v(out)"],
                            trim_code=code, leak_on=1, step=STEP)
    edges = [edge for edge, _ in decay.points]
    levels = settled_levels(time, out, edges)
    return decay_corner([edge_time(edge) for edge in edges[1:]], levels[1:], levels[0])


extremes = os.environ.get("ELARAMP_TRIM_EXTREMES") == "1"
whole = os.environ.get("ELARAMP_TRIM_WHOLE") == "1"
if extremes and whole:
    sys.exit("ELARAMP_TRIM_EXTREMES and ELARAMP_TRIM_WHOLE exclude each other")
kind = "extremes" if extremes else "whole" if whole else run_kind()
here = f"{os.environ['SIGNOFF_VDD']} V and {os.environ['SIGNOFF_TEMP']} C"

# a row's supply and temperature: the tester's code from its first measurement
if kind == "row":
    tester_slopes = slopes_from_levels(waveform_levels(tester(TRIM_VDD, TRIM_TEMP, "tester")(NOMINAL_CODE)))
    code = code_for(tester_slopes, NOMINAL_CODE)
    print(f"trim_code = {code}")
    untrimmed = slopes_here(NOMINAL_CODE)
    print_slopes(untrimmed, untrimmed if code == NOMINAL_CODE else slopes_here(code))
    print(f"note: code from the tester's run at {TRIM_VDD} V and {TRIM_TEMP} C, slopes at {here}; "
          f"the leak corner is made in the corner's own run")
    sys.exit(0)

result = trim(tester(TRIM_VDD, TRIM_TEMP, "tester"))
print(f"trim_code = {result.code}")
print(f"tester_error_pct = {result.trimmed.error_pct():.4f}")

# extremes mode, for make trim-mismatch
# It measures the trimmed slopes at the four supply and temperature extremes of
# this sample, in place of the slopes here and the leak corner.
if kind == "extremes":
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

# whole mode, for make crossings, where one run at the crossing serves every row
if kind == "whole":
    untrimmed = slopes_here(NOMINAL_CODE)
    print_slopes(untrimmed, untrimmed if result.code == NOMINAL_CODE else slopes_here(result.code))

print(f"leak_corner_khz = {leak_corner(result.code) / 1e3:.4f}")
print(f"note: trimmed at {TRIM_VDD} V and {TRIM_TEMP} C, measured at {here}")

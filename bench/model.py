#!/usr/bin/env python3
"""Model bench: block runs at the corner and sample, then the model over a long tone record."""

import os
import sys
from pathlib import Path

from blocks import block_parameters

from elaramp.model import run_model
from elaramp.sequence import tone_sequence
from elaramp.spectrum import sndr, tone_and_image

TRIM_CODE = 16
PERIOD_CLOCKS = 32
RAMP_CLOCKS = 1024       # the tone's rise, long enough for the leak to settle
RECORD_CLOCKS = 8192
POINTS_PER_CLOCK = 16

parameters, fit = block_parameters(TRIM_CODE, leak_on=1)

sequence = tone_sequence(ramp_clocks=RAMP_CLOCKS, record_clocks=RECORD_CLOCKS, period_clocks=PERIOD_CLOCKS)
first = sequence.points[0][0]
samples = run_model(Path(os.environ["SIGNOFF_DIR"]) / "model", parameters, sequence, leak_on=1,
                    first_edge=first, points=POINTS_PER_CLOCK)
samples = samples[:RECORD_CLOCKS * POINTS_PER_CLOCK]
tone_periods = RECORD_CLOCKS // PERIOD_CLOCKS
result = tone_and_image(samples, tone_periods, RECORD_CLOCKS)

print(f"note: the model at trim code {TRIM_CODE} with parameters from this run's array, passives and "
      f"loop runs; SNDR from DC to fclk/2 over {RECORD_CLOCKS} clocks after {RAMP_CLOCKS} of rise")
print(f"loop_fit_error_db = {fit.error_db:.3f}")
print(f"loop_fit_error_deg = {fit.error_deg:.2f}")
print(f"capacitance_pf = {parameters['capacitance'] * 1e12:.4f}")
print(f"unit_current_na = {parameters['n_current_0'] * 1e9:.4f}")
print(f"full_scale_ratio = {sum(parameters[f'p_current_{bit}'] for bit in range(6)) / sum(parameters[f'n_current_{bit}'] for bit in range(6)):.5f}")
print(f"image_dbc = {result.image_dbc:.2f}")
print(f"sndr_db = {sndr(samples, tone_periods, POINTS_PER_CLOCK):.2f}")
sys.stdout.flush()

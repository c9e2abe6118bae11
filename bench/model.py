#!/usr/bin/env python3
"""Model bench: block runs at the corner and sample, then the model over a long tone record."""

import os
import sys
from pathlib import Path

import numpy as np

from blocks import block_parameters

from elaramp.model import model_steps, run_model
from elaramp.noise import band_rms, mean_density, noise_current
from elaramp.sequence import tone_sequence
from elaramp.spectrum import band_noise, sndr, tone_and_image
from elaramp.waveform import CLOCK_PERIOD

TRIM_CODE = 16
PERIOD_CLOCKS = 32
RAMP_CLOCKS = 1024       # the tone's rise, long enough for the leak to settle
RECORD_CLOCKS = 8192
POINTS_PER_CLOCK = 16

parameters, fit, densities = block_parameters(TRIM_CODE, leak_on=1, noise=True)

sequence = tone_sequence(ramp_clocks=RAMP_CLOCKS, record_clocks=RECORD_CLOCKS, period_clocks=PERIOD_CLOCKS)
first = sequence.points[0][0]
folder = Path(os.environ["SIGNOFF_DIR"])

# The noise current's seed is the mismatch sample's, so a sample always draws the same record.
# A corner's nominal run has no sample, and its noise takes seed 0.
seed = int(os.environ["SIGNOFF_SEED"] or 0)
current = noise_current(densities, sequence, seed, model_steps(sequence))

# The model is linear in the current into sum, so the noise alone is the difference of the two runs.
records = {}
for name, noise in (("model", None), ("model_noise", current)):
    samples = run_model(folder / name, parameters, sequence, leak_on=1, first_edge=first,
                        points=POINTS_PER_CLOCK, noise=noise)
    records[name] = samples[:RECORD_CLOCKS * POINTS_PER_CLOCK]
tone_periods = RECORD_CLOCKS // PERIOD_CLOCKS
result = tone_and_image(records["model_noise"], tone_periods, RECORD_CLOCKS)
noise_rms = band_noise(records["model_noise"] - records["model"], POINTS_PER_CLOCK)

# the same band from the noise run's densities and the record's mean units on sum
record_density = mean_density(densities, sequence, first, RECORD_CLOCKS) * densities.transimpedance ** 2
estimate = band_rms(densities.frequency, record_density, 1 / (RECORD_CLOCKS * CLOCK_PERIOD), 0.5 / CLOCK_PERIOD)

print(f"note: the model at trim code {TRIM_CODE} with parameters from this run's array, passives and "
      f"loop runs; SNDR from DC to fclk/2 over {RECORD_CLOCKS} clocks after {RAMP_CLOCKS} of rise")
print(f"note: ngspice has no periodic noise analysis and its devices are silent in a transient, so the "
      f"noise is an estimate from .noise runs of the static circuit at this corner and sample, added "
      f"to the model as a current into sum seeded by the sample ({seed}) and following the units on sum")
print(f"loop_fit_error_db = {fit.error_db:.3f}")
print(f"loop_fit_error_deg = {fit.error_deg:.2f}")
print(f"capacitance_pf = {parameters['capacitance'] * 1e12:.4f}")
print(f"unit_current_na = {parameters['n_current_0'] * 1e9:.4f}")
print(f"full_scale_ratio = {sum(parameters[f'p_current_{bit}'] for bit in range(6)) / sum(parameters[f'n_current_{bit}'] for bit in range(6)):.5f}")
print(f"image_dbc = {result.image_dbc:.2f}")
print(f"tone_mv_rms = {result.tone / np.sqrt(2) * 1e3:.3f}")
print(f"noise_uv = {noise_rms * 1e6:.1f}")
print(f"noise_estimate_uv = {estimate * 1e6:.1f}")
print(f"sndr_noiseless_db = {sndr(records['model'], tone_periods, POINTS_PER_CLOCK):.2f}")
print(f"sndr_db = {sndr(records['model_noise'], tone_periods, POINTS_PER_CLOCK):.2f}")
sys.stdout.flush()

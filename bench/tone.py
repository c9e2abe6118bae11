#!/usr/bin/env python3
"""Tone bench: first image and power of the whole circuit during the test tone."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from blocks import block_parameters
from logic_power import logic_power
from simulate import simulate

from elaramp.agreement import record_difference
from elaramp.model import run_model
from elaramp.sequence import tone_sequence
from elaramp.settling import period_drift
from elaramp.spectrum import resample, tone_and_image
from elaramp.stimulus import stop_time
from elaramp.waveform import edge_time, window_mean

POINTS_PER_CLOCK = 64
PERIOD_CLOCKS = 32
VCM = 0.6
VDUMP = 0.6
TRIM_CODE = 16

# the process's Liberty for the logic's share
LOGIC_CORNER = {"tt": "tt", "ss": "slow", "ff": "fast"}

sequence = tone_sequence(period_clocks=PERIOD_CLOCKS)
first_point, last_point = sequence.points
first, last = first_point[0], last_point[0]
start, stop = edge_time(first), edge_time(last)
record_clocks = last - first


def model_record():
    """The model with this run's block parameters, on the same codes and record.

    The model runs without its noise current, because the transistors are
    silent in a transient.
    """
    parameters, _, _ = block_parameters(TRIM_CODE, leak_on=1)
    return run_model(Path(os.environ["SIGNOFF_DIR"]) / "model", parameters, sequence, leak_on=1,
                     first_edge=first, points=POINTS_PER_CLOCK)


# the model's block runs and the logic's flow run beside the transistors
background = ThreadPoolExecutor(max_workers=2)
modelled = background.submit(model_record)
logic = background.submit(logic_power, LOGIC_CORNER[os.environ["SIGNOFF_PROCESS"]],
                          Path(os.environ["SIGNOFF_DIR"]) / "logic_power")

supplies = ["i(vdda)", "i(vddd)", "i(vref_supply)"]
exchanged = ["i(vcm)", "i(vdump)"]
time, values = simulate("tone", sequence, stop_time(sequence), ["v(out)", "v(vdda)"] + supplies + exchanged,
                        trim_code=TRIM_CODE, leak_on=1, step=20e-9)
out, vdda = values[0], values[1]

samples = resample(time, out, start, stop, record_clocks * POINTS_PER_CLOCK)
result = tone_and_image(samples, record_clocks // PERIOD_CLOCKS, record_clocks)
drift = period_drift(time, out, first_point, last_point, PERIOD_CLOCKS)

vdd = window_mean(time, vdda, start, stop)
supply_power = sum(-vdd * window_mean(time, current, start, stop) for current in values[2:5])
exchange_power = (abs(VCM * window_mean(time, values[5], start, stop))
                  + abs(VDUMP * window_mean(time, values[6], start, stop)))
analog_power = supply_power + exchange_power

model_samples = modelled.result()
model = tone_and_image(model_samples, record_clocks // PERIOD_CLOCKS, record_clocks)
difference = record_difference(model_samples, samples, record_clocks // PERIOD_CLOCKS)

# both records on the same instants, kept in the run folder for a look afterwards
np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "records.txt", np.column_stack([samples, model_samples]),
           header="transistors model (V)")
logic_power_w = logic.result().total

print(f"note: power counts vdda, vddd, iref from its supply, the power exchanged with vcm and vdump, "
      f"and the logic's share from OpenSTA on the routed netlist with this record's activity")
print(f"note: the model takes its parameters from this run's array, passives and loop runs, "
      f"and runs without noise because the transistors are silent in a transient")
print(f"note: model_difference_db is the rms of model less transistors, {POINTS_PER_CLOCK} samples a clock "
      f"on the same instants, over the tone's rms; only each record's mean is removed, no delay or gain")
print(f"tone_mv = {result.tone * 1e3:.3f}")
print(f"exchange_uw = {exchange_power * 1e6:.4f}")
print(f"image_dbc = {result.image_dbc:.2f}")
print(f"model_image_dbc = {model.image_dbc:.2f}")
print(f"model_error_db = {abs(model.image_dbc - result.image_dbc):.2f}")
print(f"model_difference_db = {difference.difference_db:.2f}")
print(f"model_offset_mv = {difference.offset * 1e3:.3f}")
print(f"analog_power_uw = {analog_power * 1e6:.3f}")
print(f"logic_power_uw = {logic_power_w * 1e6:.3f}")
print(f"power_uw = {(analog_power + logic_power_w) * 1e6:.3f}")
print(f"settle_lsb = {drift:.4f}")
sys.stdout.flush()

#!/usr/bin/env python3
"""Tone bench: first image and power of the whole circuit during the test tone."""

import sys

from simulate import simulate

from elaramp.sequence import tone_sequence
from elaramp.settling import period_drift
from elaramp.spectrum import resample, tone_and_image
from elaramp.stimulus import stop_time
from elaramp.waveform import edge_time, window_mean

POINTS_PER_CLOCK = 64
PERIOD_CLOCKS = 32
VCM = 0.6
VDUMP = 0.6

sequence = tone_sequence(period_clocks=PERIOD_CLOCKS)
first_point, last_point = sequence.points
first, last = first_point[0], last_point[0]
start, stop = edge_time(first), edge_time(last)
record_clocks = last - first

supplies = ["i(vdda)", "i(vddd)", "i(vref_supply)"]
exchanged = ["i(vcm)", "i(vdump)"]
time, values = simulate("tone", sequence, stop_time(sequence), ["v(out)", "v(vdda)"] + supplies + exchanged,
                        trim_code=16, leak_on=1)
out, vdda = values[0], values[1]

samples = resample(time, out, start, stop, record_clocks * POINTS_PER_CLOCK)
result = tone_and_image(samples, record_clocks // PERIOD_CLOCKS, record_clocks)
drift = period_drift(time, out, first_point, last_point, PERIOD_CLOCKS)

vdd = window_mean(time, vdda, start, stop)
supply_power = sum(-vdd * window_mean(time, current, start, stop) for current in values[2:5])
exchange_power = (abs(VCM * window_mean(time, values[5], start, stop))
                  + abs(VDUMP * window_mean(time, values[6], start, stop)))

print(f"note: power counts vdda, vddd, iref from its supply and the power exchanged with vcm and vdump; "
      f"the logic's share (OpenSTA estimate) is not in it yet")
print(f"tone_mv = {result.tone * 1e3:.3f}")
print(f"exchange_uw = {exchange_power * 1e6:.4f}")
print(f"image_dbc = {result.image_dbc:.2f}")
print(f"power_uw = {(supply_power + exchange_power) * 1e6:.3f}")
print(f"settle_lsb = {drift:.4f}")
sys.stdout.flush()

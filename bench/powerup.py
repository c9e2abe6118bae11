#!/usr/bin/env python3
"""Power-up bench: supplies from zero, reset, then full steps of both signs, leak off."""

import sys

from simulate import simulate

from elaramp.sequence import power_up_sequence
from elaramp.stimulus import stop_time
from elaramp.waveform import CLOCK_PERIOD, edge_time, settled_levels
from elaramp.wakeup import wake_up

SUPPLY_RAMP = 10e-6
TRIM_CODE = 16

sequence = power_up_sequence()
# a 20 ns step cap reads the settled levels within 0.1 LSB of a 5 ns one, in half the time
time, (out,) = simulate("powerup", sequence, stop_time(sequence), ["v(out)"],
                        trim_code=TRIM_CODE, leak_on=0, supply_ramp=SUPPLY_RAMP, step=20e-9)

edges = [edge for edge, _ in sequence.points]
codes = [code for _, code in sequence.points]
result = wake_up(settled_levels(time, out, edges), codes, [edge_time(edge) for edge in edges[:-1]])

print(f"note: supplies and iref rise from zero over {SUPPLY_RAMP * 1e6:g} us, rst_n rises at "
      f"{(edge_time(min(sequence.releases)) - CLOCK_PERIOD / 2) * 1e6:g} us; the gain is fitted on the last four steps")
for number, error in enumerate(result.errors, start=1):
    print(f"step{number}_error_lsb = {error:.3f}")
print(f"lsb_mv = {result.lsb * 1e3:.5f}")
if result.time is None:
    sys.exit("the last step is still more than 1 LSB off: the output has not woken within the run")
print(f"wakeup_us = {result.time * 1e6:.2f}")
sys.stdout.flush()

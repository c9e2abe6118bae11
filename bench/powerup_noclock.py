#!/usr/bin/env python3
"""Power-up with no clock: supplies from zero, rst_n low and the clock stopped for 20 us, then clocks.

A stopped clock holds the last registered step, so the output stays at vcm
only if the reset state reaches the array and the clear switch without a
clock edge. The code stays at mid-code throughout, and the leak is off.
"""

from simulate import simulate

from elaramp.sequence import stopped_clock_sequence
from elaramp.stimulus import stop_time
from elaramp.waveform import CLOCK_PERIOD, edge_time, settled_levels

SUPPLY_RAMP = 10e-6
STOPPED_CLOCKS = 20
TRIM_CODE = 16

sequence = stopped_clock_sequence(STOPPED_CLOCKS)
time, (out, vcm) = simulate("powerup_noclock", sequence, stop_time(sequence), ["v(out)", "v(vcm)"],
                            trim_code=TRIM_CODE, leak_on=0, supply_ramp=SUPPLY_RAMP, step=20e-9,
                            clock_delay=STOPPED_CLOCKS * CLOCK_PERIOD)

edges = [edge for edge, _ in sequence.points]
errors = [level - common for level, common in zip(settled_levels(time, out, edges), settled_levels(time, vcm, edges))]
print(f"note: supplies and iref rise from zero over {SUPPLY_RAMP * 1e6:g} us, the first clock edge is at "
      f"{edge_time(STOPPED_CLOCKS) * 1e6:g} us, rst_n rises at {(edge_time(edges[0]) - CLOCK_PERIOD / 2) * 1e6:g} us")
print(f"reset_error_mv = {errors[0] * 1e3:.3f}")
print(f"cleared_error_mv = {errors[1] * 1e3:.3f}")
print(f"vcm_error_mv = {max(abs(error) for error in errors) * 1e3:.3f}")

#!/usr/bin/env python3
"""Prints the ramp bench's error_lsb from the waveform the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from elaramp.ramp import ramp_error  # noqa: E402
from elaramp.sequence import ramp_sequence  # noqa: E402
from elaramp.waveform import read_table, settled_levels  # noqa: E402

sequence = ramp_sequence()
time, (out,) = read_table(Path(os.environ["SIGNOFF_DIR"]) / "ramp_out.txt", 1)
edges = [edge for edge, _ in sequence.points]
codes = [code for _, code in sequence.points]
result = ramp_error(settled_levels(time, out, edges), codes)

if not result.fitted:
    print(f"note: fitted gain outside 1.10 mV +-20%, error taken at the nominal gain")
print(f"lsb_mv = {result.lsb * 1e3:.5f}")
print(f"worst_code = {result.worst_code}")
print(f"error_lsb = {result.error_lsb:.4f}")

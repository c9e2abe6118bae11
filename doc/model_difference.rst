Model against the transistors on the tone record
================================================

The first image of an ideal first-order hold with no loop lies within about
1 dB of the transistors', so the 3 dB agreement of the first image cannot tell
a model with no analog path from a good one. The tone bench therefore also
compares the two records sample by sample. Both are taken at the same 64
instants a clock over the bench's 32-clock record. The model runs on the same
codes with the parameters of the bench's own block runs and without noise.

``model_difference_db`` is ``20 log10`` of the rms of model less transistors
over the rms of the transistors' tone (``python/elaramp/agreement.py``). Each
record's own mean is removed first, because the output is AC-coupled and the
op-amp's offset is not in the model's vcm. The difference of the means is
printed as ``model_offset_mv``. Nothing else is fitted, so a delay or a gain
between the records counts in full. The row ``model_difference`` in
``signoff/elaramp.toml`` holds it to at most -49.7 dB at every corner. The
limit lies 2.2 dB below the model's worst figure (-51.89 dB at slow) and
2.2 dB above the lowest figure of the faults below (-47.54 dB, the dropped
load at tt).

Bit delays
----------

The array block run (``bench/blocks_array.sp``) takes its bits from codes on
the pins, through the bench fixture's clock (2 ns edges through 1 kOhm), the
logic's bridges and co-simulated RTL, and the kit's output cells, as in the
macro's netlist. The codes step each bit of one side alone for one clock, two
clocks apart. The cells settle with a tail of tens of nanoseconds, so the
signal band sees each pulse's centroid, not its 50 % crossings. The delay of
a side, from the nominal clock edge, is therefore the one at which the
model's pulses (each bit's current for one clock and its switching charge at
turn-on) have the centroid of the measured pulses taken together, so the
large bits weigh most. Taken bit by bit, the small bits of the mismatch
samples at tt came out up to 30 ns ahead of their clock, because they settle
through the whole clock or deliver their charge as a spike at turn-on. The delays
from the array runs of the tone runs below are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bit delay (ns)
     - tt
     - slow
     - fast
   * - N side
     - 10.24
     - 10.97
     - 9.24
   * - P side
     - 9.00
     - 9.52
     - 8.34

The earlier array run, with ideal pulses at the buffers' inputs and the 50 %
crossings, gave 0.11 ns to 0.36 ns at the three corners. With the logic path
and the 50 % crossings, scratch array runs gave 3.27 ns to 3.98 ns at tt,
3.46 ns to 4.05 ns at slow and 3.19 ns to 3.84 ns at fast. About 1 ns of that
is the clock pin reaching vdd/2, and the rest the bridges and output cells.
The centroid adds about 6 ns more.

Bit currents
------------

The array run through the logic path also reads other bit currents than the
earlier run with ideal pulses. On mismatch sample 1 at tt (model bench runs,
not kept: the earlier run of ce54eb7 and the one of 332a81f), the N side's
mean current over the last 40 % of each pulse moved by -1.0 % (bit 0),
+1.9 % (bit 1), +0.4 % (bit 2), -1.0 % (bit 3), -0.3 % (bit 4) and -0.2 %
(bit 5). The model delivers each pulse's measured charge in both runs, so the
measurement window does not explain it, and the cause was not traced. Bit 0
has not settled within its clock in either run, from above in the earlier
one and from below in this one. The model's SNDR follows: samples 1 and 2 read 46.94 dB
and 48.77 dB with the earlier run and 50.68 dB and 50.02 dB with this one.
The logic-path run is kept because it drives the cells as the whole circuit
does, and this spread is an open question about how far a block run with one
bit at a time stands for the array during the tone.

Measured
--------

Tone bench runs (``signoff sim signoff/elaramp.toml tone --corner C``) of
b8d6c75, core extracted, other blocks schematic, schematic op-amp, logic
co-simulated from RTL, with the transistors printed every 5 ns. That commit
took the bare centroid of each bit as its delay. The model of 332a81f, with
one delay a side, was then run alone with the parameters from the same block runs
against the same transistor records, which is the bench's own comparison
without rerunning the transistors. A whole tone run at slow of 332a81f read
the same -51.89 dB. The first runs (tt of a1d9ec4, slow and
fast of ce54eb7), with the earlier array run, have identical transistor
records.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - ``model_difference_db``, 332a81f
     - -56.09
     - -51.89
     - -58.64
   * - the same, tone runs of b8d6c75
     - -56.20
     - -52.02
     - -58.85
   * - the same, first runs
     - -49.51
     - -46.94
     - -51.15
   * - ``model_offset_mv``, 332a81f
     - 0.027
     - 0.076
     - 0.076
   * - ``image_dbc`` (transistors)
     - -58.57
     - -58.30
     - -59.02
   * - ``model_image_dbc``, 332a81f
     - -58.59
     - -58.34
     - -59.02

Most of what is left lies at the tone, as a lead of the model with the gain
nearly equal. At tt, 88.6 % of the difference's power is at the tone, where
the model leads by 7.5 ns. At slow the tone holds 96.1 % and leads by
12.7 ns, and at fast 75.0 % with a lead of 5.2 ns. In the tone runs of
b8d6c75 the images near 1 MHz and 2 MHz led by -0.1 ns to 2.6 ns at tt.

Most of that lead is the loop fit (``python/elaramp/loop.py``), whose
transimpedance to ``out`` leads the loop's AC run at the tone by 4.65 ns at
tt, 9.52 ns at slow and 2.24 ns at fast. The fit weighs every frequency of the
AC run alike, up to 100 MHz, where the four states cannot follow the
op-amp. Weighting the band up to 5 MHz ten times brings that lead under
0.7 ns at every corner, and in model runs against the stored records the
difference to about -62 dB (tt) and -61 dB (slow). The fit's error on ``sum``
at 100 MHz then grows to 0.53 dB at tt and 0.62 dB at slow, beyond the 0.5 dB
that the bench requires of the fit, so the weighting is not used. A state for
the op-amp's high-frequency path would be needed to meet both.

Faults
------

Each model fault is a patch applied to a copy of the project, whose model is
run with the parameters of 332a81f from the tone run's block runs at the same
corner against its transistor record:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model
     - Patch
     - tt
     - slow
     - fast
   * - without the output load (the loop's second pole dropped)
     - ``tests/faults/model_no_load.patch``
     - -47.54
     - -46.19
     - -47.02
   * - bit 4 of the N array 10 % large
     - ``tests/faults/model_bit4_tenth.patch``
     - -29.50
     - -28.87
     - -29.79

The no-load copy's model image reads -57.58 dBc at tt, 0.99 dB from the
transistors', inside the 3 dB agreement. The bit 4 copy's reads -65.51 dBc, so
it also misses the agreement row. With the bit delays of b8d6c75 the copies
read within 0.05 dB of these.

The ideal first-order hold is held to the row by unit tests on synthetic
records (``python/tests/test_agreement.py``): against a two-pole loop crossing
at 350 kHz with 70° of margin it reads -21.5 dB, and against the nominal model
with its leak -33.6 dB. Against the transistor records it reads -35.48 dB
(tt), -33.37 dB (slow) and -21.48 dB (fast).

The same records, with only the model of b8d6c75 rerun and one parameter
changed, show what else the row sees at tt:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Model change
     - 10 % large
     - 10 % small
   * - N bit 4
     - -29.50
     - -29.91
   * - P bit 4
     - -25.40
     - -25.27
   * - N bit 3
     - -44.77
     - -44.94
   * - P bit 3
     - -42.83
     - -42.81
   * - N bit 2
     - -43.00
     - -44.59
   * - P bit 2
     - -39.01
     - -38.41

Every bit's delay and switching charge set to zero reads -49.40 dB at tt,
-46.85 dB at slow and -51.06 dB at fast, so the row now sees the delays. The
switching charges alone set to zero move it by less than 0.1 dB.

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
``signoff/elaramp.toml`` holds it to at most -46.0 dB at every corner. The
limit lies 0.94 dB above the worst first measurement (slow), and every fault
below reads above it at every corner where it was run.

Measured
--------

Tone bench runs (``signoff sim signoff/elaramp.toml tone --corner C``), core
extracted, other blocks schematic, schematic op-amp, logic co-simulated from
RTL, with the transistors printed every 5 ns. The tt run is of a1d9ec4, and
the slow and fast runs of ce54eb7, whose tone bench differs only in the block
runs' return value.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - ``model_difference_db``
     - -49.51
     - -46.94
     - -51.15
   * - ``model_offset_mv``
     - 0.050
     - 0.088
     - 0.065
   * - ``image_dbc`` (transistors)
     - -58.57
     - -58.30
     - -59.02
   * - ``model_image_dbc``
     - -58.57
     - -58.35
     - -59.01

Most of the difference lies at the tone, as a lead of the model over the
transistors with the gain nearly equal. At tt, 97.5 % of its power is at the
tone, a lead of 0.19° (17 ns) with the gain equal within 5 ppm. At slow,
98.7 % is at the tone, a lead of 0.26° (23 ns). The loop fit's transimpedance
leads the loop's AC run by about 4.5 ns at the tone at tt. At the images near
1 MHz and 2 MHz the model leads by 9 ns to 14 ns at every corner, which reads
as a delay that the model leaves out.

Part of it is the logic path. A short run of the whole circuit at tt through
a few steps, made outside the project's benches and not kept, shows the clock
at vdd/2 1.0 ns after its nominal edge, the logic's bridge outputs crossing at
3.3 ns to 4.0 ns, and the switch gates of bits 0 of either side at 3.5 ns to
4.3 ns. The array run drives the bit buffers directly, so the model starts
every switching delay at the clock's edge. The rest has not been traced.
Rerunning the model alone against the stored tt record, with every bit's delay
made longer, gives:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Delay added
     - ``model_difference_db``
     - The same without the output load
   * - none
     - -49.51
     - -45.45
   * - 4 ns
     - -51.80
     - -46.39
   * - 8 ns
     - -54.86
     - -47.26
   * - 11 ns
     - -58.05
     - -47.79
   * - 15 ns
     - -64.12
     - -48.25

Faults
------

Each fault was run once, as the whole tone bench at tt on a copy of the
project with the patch applied:

.. list-table::
   :header-rows: 1
   :widths: 40 25 15 20

   * - Model
     - Patch
     - Copy of
     - ``model_difference_db``
   * - without the output load (the loop's second pole dropped)
     - ``tests/faults/model_no_load.patch``
     - 5fd07a1, block runs of 04c5d2b
     - -45.45
   * - bit 4 of the N array 10 % large
     - ``tests/faults/model_bit4_tenth.patch``
     - e435b95
     - -29.25

The no-load copy's model image read -57.56 dBc, 1.00 dB from the
transistors', inside the 3 dB agreement. The bit 4 copy's model image read
-65.39 dBc, 6.82 dB from the transistors', so it also misses the agreement
row. Rerunning the model alone without its load against the stored transistor
records of the slow and fast runs gives -43.96 dB and -45.27 dB, so the
dropped pole misses the row at every corner, by 0.55 dB at tt, 2.0 dB at slow
and 0.73 dB at fast. That margin is thin, because the fault and the model's
own residual lead are of the same size.

The ideal first-order hold is held to the row by unit tests on synthetic
records (``python/tests/test_agreement.py``): against a two-pole loop crossing
at 350 kHz with 70° of margin it reads -21.5 dB, and against the nominal model
with its leak -33.6 dB. Against the stored transistor records it reads
-35.48 dB (tt), -33.37 dB (slow) and -21.48 dB (fast).

The same stored record, with only the model rerun and one parameter changed,
shows what else the row sees at tt. These are model runs against the stored
transistor record, not tone bench runs:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Model change
     - 10 % large
     - 10 % small
   * - N bit 4
     - -29.25
     - -30.09
   * - P bit 4
     - -25.47
     - -25.18
   * - N bit 3
     - -43.51
     - -44.15
   * - P bit 3
     - -42.49
     - -41.83
   * - N bit 2
     - -41.68
     - -44.60
   * - P bit 2
     - -39.15
     - -37.81

At slow and fast, N bit 4 10 % large reads -28.57 dB and -29.61 dB, and the
bits 2 and 3 cases from -40.09 dB to -44.70 dB. Every bit's edge delay and
switching charge set to zero moves the tt figure by 0.1 dB only (-49.40 dB),
so the row does not see them.

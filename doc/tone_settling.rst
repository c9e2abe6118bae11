Tone settling
=============

The tone bench (``bench/tone.py``) measures the first image and the power on a
coherent -1 dBFS tone at fclk/32 with the leak on and trim code 16. The leak
makes the output a high-pass copy of the integrated steps, so a tone that
starts abruptly leaves a transient in the output's mean that decays with the
damped-integration corner (2 kHz to 6 kHz, 27 µs to 80 µs). The record must
start once that transient has gone.

Sequence
--------

The tone's amplitude rises over two periods as a raised cosine, and one whole
period is recorded once it is at full scale.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Phase
     - Clocks
     - Codes
   * - Power-up
     - 3
     - 128, rst_n low
   * - Clear
     - 10
     - 128, no step delivered
   * - Rise
     - 64
     - ``round(128 + A e(k) sin(2 pi (k + 5.5) / 32))``,
       ``e(k) = (1 - cos(pi (k + 0.5) / 64)) / 2``
   * - Record
     - 32
     - the same sine at ``e = 1``

Here ``A = 128 x 10^(-1/20)`` and ``k`` counts clocks from the first code
after clear. The 32 recorded codes are those of every period of a steady tone,
in rotated order, so the record is coherent. The run is 109.75 µs long.

A smooth rise leaves almost no low-frequency content for the leak to respond
to, and the start 5.5 clocks into the sine's period cancels most of what
remains. The table gives an ideal first-order hold with the leak as a
first-order high-pass (a calculation, not a simulation), against a settled
record taken after 3872 clocks of a steady tone.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Leak corner
     - Drift over one period (LSB)
     - Tone error (dB)
     - First image error (dB)
   * - 2.0 kHz
     - -0.037
     - +0.0006
     - -0.019
   * - 3.3 kHz
     - -0.046
     - +0.0007
     - -0.024
   * - 6.0 kHz
     - +0.042
     - -0.0006
     - +0.022

Settling figure
---------------

The bench prints ``settle_lsb``, the change of the output's mean over one
tone period at the end of the record, in LSB of 1.10 mV. The mean over one
period ending at ``t`` moves at ``(v(t) - v(t - T)) / T``, and the periodic
part of the output cancels in that difference. The figure is therefore the
difference of the settled levels (read 20 ns before the edge) at the first
and last edges of the record, less the ideal code change between them, which
is zero here. ``elaramp.settling.period_drift`` computes it, and a record of
several periods gives the mean drift per period.

Comparison
----------

Both runs below are ``signoff sim signoff/elaramp.toml tone --corner tt`` on
the schematic of every block, with the same netlist (the generated cell
netlists of the two runs are identical). The first ran the earlier sequence,
a tone started at full amplitude at the first code after clear, 240 clocks of
settling and a record of 128 clocks (4 periods), from the previous revision
of ``bench/tone.py``. Its settle figure was taken afterwards from its saved
waveform, over its last period. The second ran the sequence above.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Figure
     - Full-amplitude start, 4 periods
     - Raised-cosine rise, 1 period
   * - First image, image_dbc (dBc)
     - -58.49
     - -58.49
   * - Tone, tone_mv (mV)
     - 123.9
     - 123.9
   * - Power, power_uw (µW)
     - 8.751
     - 8.751
   * - Drift, settle_lsb (LSB)
     - +0.0075
     - -0.0033
   * - Simulated time (µs)
     - 381.75
     - 109.75
   * - Wall time, one core (s)
     - 3307
     - 924

The image agrees to 0.005 dB (-58.4888 dBc against -58.4936 dBc unrounded),
and the simulated time is 29% of the earlier run's.

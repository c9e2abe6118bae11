Power-up
========

The bias and switch-rail lines of elaramp are fed by currents of tens of
nanoamperes to half a microampere and carry tens to hundreds of picofarads of
gate, so from zero supplies they take more than a hundred microseconds to
reach their levels, and the output is wrong until they do. The circuit has no
start-up aid at present. Start-up devices that acted while ``clear`` was high
woke the schematic in about 50 µs, but they pulled the lines off their levels
in every reset as well, and the slope after a reset then missed its row, so
they were taken out (design failure notes). The wake-up row is pending until a
start-up circuit acts at power-up only.

Bench
-----

The ``powerup`` bench (``bench/powerup.py``) runs the whole circuit from zero
supplies, with leak off and trim code 16.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time
     - Stimulus
   * - 0 to 10 µs
     - vdda, vddd, iref's supply and the iref current rise linearly from zero;
       the clock runs throughout
   * - 12 µs
     - rst_n rises (low until then)
   * - 22.5 µs
     - the first code is taken, then steps of +63, -63, -63 and +63 codes in
       turn, one every 8 clocks, nine in all
   * - 94.75 µs
     - end of the run

Each step's size is the change of the settled output level, read 20 ns before
the last idle edge of the step, and its error is taken against the ideal size
with the gain fitted on the last four steps, which must lie within 20% of
1.10 mV. ``wakeup_us`` is the instant, from the start of the supply ramp, of
the first step from which every step is within 1 LSB
(``elaramp.wakeup.wake_up``). A run whose last step is more than 1 LSB off
fails.

Results
-------

All runs are on the schematic. The runs with the start-up devices were
``signoff sim signoff/elaramp.toml powerup --corner CORNER --schematic``
on the circuit with those devices in. Without them the circuit did not wake within the run
at either corner that was run: vbpc rode up with the supply to about 0.35 V
above it, where only the 22 nA branch pulls it down, so the P cascodes stayed
off, vbp fell towards ground, the op-amp's bias was starved and the output
railed. The run without them at tt was this bench over 16 steps
(150.75 µs) on an earlier P chain of 44 units. The one at slow used the same
sequence, sources and logic in a design deck of the circuit without the
start-up devices, also over 16 steps.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - wakeup_us, before the fix
     - none in 150.75 µs
     - none in 150.75 µs
     - not run
   * - wakeup_us, with the start-up devices (taken out)
     - 54.5
     - 54.5
     - 46.5
   * - Error of the first step (+63), with them (LSB)
     - -8.78
     - -14.37
     - -5.38
   * - Worst error from the wake-up on, with them (LSB)
     - 0.39
     - 0.61
     - 0.52
   * - Run time, one core (s)
     - 456
     - 567
     - 295

The wake-up row (wake_up, ``powerup.wakeup_us``) holds the figure to at most
60 µs at every corner.

Operating rule
--------------

Until the wake-up is met, rst_n must stay low with the clock running until the
supplies, iref and the bias have settled, and no figure of this document
bounds that time for the present circuit. The run of the first circuit in
the design review (case D2) came within 1 code about 110 µs after the
supplies at tt.

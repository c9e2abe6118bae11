Power-up
========

The bias and switch-rail lines of elaramp are fed by currents of tens of
nanoamperes to half a microampere and carry tens to hundreds of picofarads of
gate, so without help they take hundreds of microseconds to charge from zero.
While ``clear`` is high (during reset and for eight clocks after the
synchronised release), start-up devices bring every line to about its level.
They are off once ``clear`` falls, and the vbn feed also stops once vbn is
within about 16 mV of its level (at tt).

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Line
     - Block
     - Start-up, while clear is high
   * - nswitch_on
     - elaramp_drivers
     - about 2 µA from vdda, clamped by the rail's diode above its level
   * - pswitch_on
     - elaramp_drivers
     - about 2 µA to vss, clamped by the rail's diode below its level
   * - vbn
     - elaramp_bias
     - a follower from vdda, while a sense device on vbn reads it low
   * - vbnc2
     - elaramp_bias
     - a pull-up from vdda, so the P chain's mirror never starves
   * - vbpc
     - elaramp_bias
     - held near its level by a replica of the P cascode branch, below it
       at tt and fast

In a design deck of the analog blocks without clocks (the same supply ramp,
``clear`` falling at 21.5 µs), the rails are left up to about 150 mV beyond
their level when ``clear`` falls, and vbpc up to about 170 mV below its own.
Both directions keep the switches and cascodes saturated, and the rails return
within about 10 µs. At tt, vbn is still 8 mV under its level when ``clear``
falls (16% of the unit current), and it settles with the reference's own time
constant of about 12 µs (0.5 µA of iref into about 110 pF of gate), which sets
the wake-up time.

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

All runs are on the schematic. The runs after the fix are
``signoff sim signoff/elaramp.toml powerup --corner CORNER --schematic``
on the present circuit. Before the fix the circuit did not wake within the run
at either corner that was run: vbpc rode up with the supply to about 0.35 V
above it, where only the 22 nA branch pulls it down, so the P cascodes stayed
off, vbp fell towards ground, the op-amp's bias was starved and the output
railed. The run before the fix at tt was this bench over 16 steps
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
   * - wakeup_us, after the fix
     - 54.5
     - 54.5
     - 46.5
   * - Error of the first step (+63), after (LSB)
     - -8.78
     - -14.37
     - -5.38
   * - Worst error from the wake-up on, after (LSB)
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

rst_n must stay low for at least 40 µs after the supplies and iref are valid,
so the first code is taken 50.5 µs after they are valid. A microcontroller DAC
typically wakes in about 10 µs. This one needs longer because vbn settles with
the reference's own time constant once its feed stops.

The rule was checked in the design deck of the bench (same sequence, sources
and logic, present circuit, schematic) with rst_n released at 50 µs, six steps
from 60.5 µs. The errors of the six steps, in LSB, were:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Corner
     - Step errors (LSB)
   * - tt
     - -0.74, +0.34, +0.11, -0.02, +0.03, -0.10
   * - slow
     - -0.75, +0.35, +0.11, -0.00, +0.06, -0.05
   * - fast
     - -1.56, +0.95, +0.41, +0.20, +0.22, +0.01

At the fast corner the first full-scale step after the release is still
1.6 LSB short. The output moves by 1.4 mV in the microsecond after ``clear``
opens (0.3 mV at tt), while vbpc, held about 160 mV under its level at this
corner, returns and moves the op-amp's bias. That vbpc is the cause is likely
but was not isolated by a run. Every later step is within 1 LSB at every
corner.
With rst_n released 10 µs earlier (30 µs after the supplies are valid) the
first step at tt was 1.18 LSB short, from vbn's remaining error.

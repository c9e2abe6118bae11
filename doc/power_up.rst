Power-up
========

The bias and switch-rail lines of elaramp are fed by currents of tens of
nanoamperes to half a microampere and carry tens to hundreds of picofarads of
gate, so from zero supplies, on their own, they take more than a hundred
microseconds to reach their levels, and the output is wrong until they do.

Start-up circuit
----------------

A power-up timer in ``elaramp_bias`` raises ``start`` from the supplies' rise
until ``clear`` first falls, and never again. Its node ``armed`` sits on a
1.9 pF capacitor, charged by two long PMOS devices in series at a few
nanoamperes, and the first fall of ``clear`` pulls it to vdda at once; an
inverter gives ``start``. If ``rst_n`` stays low, the timer ends the pulse by
itself 15 µs to 31 µs after the supplies start (a trial deck of the timer
alone, schematic, not kept in the project, at tt, ss and ff at the supply
and temperature extremes, supplies over 10 µs; its first inverter was 1 µm
long, against 2 µm in the circuit). At the operating
point of every other bench ``armed`` is at vdda, so ``start`` is low there.

While ``start`` is high, the drivers precharge the two switch rails at about
2 µA each, a feed stopped by a sense device brings vbn near its level, a
pull-up charges vbnc2, and a replica clamp holds vbpc just under its level.
The same devices had first been gated by ``clear``, where they pulled the lines
off their levels in every reset and the slope after a reset missed its row
(design failure notes); on ``start`` they act at power-up only.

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

The figures are from the whole CI run on e9a9f07 (``bash .ci/run``, the
``powerup`` bench at each corner), on the macro with the array's core
extracted (capacitance only), 22 µm P units, and the other blocks as
schematic. Single runs of the same bench with 14 µm P units read the same
wake-up times.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - wakeup_us (row: at most 60)
     - 54.5
     - 54.5
     - 46.5
   * - Error of the first step (+63) (LSB)
     - -8.69
     - 5.35
     - -3.85
   * - Worst error before the wake-up (LSB)
     - 8.69
     - 9.38
     - 3.85
   * - Worst error from the wake-up on (LSB)
     - 0.45
     - 0.72
     - 0.55

The wake-up is read at the bench's step instants, one every 8 µs, so a
figure stands for the first step within 1 LSB. An earlier run of the same
bench, with the start-up devices on ``clear`` and the core as schematic, read
54.5, 54.5 and 46.5 µs as well; without any start-up devices the circuit did
not wake within 150.75 µs at tt or slow (vbpc rode up with the supply to
about 0.35 V above its level, where only the 22 nA branch pulls it down, the
P cascodes stayed off and the op-amp was starved).

What sets the wake-up was read from one run at tt with 14 µm P units and the bias lines saved
(the same deck with more saved nodes): the timer ended ``start`` at 20 µs,
before ``clear`` fell. vbn was then 9 mV under its final level, 4.0 mV at
30 µs, 1.7 mV at 40 µs and 0.7 mV at 50 µs, settling through the reference
diode's own conductance (about 10 µS on 86 pF of gate, about 9 µs). The N
units run near weak inversion, so 1 mV of vbn moves the step by 2% to 3%, and
vbn sets the wake-up. vbpc and vbnc2 settle more slowly (still 7 mV and
10 mV off at 60 µs) but move the currents far less through the cascodes.

Power-up with no clock
----------------------

A stopped clock holds the last registered step, so the output stays at vcm
at power-up only if the reset state reaches the array and the clear switch
without a clock edge. The ``powerup_noclock`` bench
(``bench/powerup_noclock.py``) raises the supplies and iref from zero over
10 µs with rst_n low and the clock stopped; the first clock edge comes at
20.5 µs, rst_n rises at 32 µs, and the code stays at mid-code with the leak
off. It reads the output against vcm just before the release and eight
clocks after clear. Row power_up_no_clock holds both within 1.1 mV (1 LSB).
Figures from the whole CI run on e9a9f07, core extracted, other blocks
schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - Output minus vcm in reset (mV)
     - -0.168
     - -0.343
     - -0.075
   * - Output minus vcm after clear (mV)
     - -0.075
     - -0.109
     - -0.064

Operating rule
--------------

At power-up, ``rst_n`` stays low with ``clk`` running until the supplies and
iref are valid, which the bench reaches 2 µs before ``rst_n`` rises (supplies
and iref from zero over 10 µs, ``rst_n`` at 12 µs). Steps are within 1 LSB
from 54.5 µs after the supplies start (46.5 µs at fast); a step before that
is off by up to 9.4 LSB (the second full step at slow). A
microcontroller DAC often wakes in about 10 µs; this one needs about 55 µs.
Supplies that take longer than 10 µs to rise were not run: the timer's pulse
may then end before the supplies are valid.

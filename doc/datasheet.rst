elaramp datasheet
=================

elaramp is an 8-bit waveform DAC with a first-order hold, clocked at 1 MHz,
built as a hard macro on IHP SG13G2. The differentiator ``elaramp_diff``
compares each new code with its accumulator and registers a signed step of
at most 63 codes. For one clock the step switches binary-weighted current
cells of 11 nA into the summing node of a Miller integrator, so the output
moves by a straight ramp from one sample to the next and its images fall as
(sin x/x)². A 4.8 MΩ leak resistor across the integrating capacitor holds
the output's mean at ``vcm``, which makes the output AC-coupled above the
damped-integration corner of about 3.3 kHz. The output drives 10 pF and
needs no reconstruction filter.

.. code-block:: text

    code[7:0] ──┐                       n_on[5:0], p_on[5:0]
    clk ────────┼──► elaramp_diff ─────────────────────────► elaramp_array ──► sum
    rst_n ──────┘      │       │                            elaramp_drivers  └─► vdump
              ovf ◄────┘       └──► clear                   elaramp_cells
                                      │
    trim[4:0] ──► elaramp_capbank ◄───┘   8.5 pF and 31 x 96.8 fF between sum and out
    leak_en ────► elaramp_leak            4.8 MΩ and its switch between sum and out
    vcm ────────► elaramp_opamp           (+) vcm, (−) sum, output out ──► 10 pF
    iref ───────► elaramp_bias            vbn vbnc vbp vbpc to the array, ibias, start

The current-cell core ``elaramp_cells`` holds 64 N and 64 P unit stacks,
their edge dummies and the steering switches. Every unit that is not steered
into ``sum`` is steered into ``vdump``, so the bias currents do not move with
the code. ``elaramp_drivers`` sets each bit's switch gates from ``n_on`` and
``p_on``. The trim bank ``elaramp_capbank`` sets the integrating capacitor and
closes a clear switch across it while ``clear`` is high.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdda, vddd
     - supply
     - analog and logic supplies, 1.08 V to 1.32 V
   * - vss
     - ground
     - common ground
   * - clk
     - input
     - 1 MHz clock, code is taken at the rising edge
   * - rst_n
     - input
     - asynchronous reset to mid-code, active low, pulses of 100 ns or longer
   * - code[7:0]
     - input
     - offset binary, 128 is mid-scale
   * - trim[4:0]
     - input
     - capacitor trim code, 16 nominal
   * - leak_en
     - input
     - high closes the leak switch
   * - iref
     - input
     - 0.5 µA into the pin
   * - vcm
     - input
     - common level, 0.6 V, carries no current
   * - vdump
     - input
     - 0.6 V, sinks or sources up to 0.7 µA
   * - out
     - output
     - 0.46 V to 0.74 V into 10 pF
   * - ovf
     - output
     - high for each clock whose step was limited to 63 codes

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdda and vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Ambient temperature
     - 0
     - 27
     - 70
     - °C
   * - Clock frequency
     -
     - 1
     -
     - MHz
   * - Reference current into iref
     -
     - 0.5
     -
     - µA
   * - Source resistance of iref
     - 1
     -
     -
     - GΩ
   * - vcm and vdump level
     -
     - 0.6
     -
     - V
   * - Source resistance of vcm
     -
     -
     - 10
     - kΩ
   * - Source resistance of vdump
     -
     -
     - 1
     - kΩ
   * - Load capacitance on out
     -
     - 10
     -
     - pF
   * - rst_n low pulse
     - 100
     -
     -
     - ns

The three corners are tt (typical devices, 1.2 V, 27 °C), slow (ss devices
and worst-case passives, 1.08 V, 0 °C) and fast (ff devices and best-case
passives, 1.32 V, 70 °C). The slope rows also hold at 1.08 V and 1.32 V,
0 °C and 70 °C at each corner. Only the 1 MHz clock was run.

The source resistance of ``iref`` must be at least 1 GΩ, because the pin's
voltage moves with the supply and a 100 MΩ source would shift every unit
current by 0.24% between 1.2 V and 1.32 V after trim. ``vcm`` carries no
current, and its source resistance only has to keep the image budget, which
every bench checks with 10 kΩ. ``vdump`` needs its own source, because it
takes the current of every unit that is steered away from ``sum``.

Power-up and reset
~~~~~~~~~~~~~~~~~~

At power-up, ``rst_n`` must stay low with ``clk`` running until the
supplies and ``iref`` are valid. A power-up timer in the bias block drives
the start-up devices from the supplies' rise until ``clear`` first falls,
and never in a later reset. Full steps are within 1 LSB once the wake-up
time in the characteristics has passed after the supplies start, and a step
before that can be several LSB off. The benches raise the supplies and
``iref`` from zero over 10 µs and release ``rst_n`` at 12 µs. Slower supply
ramps were not run.

``rst_n`` is asserted asynchronously and released through a two-stage
synchroniser. After the release the logic keeps ``clear`` high and the
steps at zero for ten clocks, two for the synchroniser and eight so that
even a 100 ns reset returns the integrator to ``vcm``. The first code is
taken at the eleventh rising edge. The benches change ``code`` at the falling
edge of ``clk``, and the flow times it so.

Stopped clock
~~~~~~~~~~~~~

The code must stay constant for at least six rising edges of ``clk`` before
the clock is stopped. A stopped clock holds the last registered step and
its current, and a full-scale jump takes five edges to deliver and a sixth
to register a zero step.

Trim
----

The integrating capacitor is 8.5 pF plus ``trim`` times 96.8 fF, from
8.50 pF at code 0 to 11.50 pF at code 31, and 10.05 pF at the nominal
code 16. The trim therefore corrects slopes from 15.4% below to 14.4% above
the target of 1.10 mV per code at code 16. One code step is 1.14% of the
slope at code 0 and 0.84% at code 31.

The production trim is run once per part at 1.2 V and 27 °C with the leak
off. The DAC steps +16 codes for four clocks from mid-code, idles four
clocks, steps -16 codes for four clocks and idles four more. Each slope is
the settled change over 64 codes, read 20 ns before the last idle edge. The
part is measured at code 16, the code that brings the mean of the two slopes
to the target is programmed, and the slopes are measured again at that code.
A part fails the trim when the two slopes differ by more than 10% or the
needed code lies outside the bank. The tester's command is
``python3 -m elaramp.trim``, described under Trim in the README.

Electrical characteristics
--------------------------

Every figure below comes from one run, A, and the last column says whether
it came from the transistors, the model or the logic's tools.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Description
   * - A
     - CI run on commit 44f44a5: ``bash .ci/run`` on a clean clone, the whole
       sign-off at tt, slow and fast. The circuit runs as transistors with the
       current-cell core ``elaramp_cells`` extracted from its layout
       (capacitance only), the other blocks from their schematics with
       estimated wire loads, and the differentiator co-simulated from its
       RTL. The model takes its parameters from block runs of the same
       netlists at the same corner and mismatch sample. The logic's power
       comes from OpenSTA on the routed netlist with the tone's activity,
       with the process's Liberty at each corner.

Run A predates the drawn op-amp, the model's noise and its array run
through the logic path. The README's results give the clean-clone CI run on
015e41f, with the core and the op-amp extracted: first image -58.57, -58.26
and -59.09 dBc, ramp error 0.217, 0.042 and 0.398 LSB, phase margin 70.1,
74.0 and 65.7 degrees at tt, slow and fast, total power 12.682 µW at tt, and
an SNDR with the model's noise of 49.75 dB to 50.73 dB over the ten samples,
with 108.6 µV to 118.9 µV rms of output noise. That noise is an estimate
from ``.noise`` runs of the static circuit, because ngspice has no periodic
noise analysis. This table has not been redone from that run.

Typ is the figure at tt, or for the SNDR the mean of the ten samples. Min and
max are taken over tt, slow and fast, or over the samples. The slope rows
give the worst of the four supply and temperature extremes at each corner,
after one trim at 1.2 V and 27 °C. The tone is a coherent -1 dBFS sine at
fclk/32 with the leak on and trim code 16.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 8 17

   * - Characteristic
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Ramp error, settled levels
     - at most 1.0
     - 0.074
     - 0.304
     - 0.396
     - LSB
     - A, transistors
   * - First image, fclk - fout
     - at most -50, stretch -56
     - -59.02
     - -58.57
     - -58.30
     - dBc
     - A, transistors
   * - First image of the model on the same record
     - printed
     - -59.01
     - -58.57
     - -58.35
     - dBc
     - A, model
   * - Model first image against the transistors
     - at most 3
     - 0.00
     - 0.00
     - 0.04
     - dB
     - A, both
   * - SNDR, DC to fclk/2, over ten mismatch samples at tt
     - at least 44
     - 47.29
     - 50.04
     - 51.41
     - dB
     - A, model
   * - Leak settling over the record
     - printed
     - -0.036
     - 0.018
     - 0.116
     - LSB
     - A, transistors
   * - Power of the analog circuit during the tone
     - printed
     - 7.794
     - 8.744
     - 10.048
     - µW
     - A, transistors
   * - Power of the logic during the tone
     - printed
     - 3.286
     - 3.941
     - 5.068
     - µW
     - A, OpenSTA
   * - Total power during the tone
     - at most 25, stretch 12 (tt)
     - 11.080
     - 12.685
     - 15.116
     - µW
     - A, both
   * - Integrator phase margin, trim codes 0 and 31
     - at least 55
     - 66.7
     - 71.0
     - 74.9
     - deg
     - A, transistors
   * - Trim code chosen at 1.2 V and 27 °C
     - 0 to 31
     - 6
     - 15
     - 26
     -
     - A, transistors
   * - Slope error after trim, worst extreme
     - at most 1.5
     - 0.085
     - 0.355
     - 0.355
     - %
     - A, transistors
   * - Slope error before trim, worst extreme
     - printed
     - 0.77
     - 0.77
     - 10.00
     - %
     - A, transistors
   * - Damped-integration corner
     - 2 to 6
     - 2.49
     - 3.33
     - 4.93
     - kHz
     - A, transistors
   * - Wake-up after the supplies start
     - at most 60
     - 46.5
     - 54.5
     - 54.5
     - µs
     - A, transistors
   * - Output from vcm after a power-up with a stopped clock
     - at most 1.1
     - 0.08
     - 0.17
     - 0.34
     - mV
     - A, transistors

The power counts both supply pins, ``iref`` times the supply and the power
exchanged with ``vcm`` and ``vdump``. The logic's share comes from OpenSTA on
the routed netlist, with the activity of the tone's codes simulated in
Icarus Verilog. With it, the total at tt meets the 25 µW limit and misses
the 12 µW stretch goal by 0.685 µW.

Mismatch at tt
~~~~~~~~~~~~~~

The sweeps below ran ten fixed-seed mismatch samples at tt outside CI, on
commit e8bcdee, with the core and the op-amp extracted. In the ramp mismatch
record, the ramp error lies between 0.19 and 1.44 LSB at 1.2 V and between
0.21 and 1.45 LSB at 1.32 V, so one sample misses 1.0 LSB at both supplies,
at code 0 after the fall from 255. This miss is open. In the trim mismatch
record, every sample stays within the slope row at the four supply and
temperature extremes, worst 0.74% at 1.32 V and 0 °C. Run A also judged
the drawn core alone: bit 4's P to N current ratio lies within 0.61% of 1
over ten samples at each corner, against a limit of 1.06%.

Logic
-----

The differentiator is synthesised and routed by the OpenROAD flow scripts
with a 1 µs clock. The flow bench of run A times the routed netlist at the
kit's slow Liberty (1.08 V, 125 °C) and fast Liberty (1.32 V, -40 °C) with a
5% derate on every cell and net, early and late.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 12 14

   * - Figure
     - Limit
     - Value
     - Unit
     - Run
   * - Routing and antenna violations
     - 0
     - 0
     -
     - A
   * - Worst setup slack (slow)
     - at least 0
     - 494.15
     - ns
     - A
   * - Worst hold slack (fast)
     - at least 0
     - 0.12
     - ns
     - A
   * - Worst recovery slack from the synchroniser (slow)
     -
     - 998.38
     - ns
     - A
   * - Worst removal slack from the synchroniser (fast)
     -
     - 0.26
     - ns
     - A
   * - Self-checking bench failures
     - 0
     - 0
     -
     - A
   * - Unknown outputs after reset
     - 0
     - 0
     -
     - A
   * - Power during the tone at tt
     -
     - 3.941
     - µW
     - A

Area
----

The drawn core and op-amp are measured on their layouts. The other analog blocks are
estimated from the device sizes in their netlists: the gate area W·L plus
the source and drain areas given for each MOS device, the drawn plate of
each MIM capacitor and the body of each resistor, times the number of
devices. The estimate multiplies this device area by 2 to allow for wiring,
spacing, wells and guard rings, which is the ratio that the drawn core
shows (26,606 µm² drawn against 12,769 µm² of devices). The two 10 pF MIM
capacitors of the switch rails in ``elaramp_drivers`` (81.6 µm square each)
are not drawn and are not in the core's extraction. They are counted in
their own row below at their plate area, 6,659 µm² each, with no allowance
for wiring, and the estimate assumes that they are not placed over other
blocks.
The logic's area is the die that the flow's floorplan gives for a core
utilisation of 35% (flow bench of run A).

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Block
     - Basis
     - Device area (µm²)
     - Area (µm²)
     - Size
   * - elaramp_cells
     - drawn, measured
     - 12,769
     - 26,606
     - 216.49 µm by 122.90 µm
   * - elaramp_bias
     - estimate
     - 39,648
     - 79,000
     -
   * - elaramp_capbank
     - estimate
     - 7,651
     - 15,000
     -
   * - elaramp_opamp
     - drawn, measured
     - 3,143
     - 8,955
     - 141.61 µm by 63.24 µm
   * - elaramp_drivers
     - estimate
     - 759
     - 1,500
     -
   * - switch-rail capacitors of elaramp_drivers
     - estimate, not drawn
     - 13,317
     - 13,317
     - two plates of 81.6 µm by 81.6 µm
   * - elaramp_leak
     - estimate
     - 737
     - 1,500
     -
   * - elaramp_diff
     - flow floorplan
     - 3,758 of cells
     - 18,448 die, 9,859 core
     - 135.8 µm by 135.8 µm
   * - Total
     - estimate
     -
     - about 164,000 (0.16 mm²)
     -

The bias block is the largest, because the P chain's mirror and diode have
176 units each to match the array's units. The logic's cells fill 38% of
its core after routing.

Plots
-----

Every plot below is made by ``make plots``, which runs ``doc/plots.py`` on
the run folders given as ``RUN`` (``build/signoff/elaramp`` by default) and
checks each plot against its bench's figure. The plot's name in
``doc/plots.py`` is given with each figure.

.. figure:: tone_spectrum.png

   Spectrum of the tone at tt on the transistors and on the model, over the
   tone bench's 32-clock record (plot ``tone``, run A).

.. figure:: ramp_tt.png

   Output of the ramp bench at tt with the leak off, and the error of each
   settled level against the ideal accumulated code (plot ``ramp``, run A).

.. figure:: loop_gain.png

   Integrator loop gain and phase at tt for trim codes 0 and 31, by Tian's
   method at the op-amp output (plot ``stab``, run A).

.. figure:: slope_error.png

   Slope error after one trim at 1.2 V and 27 °C, at the four supply and
   temperature extremes, at each corner (plot ``trim``, run A).

.. figure:: sndr_samples.png

   SNDR of the model at tt for each mismatch sample (plot ``sndr``, run A).

.. figure:: elaramp_cells.png

   The drawn current-cell core, made by ``make layout-png`` from
   ``layout/elaramp_cells.py``.

.. figure:: elaramp_opamp.png

   The drawn op-amp, made by ``make layout-png`` from
   ``layout/elaramp_opamp.py``.

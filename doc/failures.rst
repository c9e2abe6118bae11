Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
was kept. Figures are from schematic simulations, in block decks used during
design and not kept in the project, unless a project bench is named.

Op-amp supply current
---------------------

The first op-amp drew 4.0 µA instead of 3.5 µA. The kit's low-voltage NMOS
keeps a low output resistance (gm/gds of 40 to 80 at 1 µm to 16 µm length), so
the tail and the second-stage sink, at higher drain voltage than the ibias
diode, ran 10% to 15% high. The mirror devices were lengthened to 12 µm and the
diode made 8% wider than the unit.

Op-amp DC gain
--------------

The first op-amp reached 63 dB of DC gain for the same reason. The input pair
was lengthened to 6 µm, the sink to 12 µm, and the PMOS load moved into weak
inversion, which gives 70.7 dB to 71.6 dB over the corners.

Gate leakage of the input pair
------------------------------

A 60 µm wide input pair leaked 17 pA into ``sum`` at the fast corner, which the
integrator turns into drift when the leak is off. The pair was narrowed to
20 µm (2.7 pA), which also raised the phase margin.

Gate leakage of the trim switches
---------------------------------

The first trim switches (PMOS 1 µm to 2 µm wide) put up to 208 fF on ``sum``,
and thin-oxide gate tunnelling drew -36 pA at typical and up to 80 pA at the
fast corner from ``sum``. An on PMOS draws current from the node and an off one
pushes it in. The switches were cut to NMOS 0.3 µm and PMOS 0.5 µm, which
balances the two near the trimmed codes. The trim zero moved from 34 MHz to
21 MHz at the slow corner, far above the loop.

Leak resistor value
-------------------

The rhigh leak sized by hand at 1360 Ω/sq came out at 5.26 MΩ, because the
kit model adds the bends and a width bias. The length was fitted in simulation
to 73.39 µm per leg, which gives 4.800 MΩ at typical.

Gate leakage on vbp
-------------------

A moderate-inversion P unit of 0.7 µm by 30 µm lost 0.07% (typical) to 0.14%
(fast) of its current through its gate. All P gates hang on ``vbp``, so the
leakage loaded the vbp diode and pulled the P units low by up to about 0.35%,
beyond the 0.25% systematic P to N budget. The P unit became 2.5 µm by 14 µm,
the op-amp's bias mirror got a short gate, and the P chain carries 44 units.

Width mismatch of copied devices
--------------------------------

The kit draws its width error once per instance and does not divide it by
``m``, so bias mirrors built as ``m`` copies could not reach 0.15% matching.
Every matched bias device is one wide instance with ``ng`` fingers.

P to N drift with supply
------------------------

With 5 µm cascodes the P chain's extra mirror sat 4.5 mV above the units at its
drain, because its cascode drain follows ``vbp``, and the P to N ratio drifted
0.38%/V with supply. Cascodes of 20 µm (N) and 15 µm (P) cut the drift to
0.28%/V.

Zero-current state in the bias
------------------------------

A vbnc branch fed from ``vbp`` formed a loop with the P chain that could rest
at zero current and would have needed a start-up circuit. ``vbnc`` is now
taken from the cascode of the iref stack, so every branch hangs on iref.

P pulse length
--------------

With the P cell's sum switch driven by the first inverter, a 1 µs pulse of bit
5 delivered 0.93 fC too much. An input inverter now puts the sum switch last in
the chain on both sides, and the net error is -0.37 fC.

Bit order of the co-simulated logic
-----------------------------------

In the first co-simulation the differentiator's outputs stayed unknown and
the clock never reached its register. ngspice's d_cosim maps the first node
of each vector to its most significant bit, while the list was written least
significant first. The macro now lists the nodes most significant first.

Operating point with the leak off
---------------------------------

The first ramp bench run at the slow corner read 8.1 LSB. Its operating point had
failed and ngspice had fallen back to a transient operating point, which left
``vbp`` still moving 35 µs into the run, so the P cells delivered the wrong
current. d_cosim's outputs read zero until the logic first runs, so at the
operating point ``clear`` was low, and with the leak off nothing held ``out``
and ``sum``. The wrapper now passes ``clear`` inverted through an XSPICE
inverter, so the operating point sees the reset state with the clear switch
closed, and unknown logic outputs read as the reset state too.

Leakage of the trim switches
----------------------------

With the leak off, current into ``sum`` integrates on the capacitor. The
idle trim units' PMOS switches pushed 41 pA into ``sum`` at the fast corner
(code 0), 24 pA of it gate overlap tunnelling and 18 pA junction leakage of
the p+ diffusions in a well at vdda. Re-sizing gates at the rails could not
balance them, because the pushing stress follows the supply while the drawing
stress stays at 0.6 V. The sum-side switches became minimum-width PMOS in a
well held at half supply by a diode stack, the idle path to ``out`` an NMOS,
and an overlap dummy and a static NMOS canceller take up what remains. The
net current stays within -1.3 pA to +1.1 pA over every trim code and the three
corners. A first cut with a PMOS from the top plate to ``out`` leaked 98 pA
at the fast process, 1.08 V and 70 C, where its gate sat only 0.34 V above
``out`` with forward body bias.

Charge on the cascode node
--------------------------

The first array's ramp bench read 0.8 LSB at typical and 1.7 LSB at the
fast corner, worst after the full-scale jumps. The cause was not driver timing
(the turn-on and turn-off delays differed by 5 ps) but charge on each cell's
cascode node. The steering switches ran in triode, so the node followed
``sum``, which sits 30 mV to 36 mV away from vcm at the end of a 63-code step.
When the cell turned off, that node charge (53 fF on the N side, 70 fF on the
P side for bit 5) went to ``vdump``, an error that grows with the square of the
step and that one fitted gain cannot absorb. The make-before-break overlap
made it worse, because two triode switches briefly joined ``sum`` to
``vdump``. The switches now turn on only to a level one gate-source drop above
(N) or below (P) the cascode node's working point, so they stay saturated and
the node no longer follows ``sum``. The levels come from diodes against
``vdump`` with MIM decoupling, and symmetric drivers move the second switch
three gate delays after the first at both edges. The in-loop error of a
63-code pulse fell from -0.46 LSB to -0.07 LSB at typical.

Bistable switch driver
----------------------

A latch per cell as the make-before-break driver made the operating point
fail at the slow corner, because its loop of an even number of inversions
had two states while the supply was stepped. Combinational drivers replaced
it, and one driver copy serves eight units.

Via spacing at the P dummy straps
---------------------------------

The first drawn core had three Via1 spacing errors (0.11 µm against 0.22 µm).
The dummies in the same column of neighbouring P rows share one well-tie band,
and their straps put their rail vias almost on top of each other. The strap
vias were moved to 0.9 µm inside the lower band and 1.2 µm under the upper
band's top, which leaves 0.31 µm between them.

Swapped units are invisible to LVS
----------------------------------

Two units of different bits that change places in the drawn core leave every
bit with its own unit count, so the extracted netlist equals the schematic
and LVS still matches. Only the bits' centroids move, by 0.05 µm for bit 5
and 0.1 µm for bit 4 with the units in columns +1 and +2 exchanged. The
layout script now reports each bit's centroid against its array's centre,
and ``make check-layout``, part of ``make test``, fails when one is off by
more than 1 nm. A unit wired to another bit's node track does change the
netlist, and LVS catches that.

Power-up with ramped supplies
-----------------------------

The first ``powerup`` bench run at tt found no wake-up within 150 µs. vbpc
rode up with vdda to 0.35 V above it, held only by its 22 nA branch, so the
P cascodes were off, vbp fell to 0.04 V, the op-amp was starved and the
output railed. ``nswitch_on`` stayed at 0.15 V, charged by 44 nA into 10 pF.
Start-up devices were added that acted while ``clear`` was high: a rail
precharge, a vbpc clamp, a vbnc2 pull-up and a vbn feed stopped by a sense
device. The schematic then woke in 54.5 µs at tt and slow and 46.5 µs at
fast. They were later taken out again (see the next entries).

Start-up devices disturb every reset
------------------------------------

With the start-up devices in, the whole sign-off run missed the slope row
at fast, 1.32 V and 0 C with 3.28% (rising slope 1.136 mV, falling slope
1.119 mV per code), and read 0.99% at tt, 1.32 V and 0 C. The devices act
whenever ``clear`` is high, so they pulled the bias lines and the rails off
their levels in every reset, and the trim's steps, which start right after
``clear`` falls, ran while the lines were still settling. The operating
point of every bench is taken with ``clear`` high, so the benches saw it
after every reset. The devices were taken out, and later put back on
``start``, the pulse of a power-up timer that ends when ``clear`` first falls
and never rises in a later reset (power-up notes).

Overshoot through the P mirror
------------------------------

With vbnc2 fed only by its own branch, the 176-unit mirror sat in triode for
about 40 µs after power-up. As its drain rose, its gate capacitance pushed
vbn up 11 mV and vbnc up 23 mV, and the unit currents overshot by 25%.
vbnc2 was then pulled up while ``clear`` was high, until the start-up
devices were taken out.

Release of the vbpc clamp
-------------------------

When ``clear`` fell, the clamp load's gate edge pulled the clamp node 0.37 V
low and kicked vbpc 34 mV down. Through the P diode's cascode, vbp moved
1.8 mV and the P current 5% for about 15 µs at slow. The clamp's pull-down
got its own clear switch, before the start-up devices were taken out.

Slow second cascode gate
------------------------

The first crossings run (``make crossings``, ss at 1.08 V and 0 C) missed the
slope row with 2.50%, with the falling slope 2.65% steeper than the rising
one after the trim. The second cascode of the P chain's extra mirror had 176
units of gate on a line fed with 22 nA, and after ``clear`` that line was
still falling by about 4.5 mV/µs during the trim's steps, which held vbp about
0.7 mV low. The second cascode became one short device with a 90 nA gate
branch, and the line now settles within 8 µs of ``clear``.

Parallel layout runs
--------------------

The sign-off's fault stage failed in CI with "the command fails without the
fault" for ``make check-layout``, and a fault's ``make layout`` build failed
once in a repeat. The kit's PCell library writes each pre-processed module to
the temporary folder under a fixed name and deletes it after loading, so two
runs of ``layout/elaramp_cells.py`` at once (the clean copy and a fault copy)
deleted each other's files. Three repeats of the fault stage here failed twice.
The script now gives the library a temporary folder of its own.

Bit 4's P to N ratio over mismatch
----------------------------------

The first whole run of the drawn core's configuration on the 176-unit P chain
missed its row: bit 4's P to N current ratio was 1.155% from 1 at slow,
mismatch sample 2 (limit 1.06%, 30 samples at tt, slow and fast). The unit
currents of those samples scattered by 0.63% (N) and 0.77% (P) for one unit
at tt, within the 1% unit budget, but bit 4's ratio scattered by 0.45% to
0.50%, against 0.35% from that budget, and the full-scale ratio by about
0.2%, which is also what makes four to five of ten ramp samples miss 1.0 LSB.
A trial of the cells bench at slow on ten samples (schematic) with the P
unit 28 µm long instead of 14 µm halved the P unit's scatter (0.39%) and
read at most 0.56% for bit 4's ratio, with N units 140 µm long as well
0.47%. A 28 µm P stack leaves the middle of the stack more than 20 µm from
the well ties under the rows (latch-up rule, 69 errors), so the P unit
became 22 µm long, the longest that the rule allows with ties under each
row, with the vbp diode, the rail feed and the op-amp bias mirror scaled
with it. The core grew from 21,173 µm² to 26,311 µm². The next whole run
(.ci/run on e9a9f07, core extracted) read at most 0.61% for bit 4's ratio over the 30
samples, and the ramp at tt 0.30 LSB instead of 0.10 LSB, because the
systematic P to N ratio moved with the unit's length.

Model time step drifting off the clock
--------------------------------------

The model's first step loop waited half a step at a time with relative
delays. The simulator rounds each wait to the picosecond, so the steps drifted
away from the clock edges and a bit's switching instant fell a growing
fraction into its step. A test that delays every bit by two steps and expects
the waveform shifted by exactly two steps caught it. The loop now waits to
absolute instants, step number times step length.

Array block run with a 2 ns print step
--------------------------------------

The model's first array run printed every 2 ns, which also caps the time
step, and took over 12 minutes for 51 µs, because each time point of the
extracted core costs about 40 ms. The bits switch at known
instants, which the simulator takes as breakpoints, so a 20 ns print step
keeps every edge resolved. With the pulses 2 µs apart instead of 4 µs the
run takes about 2 minutes, and the charge after each pulse still settles
within the window.

Block run settings overridden by the deck's defaults
----------------------------------------------------

When the array run was split into one run for each side, the P run read
currents of the wrong sign, because the settings written ahead of the
deck's body lost to the body's own ``.param`` defaults (the last ``.param``
wins). The bit cell measurement refused the run. The settings now follow the
body, just ahead of its ``.control`` line. The model bench then gave the
SNDR of the unsplit run within 0.01 dB on every sample (the CI runs on 2151fd3
and 44f44a5).

Short verticals in the op-amp's channel
---------------------------------------

The first drawn op-amp had two Metal3 minimum-area errors (M3.d, 0.144 µm²).
The verticals of ``inp`` and ``inn`` each meet a single gate track, so they
were only 0.3 µm long. Every vertical now runs 0.3 µm past its outer tracks.

Open nulling resistor in the op-amp
-----------------------------------

LVS of the first drawn op-amp found ``first`` split in two, with the nulling
resistor's upper head on its own net. The Metal2 stub from the head ended on
the vertical of ``first`` without a Via2. The via was added, and the same
slip is kept as the lvs fault ``rz_head_open`` of the op-amp's configuration.

Ramp bench at a 20 ns print step
--------------------------------

The ramp deck had recorded at 20 ns since the first cut, where it read
0.327 LSB against 0.300 LSB at 5 ns. On the circuit of 415f295 (core
extracted) the same comparison at tt read 0.304 LSB at 20 ns and 0.177 LSB
at 5 ns. The two records agree within 3 µV up to the bit 3 steps and then
part with every large step, by 65 µV after the jump to 255, 100 µV after the
fall to 0 and 148 µV after the second jump, which the leak-off integrator
keeps. The print step caps the time step, and the coarser step integrates the
charge of the 63-code steps less exactly. The ramp deck records at 10 ns,
which read within 0.027 LSB of 5 ns at tt with the op-amp drawn (print step
record).

Noise table cut to one row by the device summary
------------------------------------------------

The first noise block run asked ngspice for a per-device summary on its idle
analysis (a points-per-summary argument on the ``noise`` line), so that a
device with negative noise would show. The spectrum that the run then wrote
held a single row, and the noise table reader refused it, so both samples of
the first model bench run at tt failed. The idle analysis now runs without
the summary, and a sixth analysis on a coarse grid repeats the idle case with
it, for the device check alone.

Model ahead of the transistors by the cells' settling tail
----------------------------------------------------------

The first tone bench runs found the model about 17 ns ahead of the
transistors at the tone at tt, and 9 ns to 14 ns ahead at the images. The
array run drove the bit buffers from ideal pulses at the nominal clock edges,
so the clock's own edge and the logic's bridges were missing, and each bit's
delay was the 50 % crossing of its current. The cells settle with a tail of
tens of nanoseconds, so the 50 % crossing lies about 6 ns before the
centroid of the pulse, which is what the signal band sees. The array run now
takes its bits from codes on the pins through the fixture's clock and the
macro's logic path, and each bit's delay is the shift of its pulse's
centroid from the middle of its clock (about 10 ns at tt against 0.2 ns
before).

Repeated instant in the array run's table
-----------------------------------------

With the co-simulated logic in the array run, ngspice printed one instant
twice, at a logic event, and the bit cell measurement refused the table as a
time axis that does not rise. A repeated instant is now taken once, with its
later value, and a time axis that goes back still fails.

Bit delay pulled ahead of the clock by a switching charge
---------------------------------------------------------

The first model bench run with the centroid delays stopped at mismatch
sample 1 at tt, because P bit 1 read 4.5 ns ahead of its clock edge. That bit
delivered 0.7 fC beyond its current times the clock at turn-on, about 3 % of
its pulse, and charge half a clock before the pulse's middle pulls the
centroid 15 ns early. With the charge counted at turn-on, as the model
delivers it, the next run stopped on N bit 0 of both samples, which settles
through the whole clock and came out up to 30 ns ahead. One delay is now taken
for each side, from the centroid of all its pulses together with each charge
at turn-on, so the large bits weigh most (10.0 ns and 8.9 ns for the N and P
sides of sample 1).

Operating point lost with the op-amp extracted
----------------------------------------------

The first whole sign-off run with the op-amp extracted (clean clone of
8130bb5) lost one trim run at slow, 1.32 V and 0 C, at trim code 6. Its
operating point went to NaN through gmin stepping, source stepping and the
transient operating point, while the same deck at code 16 converged. The
same deck converged with the op-amp's schematic in place of its extraction,
and failed with the extraction stripped of its capacitors and dummies, so the
split devices alone changed Newton's path. Larger iteration limits, more
gmin and source steps, other pivot tolerances, KLU, `.optran` and nodesets
on the bias lines did not help. A 1e15 Ω shunt from every node (``rshunt``,
1 fA at 1 V) did. With the shunt in every whole-circuit deck, the next clean
run (015e41f) lost the leak decay's operating point at slow, 1.08 V and
0 C, trim code 6, which had converged without it. A deck of the command
benches whose operating point is lost now runs once more with the other
setting (``bench/simulate.py``), and fails when both lose it.

Nominal model runs without a seed
---------------------------------

The same run lost the model bench's three nominal runs of row sndr_corners,
because a corner's nominal run has no mismatch sample and an empty
``SIGNOFF_SEED``, which the noise current's seed could not read. The row had
been tried before the noise was added. A nominal run now seeds its noise with
0, and a missing variable still stops the bench.

N stacks far from a substrate tie
---------------------------------

The drawn core of 9babe4c tied the N row to the substrate only by the strip
under its sources. Each N stack is 91 µm tall, so all 67 columns lay more
than 20 µm from a tie above about 22 µm, against the kit's latch-up rule
LU.b (any part of N+Activ in PWell within 20 µm of a pSD tie). Four tie
strips now stand in widened gaps between N columns, symmetric about the
centre column, each cut where the gate lines cross and strapped to vss on
Metal2. A KLayout check of the rule on the new GDS, N+Activ less the ties
grown by 20 µm in 0.5 µm octagon steps as the kit's deck grows them, leaves
nothing, and nothing at 15 µm either. The core grew by 2.4 µm in width.

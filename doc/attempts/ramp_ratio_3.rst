P to N ratio, attempt 3: 176-unit chain and a second cascode fed from vbpc
==========================================================================

Change
------

The extra mirror, its two cascodes, the ``vbp`` diode and its cascode grew from
44 to 176 units, which brings the mirror and the diode to about 0.07 % each
(one sigma). The second cascode's gate branch takes its current from a copy of
the ``vbpc`` replica's long device (XPlev, 0.5 µm by 20 µm, about 22 nA), so it
hangs on ``vbn`` through the ``vbpc`` branch and not on ``vbp``. XMlev has two
fingers of the cascode's size and the P diode two fingers of 0.5 µm by 30 µm,
so the densities match attempt 2. The P units' source-drain voltage (0.11 V)
was left as it was, because the P cells' own copy moved only 0.01 % to 0.03 %
over the supply range.

Result
------

DC operating points of the schematic, ``sum`` held at 0.6 V, P to N ratio error:

========  ========  ========  ========
Corner    1.08 V    1.2 V     1.32 V
========  ========  ========  ========
tt, 27 C  -0.049 %  -0.042 %  -0.037 %
tt, 70 C  -0.048 %  -0.036 %  -0.026 %
ss, 0 C   +0.004 %  +0.009 %  +0.012 %
ss, 70 C  +0.004 %  +0.015 %  +0.023 %
ff, 27 C  -0.130 %  -0.118 %  -0.108 %
ff, 70 C  -0.129 %  -0.107 %  -0.089 %
========  ========  ========  ========

The random part was measured as the idle current into ``vdump``, which carries
68 P units less 68 N units, at one operating point per fixed seed at tt and
1.2 V. Over 30 seeds of the block deck its standard deviation fell from 0.222 %
to 0.149 % in the P to N ratio. On the ramp bench's own netlist, with the
extracted array, 12 seeds read 0.212 % before and 0.276 % after. A standard
deviation from 12 samples is known to about 20 %, so that pair does not resolve
the change. From the kit's mismatch constants the mirror and the diode now add
0.10 % and the two arrays 0.175 % (one sigma), so the arrays set the floor.

The whole circuit, schematic, with ``signoff sim signoff/elaramp.toml``:

============================  ============================  =====
Run                           Before                        After
============================  ============================  =====
ramp, tt (LSB)                0.34 (previous sign-off run)  0.061
ramp, fast at 1.32 V (LSB)    0.64                          0.086
stab, tt, phase margin (deg)  71.1 (previous sign-off run)  71.10
============================  ============================  =====

The chain draws 1.94 µA instead of 0.48 µA, about 1.8 µW more at 1.2 V. The
larger mirror's gate leakage on ``vbn`` and ``vbnc`` comes out of iref, so every
unit runs 0.13 % (tt) to 0.5 % (ff, 70 C) low. The trim takes out this gain at
27 C, but at ff it adds 0.14 % of slope change between 0 C and 70 C. At fast
and 1.32 V the ramp still shows about 21 pA of leakage into ``sum``, which is
not in the bias. The ramp's mismatch record (make ramp-mismatch) holds the
whole-circuit figures over mismatch. Block deck figures are from decks not
kept in the project.

P to N ratio, attempt 4: a short second cascode
===============================================

Failure
-------

The first crossings run (``make crossings``, ss at 1.08 V and 0 C) missed the
slope row with 2.50 %. After the trim at 1.2 V and 27 C the rising slope was
within 0.2 % of its target, but the falling slope (the P cells) was 2.65 %
steeper. The second cascode of attempt 3 had 176 units of gate on a line fed
with 22 nA. While clear is high the start-up pulls that line towards vdda, and
after clear it fell by about 4.5 mV/µs for tens of microseconds. The mirror's
drain followed it, and ``vbp`` sat about 0.7 mV low during the trim's steps.

Change
------

The second cascode became one short device (22 µm by 2 µm, four fingers),
because its matching does not matter. Its gate branch carries about 90 nA
(XPlev 2 µm by 20 µm, XMlev 1 µm by 2 µm at the cascode's current density,
and the P diode eight fingers of 0.5 µm by 30 µm). The P units' copy, the
mirror and the diode were not changed.

Result
------

DC operating points of the schematic, ``sum`` held at 0.6 V, P to N ratio error:

========  ========  ========  ========
Corner    1.08 V    1.2 V     1.32 V
========  ========  ========  ========
tt, 27 C  -0.039 %  -0.032 %  -0.028 %
ss, 0 C   +0.012 %  +0.017 %  +0.021 %
ff, 70 C  -0.110 %  -0.090 %  -0.074 %
========  ========  ========  ========

The crossing's own trim deck was run again at ss, 1.08 V and 0 C with code 16
and the bias replaced. With the start-up's smaller pull-up alone the falling
slope was 0.120 % steeper than the rising one, and with the short cascode as
well 0.110 %. The gate line then settled within 8 µs of clear instead of still
falling 4 mV/µs at the end of the run. Figures are from decks of the schematic
bias with the extracted array, not kept in the project.

With the change, ``signoff sim signoff/elaramp.toml stab ramp --corner tt``
(the array extracted, every other block from its schematic) read a phase
margin of 71.10 degrees and a ramp error of 0.083 LSB.

P to N ratio, attempt 2: second cascode over a P diode
======================================================

Change
------

The second cascode's gate was set one cascode gate-source drop above a P
diode to ground (0.5 µm by 30 µm, in its own well). The gate sits one NMOS
diode of the cascode's finger size (XMlev) above that diode, so the first
cascode's drain follows the diode. The branch was fed with one P unit's
current from ``vbp`` and ``vbpc``. The chain kept its 44 units.

Result
------

The first cascode's drain came to 0.36 V to 0.50 V over the corners, against
0.42 V to 0.47 V on the N cells' nodes. The drift left was at most 0.04 % over
the supply range.

========  ========  ========  ========
Corner    1.08 V    1.2 V     1.32 V
========  ========  ========  ========
tt, 27 C  -0.084 %  -0.078 %  -0.072 %
ss, 0 C   -0.014 %  -0.010 %  -0.007 %
ff, 70 C  -0.206 %  -0.185 %  -0.168 %
========  ========  ========  ========

The random part was unchanged, with the extra mirror and the ``vbp`` diode each
near 0.14 % (one sigma, from the kit's mismatch constants and the units' gm/Id
of 19.7 /V for N and 25.6 /V for P at tt). The same branch with a 176-unit
chain failed its operating point at ss, 0 C and 1.2 V. Fed from ``vbp``, the
branch and the P chain form a loop that can rest at zero current, so the
feed was moved. Figures are from block decks of the schematic, not kept in
the project.

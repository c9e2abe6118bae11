P to N ratio, attempt 1: second cascode from a diode stack
==========================================================

The ramp bench reads the P to N current ratio at 3.4 LSB per 1 %, and the trim
corrects only the mean slope. DC operating points of the schematic, with ``sum``
held at 0.6 V and every bit of one side on, showed the ratio moving 0.3 %/V to
0.4 %/V with supply. The P cells' own copy moved little (0.01 % to 0.03 % over
1.08 V to 1.32 V). Most of the drift came from the P chain's extra mirror
(XMmir). Its cascode drain sits at ``vbp``, which follows vdda, and the
cascode's source moved 12 mV/V with it. At a drain-source voltage near 0.21 V
the mirror changes by 0.027 %/mV, so it drifted 0.06 % to 0.08 % over the
supply range and sat 4 mV to 7 mV above the N units' drain-source voltage.

========  ========  ========  ========
Corner    1.08 V    1.2 V     1.32 V
========  ========  ========  ========
tt, 27 C  +0.036 %  +0.074 %  +0.107 %
ss, 0 C   +0.058 %  +0.098 %  +0.132 %
ss, 70 C  +0.089 %  +0.135 %  +0.174 %
ff, 70 C  +0.027 %  +0.083 %  +0.133 %
========  ========  ========  ========

The table gives the P to N ratio error before any change. The ramp bench read
0.20 LSB at fast and 1.08 V and 0.64 LSB at fast and 1.32 V (``signoff sim
signoff/elaramp.toml ramp --corner fast --at vdd=1.08,1.32``, schematic). A
fit of those levels with separate up and down gains and a constant leakage
gave P to N errors of +0.06 % and +0.12 %, close to the DC figures, and a
leakage of 21 pA into ``sum`` at 1.32 V.

Change
------

A second cascode (XMmirc2, 44 units) was placed between XMmirc and ``vbp``.
Its gate came from three NMOS diodes of 1 µm by 20 µm in series to ground,
fed with one P unit's current from ``vbp`` and ``vbpc``.

Result
------

The ratio error fell to -0.109 %, -0.103 % and -0.098 % at tt over the three
supplies, and -0.019 % to -0.012 % at ss and 0 C. The stack spread 0.4 V over
the corners, however. At ff and 70 C it held the first cascode's drain at only
0.24 V, 0.08 V over its source, and the ratio error was -0.36 % to -0.31 %,
still moving 0.05 %. The stack was replaced. Figures are from block decks of
the schematic, not kept in the project.

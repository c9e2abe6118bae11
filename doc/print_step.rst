Print step
==========

In an ngspice transient the print step also caps the time step, so a whole
circuit run at a 5 ns print step takes about one and a half to two times as
long as one at 20 ns. The trim, tone and power-up benches record at 20 ns. The
ramp bench records at 10 ns, because the comparison below moved its figure by
more than 0.05 LSB at 20 ns and by 0.027 LSB at 10 ns.

Comparison at tt
----------------

Each figure comes from one ``signoff sim signoff/elaramp.toml BENCH --corner tt``
run. The trim ran with ``--at vdd=1.32 --at temp=0`` at 5 ns, and its 20 ns
figures are those of the same conditions in a run of the whole bench. The
5 ns runs of the ramp and tone are of commit 415f295, with the ramp deck's
``tran`` line set to 5 ns for that run only, and the trim's is of commit
90d7cc0 with its step set to 5 ns. The 20 ns runs are of the files of commit
90d7cc0, whose ramp deck records at 20 ns, with the tone bench's print step
set to 20 ns. The core (elaramp_cells) is extracted, capacitance only, the
other blocks are schematic with estimated wire loads, and the differentiator
is co-simulated from its RTL. The model figures come from the tone run's own
block runs, which keep their own print steps.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - 5 ns
     - 20 ns
     - Change
     - Allowed change
   * - ramp ``error_lsb`` (LSB)
     - 0.1772
     - 0.3041
     - 0.1269
     - 0.05
   * - trim ``slope_error_pct`` at 1.32 V and 0 C (%)
     - 0.3549
     - 0.3550
     - 0.0001
     -
   * - trim ``untrimmed_error_pct`` at 1.32 V and 0 C (%)
     - 0.6845
     - 0.6879
     - 0.0034
     -
   * - tone ``image_dbc`` (dBc)
     - -58.57
     - -58.56
     - 0.01
     - 0.1
   * - tone ``model_image_dbc`` (dBc)
     - -58.57
     - -58.57
     - 0
     - 0.1
   * - tone ``model_error_db`` (dB)
     - 0.00
     - 0.01
     - 0.01
     - 0.1
   * - tone ``tone_mv`` (mV)
     - 123.871
     - 123.871
     - 0
     -
   * - tone ``analog_power_uw`` (µW)
     - 8.744
     - 8.744
     - 0
     -
   * - tone ``logic_power_uw`` (µW)
     - 3.941
     - 3.941
     - 0
     -
   * - tone ``power_uw`` (µW)
     - 12.685
     - 12.685
     - 0
     -
   * - tone ``exchange_uw`` (µW)
     - 0.0008
     - 0.0008
     - 0
     -
   * - tone ``settle_lsb`` (LSB)
     - 0.0175
     - 0.0192
     - 0.0017
     -

The tone's figures move by at most 0.01 dB and the trim's slopes by under
0.004 %, so both record at 20 ns. The ramp's
settled levels agree within 3 µV up to the bit 3 steps and part by 65 µV to
148 µV after the full-scale jumps, which the leak-off integrator keeps, so the
ramp records at 5 ns. The tone run took 11.9 minutes at 5 ns and 7.8 minutes
at 20 ns, the ramp run 11.7 minutes and 6.3 minutes, and the trim run 10.0
minutes and 4.9 minutes, each the wall time of its run folder with one
ngspice thread on a shared 8-core machine.

Ramp at 10 ns
-------------

With the op-amp drawn, the ramp was compared again at tt on commit cd4828b,
whose benches simulate the core and the op-amp extracted (capacitance only)
and the other blocks from their schematics. Each figure is one
``signoff sim signoff/elaramp.toml ramp --corner tt`` run, the 10 ns one on a
copy of that commit with the deck's ``tran`` line set to 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - 5 ns
     - 10 ns
     - Change
     - Allowed change
   * - ramp ``error_lsb`` (LSB)
     - 0.2443
     - 0.2173
     - 0.0270
     - 0.05

The ramp deck therefore records at 10 ns. The 5 ns run took 14.6 minutes
and the 10 ns run 9.8 minutes, wall time of their run folders with both
running at once among other simulations on the 8-core machine. A trim run at
1.32 V and 0 C with a 50 ns step (the same commit) took 5.5 minutes against
6.1 minutes at 20 ns and moved the slope error from 0.3383 % to 0.3574 %, so
the trim stays at 20 ns.

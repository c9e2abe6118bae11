Noise in the model
==================

The model adds a noise current into ``sum``, so its SNDR counts noise as well
as distortion. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the noise of the clocked circuit is an estimate from
``.noise`` runs of the static circuit. The figures below are that estimate,
carried through the model.

Noise block run
---------------

``bench/blocks_noise.sp`` is run by ``bench/blocks.py`` beside the other block
runs, at the bench's corner and mismatch sample. It holds the bias block, the
array with its drivers, the op-amp, the capacitor bank at trim code 16 and the
leak (on), loaded by 10 pF and fed by the bench sources. ``.noise`` takes
``v(out)`` and refers it to a current into ``sum``, from 10 Hz to 10 MHz. Five
runs are made:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Units on ``sum``
   * - idle
     - none, every unit steered to ``vdump``
   * - n7, n21
     - bits 0 to 2, then bits 0, 2 and 4 of the N side
   * - p7, p21
     - the same bits of the P side

Steered units carry their DC current into ``sum``, which would rail ``out``
through the leak at the operating point. A noiseless 1 TH inductor from
``out`` to ``sum`` carries that current in the deck and is open above 1 Hz.
A sixth run repeats the idle case on a coarse grid with the per-device
summary, and the bench fails if any device's share is negative or unreadable,
or if the run used any solver but Sparse (KLU gives wrong ``.noise`` results).

Dependence on the steered units
-------------------------------

Idle units are steered to ``vdump``, so only the units on ``sum`` add their
noise there. For each side, the density added by 7 and 21 units is split at
each frequency into a part proportional to the number of units (each unit's
own noise) and a part proportional to its square (the bias line's noise, which
all units of a side share). A part that comes out negative is set to zero and
the other is fitted to both runs. During each clock the model takes the units
that the clock's step steers to ``sum`` (``k`` of the N side for a step of
``+k``, of the P side for ``-k``).

Noise current of the model
--------------------------

``python/elaramp/noise.py`` draws five independent Gaussian records, one for
the idle density and one for each part of each side, shaped in frequency to
the run's densities (log-log interpolated) and cut off above 4 MHz. The part
per unit is scaled by the root of the units on ``sum`` at each model step, and
the part per unit squared by their number. The sum is one value per model step
(64 a clock), which the model adds to the cell current into ``sum``. The seed
is the mismatch sample's (``SIGNOFF_SEED``), so a sample always draws the same
record.

The model bench runs the model with and without the noise current. The model
is linear in the current into ``sum``, so the difference of the two records is
the noise alone, and ``noise_uv`` is its rms from bin 1 to fclk/2 over the
8192-clock record. ``noise_estimate_uv`` is the same band integrated directly
from the run's densities, averaged over the record's units on ``sum``, times
the run's own transimpedance. The tone bench runs the model without noise,
because the transistors are silent in its transient.

Kit resistors and switches
--------------------------

Poly resistors were checked for noise in ``.noise`` at tt, in a scratch deck
that is not kept in the project. An rhigh resistor of the leak's size
(4.795 MΩ) carrying 0.1 µA gave 282 nV/√Hz from 1 kHz to 10 kHz, equal to
4kTR, and 372 nV/√Hz at 10 Hz from its flicker part. An rppd resistor of the
op-amp's nulling size (29.6 kΩ) at 1 µA gave 22.2 nV/√Hz (4kTR is 22.1) and
33 nV/√Hz at 10 Hz. In the noise block run at tt, the leak's rhigh gives
20.2 µV rms at ``out`` from 10 Hz to 10 MHz, which is kT/C of the 10 pF
capacitor. No device of the idle run at tt had a negative share, and the
fully-on leak switches gave 0.49 µV and 0.77 µV. Every MOS device in the
circuit is an sg13_lv device.

Figures
-------

Model bench at tt, core extracted, other blocks schematic, ten mismatch
samples (``signoff sim signoff/elaramp.toml model --corner tt --samples 10
-j 2`` with ``ELARAMP_BLOCK_JOBS=1``, with the model and benches of ce54eb7,
unchanged through 2dfd4ab).
Noise is the rms from bin 1 to fclk/2 over the 8192-clock record, and the
tone's rms lies between 87.32 mV and 88.07 mV.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - Sample
     - Noise of the model (µV)
     - From the densities (µV)
     - SNDR without noise (dB)
     - SNDR (dB)
   * - 1
     - 117.2
     - 117.8
     - 47.29
     - 46.94
   * - 2
     - 118.5
     - 117.5
     - 49.39
     - 48.77
   * - 3
     - 114.9
     - 117.4
     - 51.16
     - 50.27
   * - 4
     - 111.6
     - 117.5
     - 49.98
     - 49.27
   * - 5
     - 113.8
     - 117.3
     - 51.41
     - 50.51
   * - 6
     - 116.2
     - 117.5
     - 49.60
     - 48.97
   * - 7
     - 111.7
     - 117.4
     - 50.43
     - 49.69
   * - 8
     - 108.0
     - 117.6
     - 50.28
     - 49.61
   * - 9
     - 114.5
     - 117.5
     - 50.08
     - 49.37
   * - 10
     - 113.5
     - 117.2
     - 50.78
     - 50.03

The worst sample reads 46.94 dB, 2.94 dB above the specification's 44 dB, and
the noise takes 0.35 dB from it. The noise is 57.5 dB under the tone. The
model's noise averages 114.0 µV against 117.5 µV from the densities. The
densities take the record's mean units on ``sum`` as steady, while the model
switches them clock by clock, which moves part of the units' low-frequency
noise to the tone's sidebands near 31 kHz, where the integrator gives it less
gain. That is the likely reason for the 3 % and was not checked separately.

For sample 1, the 117.8 µV from the densities splits into 70.4 µV from the
idle circuit (op-amp, leak, bias and the 10 kΩ vcm source), 46.0 µV (N) and
69.1 µV (P) from the units' own noise, and 25.5 µV (N) and 36.8 µV (P) from
the shared bias lines. The record has 7.1 units of each side on ``sum`` on
average.

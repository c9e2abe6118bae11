Design review
=============

The plan was reviewed before design by reviewers who had only the
specification and the plan, and a second reading of the plan added cases C1
to C4. A reading of the first landed circuit added cases D1 to D4, and a
reading of the landings that signed off the specification added E1 to E5.
E3 and E4 and the plan's CI budget (F3) are entered here, the others with
the work that covers them. Each case below is a failure that was worked
through by hand. The last
column names the bench, row or test that covers it; where the covering part is
not met, it is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Levels judged at the edge that ends a step land 0.42 k codes short,
       13 LSB for bit 5, against a 1 LSB row.
     - fatal
     - Every step is followed by four idle clocks and judged at the last idle
       edge against the ideal accumulated code with one fitted gain. The loop
       is not made faster, because no row judges edges and it would cost
       2.8 µW.
     - ``ramp`` bench (rows ramp_typical and ramp); tests
       ``test_first_order_hold_through_loop_reads_under_005_lsb``,
       ``test_bit3_at_half_size_reads_at_least_3_lsb`` and
       ``test_levels_judged_at_the_step_edge_fail``.
   * - R2
     - Trim slopes read edge to edge are 18% low at typical, beyond the bank.
     - serious
     - Each 4-clock phase is followed by four idle clocks and its slope is the
       settled change over 64 codes.
     - ``trim`` bench (slope_error); test
       ``test_lagged_ramp_slope_is_read_within_01_percent``.
   * - R3
     - A reset at code 255 returns the accumulator to 128 but leaves 140 mV
       on the capacitor, and with the leak off nothing sets the operating
       point.
     - serious
     - The logic raises ``clear`` during reset, which closes a switch across
       the capacitor bank. Every bench starts in reset.
     - ``ramp`` bench, whose last level is judged after a reset at 255.
   * - R4
     - A one-pole model of the loop errs by 2.6 dB to 6.6 dB at the first
       image.
     - fatal
     - The model integrates the state equations of the two-stage op-amp
       with the integrating capacitor, the load and the sum node. Their
       values are fitted to an AC run of current into ``sum`` (within
       0.5 dB and 5 degrees, or the bench fails), and every bit's current
       and switching charge and each side's delay come from an array
       transient with ``sum`` held at vcm, driven through the macro's own
       logic path, all at the bench's own corner and sample (see C1). The
       delay is the centroid of the side's pulses from the nominal clock
       edge, about 9 ns to 11 ns (the model comparison record), because
       the cells settle with a tail of tens of nanoseconds.
     - ``tone`` bench model_difference_db at every corner (row
       model_difference, see E3), which the model with its output load
       dropped fails at every corner. ``make check-model`` holds the
       model's first image to the loop equations within 0.15 dB and also
       catches that fault (model_no_load). Row model_agreement, which it
       moves by only 1.0 dB, does not.
   * - R5
     - vcm carrying dump and trim currents through its source resistance
       spends the image budget; iref's source resistance moves the unit
       current with supply.
     - serious
     - Idle trim capacitors are switched to ``out``, ``vdump`` has its own
       source, ``vcm`` carries no current. Every bench feeds vcm through
       10 kΩ, vdump through 1 kΩ and iref with 1 GΩ (see C4).
     - ``tone`` bench at every corner; ``trim`` bench slope rows.
   * - R6
     - An asynchronous reset released inside the recovery window splits the
       registers and loses 63 codes.
     - serious
     - Two-flop reset synchroniser with asynchronous assert.
     - ``logic`` bench (row logic_bench): rst_n released at eight phases of
       the clock with code 200, each register checked against the delivered
       steps. ``flow`` bench (rows flow_setup and flow_hold): recovery and
       removal from the synchroniser's second stage to every other register
       at the slow and fast Liberty with a 5% derate.
   * - R7
     - 2% units put a three-sigma slope error at 1.84%.
     - serious
     - Units sized for 1% (N 1 µm by 70 µm, P 2.5 µm by 14 µm, later 22 µm), the P chain's
       mirror and diode for 0.15%. The 1.14% trim step at code 0 has no fix
       and is carried by the budget.
     - ``make trim-mismatch`` (10 samples at tt, each at the four supply and
       temperature extremes, see D4): every sample within the row, worst
       0.74% (the trim mismatch record, core and op-amp extracted, 22 µm P
       units, made on e8bcdee).
   * - R8
     - A stopped clock holds the last step's current and rails the output.
     - minor
     - Operating rules in the README (see C2 for the number of edges).
     - ``powerup_noclock`` bench, row power_up_no_clock: supplies from zero,
       rst_n low and no clock for 20 µs, then clocks; the output stays
       within 0.34 mV of vcm at tt, slow and fast (core extracted, CI run
       on e9a9f07).
   * - R9
     - The power table omitted the logic and double-counted the array.
     - minor
     - Table restated.
     - ``tone`` bench power_uw at tt, which adds the logic's share from
       OpenSTA on the routed netlist with the tone's own activity.
   * - C1
     - Above the loop crossing the step current flows through the integrating
       capacitor into the op-amp's output, so the response relative to ideal
       is (1 + x)/(1 - x + jf/fu), not 1/(1 - x + jf/fu). The first image is
       near the ideal first-order hold's -59.6 dBc, not -72 dBc.
     - serious
     - Held. The tone bench on the schematic reads -58.6 dBc at tt, -58.4 dBc
       at slow and -59.0 dBc at fast, so the image budget is restated near
       -58.5 dBc. That keeps the -50 dBc row and leaves about 2.4 dB on the
       -56 dBc stretch. The op-amp bandwidth stays: with the loop crossing
       near 340 kHz (stab bench) and the op-amp's second pole between
       0.8 MHz and 1.3 MHz (an open-loop run of the block during design, not
       kept as a bench), a faster loop could gain
       at most the 1.1 dB between this figure and the ideal first-order hold
       (-59.6 dBc), for more supply current. The model must fit the
       numerator.
     - ``tone`` bench image_dbc at every corner; the model's state
       equations carry the numerator, judged by row model_agreement.
   * - C2
     - Holding the code one clock before stopping the clock can leave a 63
       code step registered after a large jump, so the array sinks 693 nA
       with the clock stopped.
     - minor
     - Held. The rule is now that the code stays constant for at least six
       rising edges before ``clk`` stops.
     - ``logic`` bench: a 255-code jump held for six rising edges before the
       clock stops, with the step words checked at zero when it stops.
   * - C3
     - A 100 ns reset keeps ``clear`` high for only 1.1 µs to 2.1 µs, which
       leaves 16 to 42 codes on the capacitor at the slow corner with the
       leak off.
     - serious
     - Held and fixed. After the synchronised release the logic keeps
       ``clear`` high and the step words at zero for eight more clocks.
     - ``ramp`` bench, whose reset at 255 is a 100 ns pulse.
   * - C4
     - With iref's source at 100 MΩ, moving from 1.2 V to 1.32 V after trim
       shifts every unit current by 0.24%, beyond the 0.15% drift budget.
     - serious
     - Held. iref's source must be at least 1 GΩ, which leaves 0.024%.
     - ``trim`` bench slope rows, fed from 1 GΩ.
   * - D1
     - The ramp turns the P to N current ratio into 3.4 LSB per 1%, so the
       row holds only within 0.29%. The ratio's sigma was about 0.24%, and
       it moved with supply (0.79 LSB at ff and 1.32 V against 0.09 LSB at
       1.08 V). One of ten samples at tt read 1.20 LSB.
     - serious
     - The P chain's extra mirror and vbp diode grew from 44 to 176 units
       (about 0.07% each), and a second cascode holds the mirror's drain near
       the N cells' nodes, so the ratio moves at most about 0.04% over the
       supply range (four attempts under ``doc/attempts``). The arrays' own
       mismatch remains: with every unit drawn as its own instance, four
       of ten samples missed at 1.2 V and five at 1.32 V with 14 µm P
       units. With the P units 22 µm long (design failure notes) and the
       N row's tie strips, one sample misses at both supplies (1.438 LSB
       at 1.2 V and 1.453 LSB at 1.32 V). Open: a P to N ratio trim, set
       by the production trim from full-scale steps, is the further fix,
       not yet built.
     - ``make ramp-mismatch`` on e8bcdee (ten samples at tt, 1.2 V and
       1.32 V, core and op-amp extracted, 22 µm P units): nominal 0.32 and
       0.26 LSB, samples 0.19 to 1.44 LSB and 0.21 to 1.45 LSB (the ramp
       mismatch record); on fb2b16d without the tie strips 0.15 to 1.01 LSB
       and 0.12 to 1.10 LSB; with 14 µm units 0.33 to 2.16 and 0.34 to
       2.19 LSB; row pending.
   * - D2
     - The switch rails and the bias lines charged from tens of nanoamperes,
       so after power-up the first step was lost and steps stayed 6 to 7
       codes off until about 60 µs, within 1 code only after 110 µs.
     - serious
     - Fixed. Start-up devices gated by ``clear`` woke the schematic in
       46.5 µs to 54.5 µs, but they pulled the bias lines off their levels
       during every reset, and the whole sign-off run with them missed the
       slope row at fast, 1.32 V and 0 C (3.28%). They now act on ``start``,
       a power-up timer's pulse from the supplies' rise until ``clear`` first
       falls: wake-up 54.5, 54.5 and 46.5 µs at tt, slow and fast with the
       core extracted, and the slope row holds at every extreme (worst
       0.36% at tt; CI run on e9a9f07).
       rst_n's rule in the README's operating rules.
     - ``powerup`` bench, row wake_up, at every corner.
   * - D3
     - Each bit was one multi-finger unit on a shared middle net, which a
       common-centroid layout cannot match in LVS.
     - fatal for the layout
     - The matched core ``elaramp_cells`` has one instance for each unit
       stack with a private middle net, and switches for each bit. It is
       drawn and extracted, and every bench simulates the extraction.
     - lvs of ``signoff/elaramp_cells.toml``; every bench of
       ``signoff/elaramp.toml``.
   * - D4
     - The trim's mismatch run sampled only at 1.2 V and 27 C, where the slope
       error equals the tester's residue.
     - serious
     - ``make trim-mismatch`` trims each sample once at 1.2 V and 27 C and
       measures its slopes at the four supply and temperature extremes.
     - ``make trim-mismatch``: ten samples, worst 0.74% at 1.32 V and 0 C
       (sample 10, row at most 1.5%), core and op-amp extracted, 22 µm P
       units, made on e8bcdee. On fb2b16d the worst was 0.54%, and with
       14 µm P units 1.12%.
   * - E3
     - An ideal first-order hold of the tone's codes, with no loop, charge or
       mismatch, reads -59.65 dBc, within 0.63 dB to 1.35 dB of the
       transistors' first image, so the 3 dB agreement row passes a model
       with no analog path in it.
     - serious
     - The tone bench also compares the model's output with the
       transistors' sample by sample on the same record, 64 instants a
       clock, as the rms of the difference under the tone's rms. Only each
       record's mean is removed, and no delay or gain is fitted. The limit
       was set from the first runs with margin (the model comparison
       record).
     - Row model_difference at every corner. Test
       ``test_ideal_hold_fails_against_a_two_pole_loop`` (synthetic records) and
       ``test_ideal_hold_fails_against_the_nominal_model``. The model
       comparison record shows the model with its output load dropped and
       with bit 4 of the N array 10 % large each failing the row, once on
       copies.
   * - E4
     - Of about 3,880 µs of whole-circuit simulation in a CI run, the trim
       bench took 2,763 µs. Each of its 12 runs at a supply and
       temperature extreme repeated the tester's second run at 1.2 V and
       27 C and the 62.75 µs leak decay, which feed no row there, and the
       fault that must move a model figure reran ten model samples
       (14 minutes).
     - serious for the 30-minute aim
     - A run at an extreme makes the tester's code from one 1.2 V, 27 C
       run and measures only its own slopes (101 µs, was 198 µs). The
       tester's second run and the leak decay stay in each corner's own
       run. The tone records at 20 ns, where it moves by 0.01 dB against
       5 ns. Fault bit3_half is aimed at row sndr_corners, one model sample
       at each corner.
     - The CI time table in the README; the print step record.
   * - F3
     - The cuts listed for E4 still summed to about 194 core-minutes, 24
       minutes on perfectly packed cores plus 7.5 minutes for the drawn
       core's configuration, and the landed run kept only about half its
       cores busy.
     - serious
     - The ramp and tone run at the nominal codes with no tester run of
       their own. The ramp records at 10 ns, because 20 ns moved its figure
       by 0.127 LSB (design failure notes) and 10 ns by 0.027 LSB. signoff starts runs
       in the order of the rows, which the configuration cannot change, so
       the configurations run side by side instead.
     - The CI time table in the README. The 30-minute aim and the
       100 core-minute target are reported there against the measured run.

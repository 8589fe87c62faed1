.. ------------------------------------------------------------------------------
.. design_review.rst - faults found in the plan and their cover
.. ------------------------------------------------------------------------------

=========================
crux_tune design review
=========================

1 Result
========

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and a second pass over the plan added three more
cases (S1 to S3). Each case was worked by hand. The first circuit was then
reviewed as built (C1 to C6), and the plan revised after that review was
reviewed once more (P1 to P5). The table below gives each
failing case, its severity, the fix and the run or row that covers it. Rows
named in the last column are in ``signoff/crux_tune.toml`` and are judged by
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no DC block the 50 ohm source and Lg pull the gate of M1 to
       ground through the bias resistor. M1 carries no current and every RF
       row fails, while the power row passes.
     - serious
     - A cap_cmim DC block of about 2 pF between pad and gate, absorbed into
       Lg. R_bias times the gate capacitance is at most 45 ns.
     - rows ``r1_m1_current`` (rf.m1_current_ma) and ``r1_gate_settled``
       (calibration.gate_settled_pct)
   * - R2
     - The calibration budget compared the wrong codes. A 1 LSB result rests
       on the codes 0.5 and 1.5 LSB from the peak, whose level difference is
       half of what was budgeted, so a 1.6 mV offset moves the code by 2 LSB
       at ss_hot.
     - serious
     - The deciding difference 4·L0·(Q_L·δ)² is budgeted at 5 mV or more at
       ss_hot, with δ about 3% of the frequency.
     - row ``r2_deciding_difference`` (calibration.deciding_difference_mv),
       rows calibration_mismatch and model_calibration
   * - R3
     - The present hold capacitor was never reset, so on the falling side of
       the peak it kept part of the previous, higher level and favoured later
       codes.
     - serious
     - samp_present is asserted with det_rst, and both settle together.
     - row ``r3_held_error`` (det_hold.held_error_mv, tone stepped from a
       higher to a lower level)
   * - R4
     - Hold switches opened on the same edge as the next strobe, reset or code
       change, and lost 2 to 12 mV at ss_cold.
     - serious
     - Hold switches open on a falling clock edge, half a cycle away from
       strobe, reset and code change.
     - row ``r4_switch_gap`` (calibration.least_switch_gap_ns); locked row
       logic_bench (logic.failures), which checks the half-cycle gap at every
       edge
   * - R5
     - Stability was judged over three codes, while the search drives all
       eight with the tone on.
     - serious
     - mu_min is the least over all eight codes.
     - locked row stability and row ``r5_mu_codes`` (rf.mu_codes)
   * - R6
     - The bank could put the typical best code at an end, so a dead search
       returning code 0 could pass at typical.
     - minor
     - The AC best code at typical is 3 or 4, and the range covers ±2 LSB.
     - row ``r6_ac_best_code`` (calibration.ac_best_code at tt)
   * - R7
     - Band-edge targets were about 0.6 dB optimistic.
     - minor
     - Centre target 16.5 dB at typical, loaded Q at 5 or less.
     - locked rf rows at every corner
   * - R8
     - Cp left out M1's Miller capacitance, and the simple formula overstates
       the input resistance by about 30%.
     - minor
     - Cex and Ls are sized from the exact simulated input impedance.
     - locked rows s11_band and nf_3p55; fault ``no_cex``
   * - R9
     - Turning the detector off moves the tank by a fraction of an LSB.
     - minor
     - The step is budgeted at 0.2 LSB, and every AC sweep holds the state
       after calibration.
     - locked calibration rows (AC sweep in the state after calibration)
   * - S1
     - The detector sensed the drain, which Ld ties to vdd, so a 15 mV supply
       step between codes read as signal and could win by 2 LSB.
     - serious
     - The drain is AC-coupled to the follower, whose gate is clamped from
       a regulated vss-referenced supply, and a replica follower inside that
       loop cancels the follower's own supply dependence. The calibration
       bench steps the supply by 15 mV on odd codes.
     - row ``s1_supply_shift`` (det_hold.supply_shift_mv); locked
       calibration rows with the supply step
   * - S2
     - Rows binding after extraction are judged on the schematic, while 60 fF
       of wiring moves the tank by about 2 LSB.
     - serious
     - A drawn core cell of lna_core, lna_bias and tank_bank, signed off as
       kind analog, with the rf and ripple benches on its extracted netlist.
     - signoff/rf_core.toml (kind analog); every bench of
       signoff/crux_tune.toml runs on the extracted core
   * - S3
     - The best capacitor had 5 ns to acquire a level that the present
       capacitor had 85 ns for, so with a best code of 1 the search could
       end at 3.
     - serious
     - After a win the detector is reset with samp_best closed and samp_present
       open, and settles for the same 8.5 cycles before samp_best opens.
     - row ``s3_best_error`` (det_hold.best_error_mv); the calibration bench
       runs the longer sequence
   * - —
     - A count of 30 whole-circuit transients for CI, taking five mismatch
       samples at every corner.
     - none
     - None. A row with samples and no corners runs at the typical corner
       only, so the count is 10.
     - —

2 Review of the first circuit and of the revised plan
======================================================

The first circuit was read with its netlists, benches, logic and
calibration waveforms, and single blocks were probed at tt and at the slow and
fast corners. The revised plan was then reviewed by reading and hand
arithmetic. The table below gives each finding with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Cex does not set the input resistance. At ss_hot Re(Zin) stays near
       32 ohm for any Cex, Cex costs 0.86 dB of S21, 20 fF of wiring on the
       gate takes S11 to -8.7 dB, and the fault no_cex is not caught.
     - serious
     - See P1.
     - fault ``no_cex`` (spec:s11_band); row ``c1_s11_gate30``
       (rf.s11_gate30_db, 30 fF more on the gate, an open item); the Re(Zin)
       sweep in the design notes
   * - C2
     - The search logic releases its reset with no synchroniser and sets
       det_en in one state only, so a reset skew can leave the detector off
       for a whole search.
     - serious
     - A two-flop reset synchroniser and det_en derived from the state.
     - locked rows logic_bench (reset released at random clock phases and in
       mid-search, det_en checked through every search) and logic_reset; the
       testbench cannot skew the release between flops, so the fix rests on
       the synchronised release and on det_en being rewritten every cycle
   * - C3
     - The disabled detector loads the tank through a lossy channel and costs
       0.7 to 0.9 dB of S21.
     - moderate
     - The follower gate floats at RF behind a large pull-down when the
       detector is off, so the coupling capacitor is a small lossless load.
     - rows ``c3_s21_lost`` (detector_off.s21_lost_db) and
       ``c3_tank_shift`` (detector_off.tank_shift_lsb), every corner
   * - C4
     - The rf bench's noise source sat at 317 K, because ngspice 45 reads a
       resistor's temp= relative to tnom, so the noise figure read about
       0.3 dB high.
     - moderate
     - The source resistor's temp= is set so that it is at 290 K at every
       circuit temperature.
     - unit test ``tests/test_noise_source.py`` (lone resistor at -20, 27
       and 85 C); rf bench
   * - C5
     - The comparator's random offset (3 sigma 5.9 mV) exceeds the level
       difference that decides a result within one LSB.
     - moderate
     - See P2.
     - rows ``c5_comparator_offset`` (comparator_offset.offset_mv,
       statistic 3sigma) and ``c5_deciding_margin``
       (calibration.deciding_difference_mv); locked row model_calibration
       (20 samples); ``make model-seeds`` (1000 seeds)
   * - C6
     - A whole-circuit transient took 17.4 CPU minutes and the sign-off run
       36 minutes on 8 cores before the drawn core was added.
     - moderate
     - See P3.
     - calibration.transient_cpu_s (stretch row ``c6_transient_cpu``); CI
       wall time in the design notes
   * - P1
     - The input resistance over C1 = Cgs + Cex peaks at gm·Ls/(4·Cp). The
       first circuit sat at that peak, so no Cex reached 50 ohm.
     - serious
     - The planned fix, a larger Ls and a narrower M1 with Cex on the rising
       side, did not raise the real part in simulation (31 to 33 ohm at the
       pad for any Cex, M1 width or Ls). Cex sets the gate branch's
       reactance that Lg tunes out, Cdc grew to 4 pF and vcas to 0.94 of the
       supply, and without Cex the match fails at every corner.
     - as C1
   * - P2
     - The deciding difference needs 9.4 mV against the measured offset, and
       is about 8.2 mV once the hand-over shift is counted.
     - serious
     - The deciding difference is taken from the held level of each code with
       the detector's local slope and with the peak moved by the hand-over
       shift, and its margin comes from a lower offset or a wider LSB.
     - as C5; calibration.handover_shift_lsb
   * - P3
     - Ten whole-circuit transients make two waves on 8 cores, and Magic's
       finger-by-finger netlist can double each run.
     - serious
     - The transient stops shortly after done, and the benches run on the
       project's own extraction with the fingers merged.
     - as C6; pex check of both configurations on the merged netlist
   * - P4
     - The detector is not linear, so a model that fits a slope at the peak
       gets level differences about 1.9 times too small.
     - moderate
     - The model takes the detector as a table of held level against drain
       amplitude.
     - model_calibration; unit test of the table on a known power law
   * - P5
     - The extracted rf_core is flat, so a model that simulates lna_core or
       the bank alone finds no such subcircuit.
     - serious
     - The model takes its small-signal description at rf_core's ports.
     - locked row model_s21, every corner
   * - —
     - The clamp amplifier's stability and the detector bias's start-up were
       found sound by hand but had no rows.
     - none
     - Benches of their own.
     - rows ``clamp_phase_margin``, ``clamp_gain_margin`` (detector_loop) and
       ``bias_start_*``, ``bias_settle_*`` (detector_start), every corner
   * - —
     - mu passed by 2e-5 at 0.1 GHz, where the series output capacitor left
       port 2 lossless.
     - minor
     - A kit rppd from rfout to vss gives the output a DC path.
     - locked row stability


3 Review of the whole IP
========================

The whole IP, as signed off with one open own row, was read with its
extracted netlist, its layout script and the kit's rules that signoff does
not check. The table below gives each finding with its fix and cover. Rows
named in the last column are in ``signoff/crux_tune.toml`` or
``signoff/rf_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The extracted core was optimistic. Its MOS carried pre_layout=0, which
       leaves the gate-to-contact fringe and part of the overlap to an
       extractor that restores little of it, so M1's gate was about 65 fF
       lighter than on the schematic and S21 read about 1 dB high. With the
       full capacitance the locked s11_band row failed at ss_hot.
     - serious
     - The project's merged netlist simulates every MOS with pre_layout=1,
       and Lg, Ls and Ld were retuned on it (Lg 3.9 nH, Ls 1.15 nH, Ld
       2.9 nH).
     - every RF row of crux_tune on the extracted core; unit test
       ``tests/test_merge_fingers.py``; the three-netlist table and the
       retuning sweep in the design notes (sections 1.50 and 1.51)
   * - E2
     - The drain path broke the kit's current-density rules (7.3 mA/um on
       0.82 um of Metal3, one TopVia1 for 6 mA).
     - serious
     - Wider straps and more vias on every DC path. The layout script
       writes each path's ratio of current to limit from its drawn widths
       and via counts.
     - row ``e2_current_density`` (drawn.em_ratio_max, at most 1); the
       current-density table in the design notes
   * - E3
     - vcas failed the antenna rule Ant.b on all 64 M2 fingers (ratio about
       262 against 200).
     - serious
     - A kit antenna diode on vcas (a dpantenna, since the dantenna's model
       slowed the whole-circuit transient past its time-out), and the kit's
       antenna deck run on the drawn core.
     - row ``e3_antenna`` (drawn.antenna_violations, 0); fault
       ``no_vcas_diode`` (spec:e3_antenna)
   * - E4
     - The gate carried 32.4 fF of wiring against 20 fF, its bus was fed
       from one end, and the quoted wiring figures were stale.
     - moderate
     - The gate bus is fed from its centre, Cex absorbs the gate-source
       coupling, and the gate resistance is estimated with its noise cost.
     - rf bench on the extracted core; the gate estimate in the design
       notes
   * - E5
     - Nothing kept chip fill off the amplifier, and M1's gate sits behind
       the DC block with the pad's ESD excursion on it.
     - moderate
     - The kit's nofill layers cover the amplifier and its RF wiring, and
       the datasheet states what the chip around the IP must provide.
     - layout script (the covered box is printed by ``make layout``);
       datasheet, section on layout
   * - E6
     - The RF figures' ideal rails and IIP3's tone level went unstated, and
       the README's results described an earlier design.
     - serious
     - The datasheet states both, and the README points to its tables.
     - datasheet, sections 4 and 7; README, section 2

4 Calibration range, busy supply and search time
=================================================

The review of the whole IP also read the calibration as a phone would use
it, and a later reading of the plan checked its levers by hand. The table
below gives each finding with its fix and cover. Items still open are in
``signoff/pending`` under the names given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K2
     - The calibration was shown at -30 dBm only. The deciding difference
       falls about as the amplitude to the power 1.9, so the weak end of a
       3 dB tolerance fails the margin rule.
     - serious
     - The whole circuit runs at -33 dBm at ss_hot and at -27 dBm at ss_cold
       in sign-off, and at every corner by ``make tone-range``. The model
       searches at -36 to -24 dBm at every corner and over 20 samples, from
       one detector table. Offset storage is not built (two attempts,
       design notes, section 1.64).
     - rows ``k2_weak_code``, ``k2_strong_code``, ``k2_model_weak``,
       ``k2_model_strong`` and the stretch rows at -36 and -24 dBm; row
       ``k2_weak_margin`` (open); open item ``k2_offset_storage``
   * - K3
     - The spikes on the holds at each strobe are the comparator's
       kickback, and the datasheet called them reset pulses.
     - moderate
     - The datasheet names the kickback. The detector's reset now clears a
       strong level (design notes, section 1.62). Designing the kickback for
       the whole range of held levels is not built.
     - datasheet, section 5; row ``k3_reset_clear``; open item
       ``k3_strong_end``
   * - K4
     - The systematic budget left out supply coupling, and no bench had a
       busy supply.
     - serious
     - det_busy runs the detector, hold and comparator behind the package
       with the baseband's pulses at ten phases, and the whole circuit runs
       with them at tt. The decoupling is 610 pF behind 1.07 ohm, and one
       bench sums the systematic errors (design notes, sections 1.60, 1.61
       and 1.63).
     - rows ``busy_supply_error``, ``k4_busy_code``, ``s5_best_supply`` and
       ``systematic_budget``
   * - K5
     - The comparator's rows were measured at 0.2 V common mode, below the
       held levels.
     - moderate
     - Every calibration run sweeps the comparator's common mode from its
       highest held level and prints the headroom to the highest level that
       still decides 2 mV. The offset and decision-time rows at that level
       are not built.
     - row ``k5_comparator_headroom``; open item ``k5_comparator_rows``
   * - T1
     - CI took 56 to 90 minutes, with ten transients of 1800 to 1920 CPU
       seconds once the core carried its full capacitance.
     - serious
     - The search with swapping holds (89 cycles, done 883 ns after the
       reset release), a detector that settles in five cycles, and the
       comparator fault aimed at det_hold instead of 25 model runs.
     - rows ``t1_done_time``, ``s4_settle_error``, ``model_run_60s`` (met
       with the detector's bias pinned in the model's detector deck) and
       the stretch row ``c6_transient_cpu``; open item
       ``ci_30_minutes``
   * - Q1
     - The first sequence could not meet 1 us.
     - serious
     - Seven cycles a code and a role bit (design notes, section 1.58).
     - row ``t1_done_time``; logic bench ``logic_bench``
   * - Q2
     - Sixteen transients would not fit 30 minutes of CI.
     - serious
     - CI holds thirteen (the ten locked, the busy supply at tt and the two
       tone ends); the others run by ``make tone-range``.
     - open item ``ci_30_minutes``
   * - Q3
     - Each tone-range lever breaks another row.
     - serious
     - Offset storage first, checked on the model: with the bank scaled to
       a 3.5% LSB at tt, the model's deciding difference at -33 dBm is 5.94
       to 8.33 mV, above the 5 mV that a 0.5 mV offset row would need.
       Offset storage is not built.
     - row ``k2_weak_margin`` (open); open item ``k2_offset_storage``
   * - Q4
     - The baseband's edges can fall on the hold edges.
     - serious
     - det_busy steps the baseband's phase over the cycle in 1 ns steps, and
       the whole-circuit run puts the pulses across the falling edges.
     - row ``busy_supply_error`` at every corner; row ``k4_busy_code``

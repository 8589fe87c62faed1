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
cases (S1 to S3). Each case was worked by hand. The table below gives each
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
     - row ``r4_switch_gap`` (calibration.least_switch_gap_ns); the logic
       bench is not built yet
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
     - not built yet; listed in ``signoff/pending``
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

.. ------------------------------------------------------------------------------
.. datasheet.rst - crux_tune self-calibrating n78 LNA
.. ------------------------------------------------------------------------------

=====================================
crux_tune n78 self-calibrating LNA
=====================================

1 Description
=============

crux_tune is a low-noise amplifier for the receive path of a 5G NR phone in
band n78 (3.3 to 3.8 GHz), built in IHP SG13G2 on 1.2 V sg13_lv MOS. A cascode
(M1 and M2) with inductive source degeneration amplifies the antenna signal.
The off-chip input coil Lg sees the RF pad (30 fF) and the ESD diodes (about
170 fF) ahead of an on-chip 4 pF DC block, and a gate-source capacitor Cex
sets the reactance of the gate branch that Lg tunes out. The drain tank (Ld
and a 3-bit binary cap_cmim bank) drives the 50 ohm output through a series
cap_cmim.

At start-up a search recentres the tank. A -30 dBm tone at 3.55 GHz enters
through 50 ohm and Lg. For each of the eight bank codes a source-follower peak
detector and a hold capacitor take the drain amplitude, and a StrongARM
comparator compares it with the best level so far. The synthesisable search
logic keeps the best code, applies it, turns the detector and comparator off
and raises done.

The blocks are connected as shown below.

.. code-block:: text

    50 ohm ─ Lg (off-chip, Q 25) ─ rfin pad 30 fF ─┬─ ESD
                                                   └─ rf_core: Cdc 4 pF ─ M1 gate ─ Cex ─ M1 source ─ Ls (Q 15) ─ vss
    vdd ─ Ld (Q 12) ─┬─ drain (M2) ─ rf_core: Cout ─ rfout pad ─ 50 ohm
                     ├─ rf_core: tank_bank  <── code[2:0]
                     └─ peak_detector ─ hold_pair ─ strongarm ─ cmp ──> cal_search
    iref ─ rf_core: lna_bias ─ rppd + RC ─ M1 gate bias, vcas
    clk 100 MHz, rst_n ──> cal_search ──> code, det_en, det_rst, samp_present, samp_best, cmp_clk, done

rf_core (the cascode, Cex, the DC block, the output capacitor, the bias and
the bank) is drawn in Magic and extracted. The detector, hold pair and
comparator are schematics with estimated wire loads.

2 Pins
======

The pins of the IP with its search logic (crux_tune_top) are listed in the
following table.

============  =========  =====================================================
Pin           Direction  Description
============  =========  =====================================================
rfin          input      RF input pad, after the off-chip Lg
rfout         output     RF output, 50 ohm
iref          input      bias reference current, 100 uA into the pin
clk           input      search clock, 100 MHz
rst_n         input      reset, active low, asserted asynchronously
done          output     high once the search has applied its code
code0..code2  output     bank code in use (code2 is the most significant bit)
vdd, vss      supply     1.14 to 1.26 V
============  =========  =====================================================

The analog top (crux_tune) also brings out the search's control inputs
(det_en, det_rst, samp_present, samp_best, cmp_clk, code0 to code2) and the
comparator output cmp, each through a kit stdcell buffer. Held high,
samp_present and samp_best let their hold capacitors track, and cmp is high
when the present level exceeds the best.

3 Operating conditions
======================

The conditions under which every figure of section 4 holds are listed in the
following table.

==========================  =========================================
Condition                   Range
==========================  =========================================
Supply vdd                  1.14 to 1.26 V
Temperature                 -20 to 85 C
Reference current iref      100 uA
Search clock                100 MHz
Calibration tone            -30 dBm at 3.55 GHz through 50 ohm
Lg (off-chip)               3.9 nH, Q 25 at 3.55 GHz
Ls, Ld (lumped)             1.15 nH Q 15, 2.9 nH Q 12 at 3.55 GHz
Source and load             50 ohm
==========================  =========================================

The coils are modelled as an inductance with the series loss of their Q at
3.55 GHz. The five sign-off corners are listed in the following table.

=========  =======  ======  ===========  ==================================
Corner     MOS      vdd     Temperature  Passives (rppd, cap_cmim, cparasitic)
=========  =======  ======  ===========  ==================================
tt         typical  1.20 V  27 C         typical
ss_hot     slow     1.14 V  85 C         high resistance, high capacitance
ss_cold    slow     1.14 V  -20 C        high resistance, high capacitance
ff_hot     fast     1.26 V  85 C         low resistance, low capacitance
ff_cold    fast     1.26 V  -20 C        low resistance, low capacitance
=========  =======  ======  ===========  ==================================

4 Electrical characteristics
============================

RF figures hold the circuit in its state after calibration, with the detector
and comparator off. Each is the worst over the code that maximises S21 at
3.55 GHz and its two neighbours, and mu is the least over all eight codes from
0.1 to 20 GHz. Every figure names its source: the extracted layout of rf_core
with the detector, hold pair and comparator as schematics, the schematic
alone, or the Python model, whose parameters come from block runs of the
extracted core at the same corner.

.. include:: characteristics.rst

The curves below come from the rf bench at tt on the extracted core
(``signoff sim signoff/crux_tune.toml rf --corner tt`` on commit dc8f8d0,
drawn by ``make datasheet``). The bold curve is the AC best code.

.. image:: figures/sparameters_tt.png

.. image:: figures/noise_figure_tt.png

The S-parameters after calibration at each corner are written as Touchstone
files by ``make touchstone`` (build/touchstone/crux_tune_CORNER.s2p, from the
rf bench on the extracted core, at the AC best code of that corner).

5 Calibration
=============

5.1 Sequence
------------

The search runs on the 100 MHz clock. rst_n is released into a two-flop
synchroniser, and a wait of 26 cycles lets the gate bias settle with the
detector on. The two hold capacitors take turns: the one that holds the best
level so far stays held, and each code is measured on the other one (X). A
role bit in cal_search says which capacitor holds the best level, and a win
toggles it, so a code that wins is never measured a second time. Each code
takes the steps listed in the following table, where n.5 is the falling edge
within cycle n of that code.

=====  ==========================================================
Edge   Action
=====  ==========================================================
0      apply code k, assert det_rst and the sample switch of X
1      release det_rst, the detector and X settle together
5.5    sample switch of X low, level held
6      cmp_clk high (low again at 6.5)
7      decide, store k and toggle the role on a win (or k = 0), apply
       code k + 1
=====  ==========================================================

cmp is high when the node present exceeds the node best, so a code wins when
cmp differs from the role bit (role 0: X is the present capacitor). A hold
switch always opens on a falling edge, half a cycle before the next strobe,
reset or code change. After code 7 the best code is applied, det_en falls
and done rises.

5.2 Timing
----------

Every search takes 89 cycles from the first rising edge after rst_n is
released: 2 in the synchroniser, 1 to enter the wait, 26 of wait, 7 for each
of the 8 codes and 4 to apply the best code. At every corner the whole
circuit raised done 883 ns after rst_n rose (``signoff sim
signoff/crux_tune.toml calibration`` on the search of commit 0cf2cb8,
extracted core, rst_n released at 102 ns). Once done is high the detector and
comparator are off and the clock can be stopped.

5.3 Accuracy
------------

The whole circuit in transient settled within 1 LSB of the AC best code at
every corner and in every mismatch sample at tt (rows calibration and
calibration_mismatch in section 4). In the CI run of 301b4f6 (extracted
core) it ended on the AC best code at ff_cold and one code below it at the
other corners and in the five samples, where codes 2 and 3 tie at tt (design
notes, section 1.65). The levels that decide the result are listed beside
it: the deciding difference at the comparator and the comparator's own
offset (3 sigma over 30 samples).

``make model-seeds`` ran the model's search over 1000 seeds at each corner,
with the comparator's trip point and the hold error drawn from the spread of
30 mismatch samples of the model bench at that corner. Its record is listed
in the following table. It was run once, outside CI, on commit c294ede, and
took 58 minutes of wall time with the sample runs. That commit's detector
table drove the drain from an ideal source with a 20 ps step (design notes,
section 1.49), and the record has not been run again with the present table,
which would take about three times as long.

=========  ===================  ===================  ============  =============
Corner     Trip point sigma     Best error mean      Code error    S21 lost
=========  ===================  ===================  ============  =============
tt         0.95 mV              0.17 mV              0 in 1000     0.000 dB
ss_hot     1.00 mV              0.05 mV              0 in 1000     0.000 dB
ss_cold    0.80 mV              -0.38 mV             0 in 1000     0.000 dB
ff_hot     1.53 mV              0.32 mV              0 in 1000     0.000 dB
ff_cold    1.04 mV              0.30 mV              0 in 1000     0.000 dB
=========  ===================  ===================  ============  =============

Every seed ended on the AC best code, so no seed lost any
S21. The record comes from the model, not from the transistors.

The calibration transient at tt is shown below (the calibration bench at tt
in the CI run of commit 49f15d5, drawn by ``doc/curves.py``). At each strobe the comparator's tail swings from 0 to
the supply and its input gates kick both hold capacitors up by 260 to 295 mV
(ss_hot) for the 5 ns of the strobe. When the strobe falls the two levels
return to within 38 to 90 uV of where they were, both by the same amount
within 1.1 uV (``signoff sim signoff/crux_tune.toml calibration --corner
ss_hot`` on the search of 0cf2cb8 with the first detector).

.. image:: figures/calibration_tt.png

5.4 Tone range and busy supply
------------------------------

The calibration tone's available power may lie anywhere from -33 to -27 dBm
(-30 dBm with 3 dB either way for the tone source, the board and the coils).
Sign-off runs the whole circuit at -33 dBm at ss_hot and at -27 dBm at
ss_cold, and ``make tone-range`` runs both ends at every corner. The
following table lists the code error and the deciding difference of the runs
made so far (``signoff sim`` on the search and detector of commit a02026f,
extracted core). The ss_hot entry at -33 dBm and the ss_cold entry at
-27 dBm come from the CI run of 49f15d5. With the detector's NMOS clamp and
reset pull-down, the CI run of 301b4f6 gave 1 LSB and 4.21 mV at -33 dBm at
ss_hot, and 1 LSB and 12.38 mV at -27 dBm at ss_cold.

=========  ===========================  ===========================
Corner     -33 dBm                      -27 dBm
=========  ===========================  ===========================
tt         0 LSB, 4.01 mV               0 LSB, 10.39 mV
ss_hot     1 LSB, 3.78 mV (sign-off)    1 LSB, 10.11 mV
ss_cold    1 LSB, 4.92 mV               1 LSB, 11.91 mV (sign-off)
ff_hot     0 LSB, 3.09 mV               0 LSB, 8.15 mV
ff_cold    0 LSB, 7.28 mV               0 LSB, 15.69 mV
=========  ===========================  ===========================

The search stays within 1 LSB at both ends, but the deciding difference at
-33 dBm lies well below the 7.5 mV that the margin rule asks, so the weak
end holds today only while the comparator's offset and the systematic
errors stay small. The held levels at -27 dBm reach 0.32 V at tt, and in
the CI run of 301b4f6 the comparator still decided a 2 mV difference 760 mV
above the highest held level at -27 dBm at ss_cold.

With the supply through 1 nH bondwires and the baseband's 5 mA pulses at
100 MHz on the shared pads, the held difference of two equal tones moves by
0.30 to 0.36 mV over the corners against 0.5 mV (det_busy in the
systematic bench, CI run of 301b4f6, schematic, with the detector's NMOS
clamp and 610 pF of decoupling). The systematic errors together come to
1.64 to 2.22 mV against 2.5 mV in the same run. The whole
circuit with the package and the pulses settles on the AC best code of the
packaged circuit at tt (code 1, CI run of 301b4f6) and at ss_hot
(``signoff sim signoff/crux_tune.toml calibration_busy`` on 16096d9, code
0, 1124 CPU seconds). The decoupling leaks 19 uA of gate current at tt and
140 uA at ff_hot.

6 Model
=======

The Python package crux_model describes the IP by its equations. rf_core is
taken as a four-port admittance matrix with its short-circuit noise-current
correlation matrix, at its own ports (rfin, src, drain and rfout) and for
each code, from the sp analysis of the extracted core held at its operating
point. The coils, the input pad and ESD, the wire loads outside the core,
the output pad and the detector's input admittance (on during the search,
off after it) are added by nodal analysis, which gives S21, S11 and the
noise figure. The drain amplitude of each code at -36, -33, -30, -27 and
-24 dBm then goes through the detector's held level against drain
amplitude, taken as one table over the amplitudes of all five tones because
the detector is not linear, and through the search as cal_search runs it
with the hold error and the comparator's trip point and polarity of the
sample. In the runs behind the table, the drain is fed through a tank with
the model's drain admittance at 3.55 GHz, and the comparator's input pair
loads the hold pair at the bias that the idle comparator gives it.

The model's deciding difference over the tone range, from the model bench
at each corner without mismatch in the CI run of 301b4f6 (extracted core,
detector, hold and comparator as schematics), is listed in the following
table in mV. The search found the AC best code at every tone and corner but
ss_hot, where it ended 1 LSB off at every tone. Over 20 samples at tt, 6
samples ended 1 LSB off at every tone, because codes 2 and 3 tie there.

=========  =======  =======  =======  =======  =======
Corner     -36 dBm  -33 dBm  -30 dBm  -27 dBm  -24 dBm
=========  =======  =======  =======  =======  =======
tt         2.83     4.73     7.41     11.07    16.05
ss_hot     2.48     4.29     6.94     10.56    15.19
ss_cold    3.30     5.31     8.12     11.87    16.45
ff_hot     2.18     3.78     6.07     9.22     13.61
ff_cold    3.10     4.95     7.49     11.04    15.97
=========  =======  =======  =======  =======  =======

At -33 dBm the difference misses the 7.5 mV of the margin rule at every
corner (row k2_weak_margin). One model run took 111 to 130 CPU seconds in
that run. With the detector's bias pinned in the detector deck, a run takes
45 to 55 CPU seconds and the differences above moved by at most 0.003 mV
(the model bench at every corner, design notes 1.66).

Every parameter comes from block runs that the model bench makes at the same
corner, and the bench checks the model against a transistor-level run of the
analog top that it makes itself. Its agreement is listed in section 4 (rows
model_s21, model_calibration and the own rows of noise figure and S11).

7 Layout
========

rf_core is drawn by one Magic Tcl script with the kit's device generators and
explicit wires (``make layout``), and extracted with Magic for capacitance
(``make extract``). The MOS fingers that Magic writes one by one are merged
into multi-finger devices, as the schematic's ng describes them, before
simulation. The cell measures 241.6 by 154.5 um (37,326 um²).

.. image:: figures/layout.png

The layout script measures two of the kit's rules from its own placement,
as margins beside the kit's DRC, which passes with no error. They are listed
in the following table.

=====================================  ==========  =========  ========
Rule                                   Kit rule    Drawn      Margin
=====================================  ==========  =========  ========
N+ outside N-well to substrate tie     20 um max   2.28 um    17.72 um
Space beside wide Metal1               0.22 um     8.580 um   8.360 um
Space beside wide Metal2               0.24 um     0.280 um   0.040 um
Space beside wide Metal3               0.24 um     0.260 um   0.020 um
Space beside wide Metal4               0.24 um     0.300 um   0.060 um
Space beside wide Metal5               0.24 um     1.000 um   0.760 um
=====================================  ==========  =========  ========

The layout has no wide TopMetal2 line. The figures were printed by ``make
layout`` on commit dc8f8d0. Summed from the extracted coupling
capacitors, the drawn wiring carries 38.1 fF on M1's gate (10.2 fF of it to
src, which Cex absorbs) and 43.6 fF on the drain, against the 20 and 40 fF
that the plan budgeted.

Beyond the kit's DRC and LVS, the drawn core meets two rules that signoff
does not check, as rows of ``signoff/rf_core.toml``. The kit's antenna deck
reports no violation, with a kit antenna diode (dpantenna, its N-well on
vdd) on vcas. Every DC path
carries its current within the kit's limits at 105 C, and the largest ratio
of current to limit is 0.833, on the Metal3 straps of M1's and M2's drains,
at 7.0 mA in M1.

The chip around rf_core must provide the following:

- A supply clamp between vdd and vss near the rfin pad, since the pad's ESD
  diodes discharge into the rails.
- Fill kept off the amplifier. ``make layout`` writes the kit's nofill layers
  (Activ, GatPoly and Metal1 to TopMetal2) over the amplifier and its RF
  wiring as a cell of its own, build/gds/rf_core_nofill.gds, a box from
  (0, 0) to (241.61, 53.80) um that is placed at rf_core's origin. It is
  kept out of rf_core.gds because Magic reads those layers back as
  obstructions.
- An ESD review of M1's gate. The gate sits behind the 4 pF DC block, which
  couples about 90% of the pad's excursion onto it, and only the pad's
  diodes limit that excursion.
- A low-inductance ground for the amplifier. The source coil Ls returns
  through vss, and the tank behind Ld through vdd. Behind a shared 1 nH
  bondwire on each, S21 at 3.55 GHz falls from 14.5 to 10.7 dB at tt with
  the AC best code moving from 3 to 1 (calibration_busy on commit a02026f,
  extracted core, design notes, section 1.60). Inductance in either rail
  lowers S21 and the stability factor, and a bondwire on vdd acts as ground
  inductance through the on-chip decoupling, so the package must be
  simulated with the IP before the figures of section 4 are relied on.

8 Logic
=======

cal_search is synthesisable SystemVerilog. A self-checking testbench in
Icarus drives cmp from level tables written by ``make level-tables``
(tank peaks at every quarter code, ties, monotone sweeps and comparator
offsets of both signs). It checks every output in each half cycle against
the sequence of section 5.1, the half-cycle gap between a hold switch
opening and the next strobe, reset or code change, det_en through the whole
search, the cycle count and the final code, with resets released at random
clock phases (fixed seed) and in mid-search. A reset test fails on any
unknown output after reset.

``flow/run.py`` takes cal_search through the kit's stock OpenROAD flow at
100 MHz with the slow and fast corners and a 5% derate, and times the routed
design at each corner alone. The results of ``signoff sim
signoff/crux_tune.toml flow`` on commit 207c657, whose logic is the final
one, are listed in the following
table.

==============================  ============
Figure                          Value
==============================  ============
Violations after routing        0
Setup slack, slow corner        0.368 ns
Hold slack, slow corner         0.383 ns
Setup slack, fast corner        0.907 ns
Hold slack, fast corner         0.132 ns
Core area                       6,592 um²
Cells (fill excluded)           168
Flow run time                   88 s
==============================  ============

The whole-circuit transient runs the logic in Icarus, which draws no current,
so the power row of section 4 leaves the logic out. The flow's power report
estimates 189 uW at 100 MHz at the slow corner (1.08 V, 125 C) with the
tool's default switching activity while the clock runs. Its leakage, which
is what remains once the clock stops after calibration, is about 0.13 uW.
Both are estimates from the flow's report, not from a simulation.

9 Open items
============

One own row is not met. With 30 fF added on top of the drawn wiring of M1's
gate, the worst S11 in band is -9.48 dB at ss_hot against the -10 dB that
the design review asked for (row c1_s11_gate30). Recorded attempts on Lg and
Ls reached -9.83 dB only with S21 below its worst-corner target, and the
pad and ESD shunt ahead of the DC block hold the match's real part near
34 ohm, so Lg stays at 3.9 nH and Ls at 1.15 nH. The stretch rows of S11 at
tt (-12 dB) and of the transient's CPU time are missed. Because of the open
row, ``signoff run signoff/crux_tune.toml --release`` ends SIGNOFF FAIL, and
no release is cut.

Two estimates are not in the benches. The gate resistance that the
capacitance-only extraction leaves out, about 4 ohm, costs about 0.1 dB of
noise figure and 0.08 dB of S21. The kit's RF variant of the MOS model
(rfmode=1), which the benches do not use, gives 1.5 dB more noise figure and
1.5 dB less S21 at tt on the schematic, and is not yet explained.

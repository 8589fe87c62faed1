.. ------------------------------------------------------------------------------
.. design_notes.rst - design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
crux_tune design notes
======================

1 Failures and fixes
====================

Each entry below is a failure met while the first circuit was built, with its
cause and the fix that is now in the design. Unless an entry names a bench,
its figures come from plain ngspice runs of draft netlists of that one cell
(transistors and kit passives, schematic level, no layout) at tt, made while
the cell was sized and not kept. Figures that name a bench come from
``signoff sim signoff/crux_tune.toml BENCH --corner CORNER`` on the committed
schematics. None is from the model or from an extracted layout.

1.1 Tank bank off-state bias drew current
-----------------------------------------

A 20 kohm rppd from each switch drain to vdd reverse-biased the off
switches, but drew 58 uA through every cell whose switch was on. It was
replaced by a weak pmos pull-up gated by the bit itself, which draws no
static current.

1.2 Off-state pull-up loaded the tank
-------------------------------------

A 0.3/0.13 um pmos pull-up (about 8 kohm) across the 10 fF of an off switch
made the off cells lossy, about 3 kohm across the tank for four cells, and
cost about 1 dB of S21. A 0.15/2 um device (about 140 kohm) removed the loss.

1.3 Replica ratio gave 4.7 mA
-----------------------------

A 60:1 mirror gave 4.7 mA instead of 6 mA, because M1 runs at a drain-source
voltage of 0.34 V against the replica's 0.6 V and its source sits on the
drop across Ls. The ratio is now 78:1, which gives 6.0 mA at tt
(rf.m1_current_ma, schematic).

1.4 Bank unit capacitor shrank during sizing
--------------------------------------------

Left free, the sizing runs shrank the bank's unit capacitor towards zero,
because every femtofarad of bank costs gain. The LSB is held at about 3% of
the tank frequency instead, and Ld came down to 3.25 nH to carry the bank,
which costs about 1 dB of S21 against the 16.5 dB target.

1.5 The analog top lost 0.6 dB against the sizing deck
------------------------------------------------------

vcas decoupled by 4 pF in all (11 ohm at 3.55 GHz) cost 0.37 dB, and bank
switch gates held only by the stdcell drivers cost 0.25 dB. lna_core now
holds 6 pF on vcas, and each bank cell holds 200 fF on its switch gate.

1.6 Gate time constant over 45 ns
---------------------------------

The gate node measured 2.77 pF with the DC block, not the 2.2 pF estimated,
so an 18 kohm bias resistor gave 50 ns. It is now 15 kohm (42 ns).

1.7 Two-tone record one common period short
-------------------------------------------

The tones at 3.525 and 3.575 GHz repeat every 40 ns, not 20 ns, and a 40 ns
record started at tstart spans 39.999 ns, so the IIP3 measurement refused
it. The bench keeps 41 ns after 20 ns of settling.

1.8 ngspice reads a file name as a variable
-------------------------------------------

In the control block ngspice took ``rf_sp_$code.txt`` as the variable
``code.txt``. The benches write ``rf_sp_{$code}.txt``.

1.9 Port sources are noiseless
------------------------------

An sp port source keeps its 50 ohm in every analysis, and that resistance
is noiseless in .noise. The rf bench therefore cuts the port's own
resistance to 1 mohm for .noise and raises the explicit 290 K source
resistor from 1 mohm to 50 ohm. The figure agrees with a plain deck that has
an ordinary 50 ohm source.

1.10 A missing compiled logic file does not stop ngspice
--------------------------------------------------------

With no .vvp file d_cosim prints 'Unable to open input file' and ngspice
exits 0 with the logic dead. The calibration runner treats that line as a
failed run.

1.11 linearize takes its step from the analysis
-----------------------------------------------

``linearize 25p`` read the step as a vector name and left the calibration
transient with no uniform plot, so every figure failed. The transient now
asks for a 25 ps print step, which linearize uses, with a 10 ps largest
internal step.

1.12 Gate bias read at one instant
----------------------------------

The first gate_settled_pct read the gate at one instant at the start of the
search and at the end, so the tone's ripple on the gate entered the figure.
Both are now means over 20 periods of the tone.

1.13 Removing Cex barely moves the input match
----------------------------------------------

The planted fault no_cex leaves Cex out of lna_core. In ``signoff sim rf``
on the schematic it moves the worst in-band S11 from -12.2 to -10.1 dB at tt
and from -9.9 to -9.85 dB at ss_hot, so the row s11_band (at most -9 dB) is
still met and the fault is not caught. The likely cause is in the sizing,
though no sweep of Cex has confirmed it yet. M1 is 195 um wide, so its Cgs
alone is probably close to the shunt capacitance of pad, ESD and Miller
capacitance, where the real part gm·Ls·C1/(C1+Cp)² is near its maximum and
changes little with C1. Cex (66 fF) therefore only trims the
match. A narrower M1 with a larger Cex would put the match on the slope of
that curve and make Cex carry it. That resizing is left open, and the fault
stays on the list of open items as a miss.

1.14 Plain follower too weak
----------------------------

A source follower whose gate was biased through a resistor gave a level of
only 26 mV for a 100 mV drain tone at tt, because its rise is limited to
about n·VT·ln I0(A/(n·VT)). A pmos valley clamp on the follower gate now
doubles the swing that the follower sees.

1.15 Follower DIBL followed the supply
--------------------------------------

With its drain at vdd the follower moved the held level by 0.76 mV for a
15 mV supply step. A replica follower, also with its drain at vdd, now sits
inside the loop that sets the clamp supply, so the step moves the present
level by 0.40 mV at tt (det_hold.supply_shift_mv, schematic).

1.16 Bias core moved with the supply
------------------------------------

The detector's bias current moved 0.6% for a 15 mV step through DIBL of the
four-unit device. A cascode biased from a stacked diode brought it to 0.18%.

1.17 Detector bias slow to start
--------------------------------

A large filter capacitor in a one-transistor loop took about 400 ns to start
and over 100 ns to recover from each reset. Smaller capacitors and 1 um
mirrors bring it up about 150 ns after det_en, inside the 320 ns wait.

1.18 Clamp loop lost headroom at ss_cold
----------------------------------------

With an nmos clamp, the output, the follower's Vgs and the clamp's Vgs with
body effect reached vdd at ss_cold. A pmos diode clamp, an output of about
0.1 V set by a current times a resistor, and a two-stage Miller loop restored
regulation. A folded output stage first gave 1 to 3 mV of supply shift and
was replaced by a common-source second stage.

1.19 Comparator offsets from its own latch and kickback
-------------------------------------------------------

Driving the set-reset latch straight from the comparator's internal nodes
gave a state-dependent offset above 1 mV, now removed by inverter buffers. A
16u/2.5u input pair pulled the internal nodes to -0.8 V at the clock edge and
its kickback flipped decisions, so the pair is now wide and short
(160u/0.25u). A floating tail during reset let the present node drag the
best node by about 5 mV, and the tail is now held at vss in reset.

1.20 Comparator random offset over budget
-----------------------------------------

Sixteen mismatch samples of the comparator alone at 0.2 V common mode gave
an offset sigma of about 1.96 mV, so 3 sigma is about 5.9 mV against the
2 mV budget. The offset comes from the cross-coupled pmos pair above the
input pair, which at the detector's low common mode reaches the input at 0.3
to 0.8 of its own mismatch. Wider or longer latch devices made it worse, and
drafts of a double-tail comparator and an integrating preamp did not
converge. The calibration_mismatch row shows what this costs the search.

1.21 Latch midpoint in an operating point
-----------------------------------------

The set-reset latch of the comparator can sit at its midpoint in a DC
operating point, drawing 180 uA at ff_hot. A transient resolves it, and the
power figure is taken from the whole-circuit transient only.

1.22 Testbench slips
--------------------

The kit's stdcell ports are in the order X A VDD VSS. A parameter named
``ln`` clashed with the ngspice function of that name. The first .meas of
the detector bench caught the initial operating point as a transition and
now starts after a delay.

1.23 Reset release on a clock edge
----------------------------------

The first calibration bench released rst_n at 100 ns, on a falling clock
edge, where the falling-edge flops of cal_search load their reset value.
It was harmless there, but the release now comes at 102 ns, away from both
edges.

1.24 A harmless warning read as a failure
-----------------------------------------

The first calibration runner treated every 'singular matrix' line in the
ngspice log as a failed run. Every operating point of the circuit logs one
for the rppd's internal node and for vbias on its first iteration, which
gmin stepping resolves, so the runner would have failed every clean run. The
pattern was dropped, and the runner keeps errors, aborted runs, a step that
is too small and missing files.

1.25 Stopping the transient at done
-----------------------------------

A run that stopped at done and resumed for 100 ns would save about 15% of
the transient, but ``linearize`` then filled the plot out to the analysis's
full stop time, so the idle power would have been averaged over invented
samples. The transient runs to a fixed 2.25 us instead.

1.26 Tests that could not see the fault they were for
-----------------------------------------------------

The first swapped-port test used a reciprocal pad, whose S21 equals its S12,
so a swap of those two passed unseen. The test circuit now holds a 5 mS
forward transconductance. The first two-tone test could not tell the end of
the record from its start, and a decaying start-up offset now makes a
measurement that reads the start fail.

2 Simulation cost
=================

2.1 First circuit
-----------------

The whole-circuit transient at tt (2.25 us, 10 ps largest step, reltol
1e-4, gear) took 1017 s of CPU time in ``signoff sim signoff/crux_tune.toml
calibration --corner tt`` on the schematic of the first circuit. The four
other corners took 1028 to 1049 s each and the five mismatch samples at tt
1013 to 1032 s each, so CI's ten whole-circuit runs needed about 170 CPU
minutes, and the spec check of ``signoff run`` took 2016 s on 8 cores. The
same run with stand-ins for the detector, hold and comparator took 474 s, so
those three cells cost about half of the time.

2.2 Solver settings and run length
----------------------------------

The runs below were made with ``signoff sim signoff/crux_tune.toml
calibration --corner tt --samples 0`` on copies of the project that differed
only in the transient's settings. The first three ran on the schematic of
the first circuit, the others on its drawn core (the layout's first cut,
before the core was resized). Level steps are the differences of the held
present levels of neighbouring codes, compared with the reference run of the
same netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Run
     - CPU time
     - Worst change of a level step
     - Result
   * - schematic, reference (gear, reltol 1e-4, 10 ps, to 2.25 us)
     - 1074 s
     - reference
     - code 3, AC best 3
   * - schematic, 20 ps largest step
     - 1064 s
     - 0.06 mV
     - the step is set by the error control, not by the largest step
   * - schematic, reltol 2e-4, stopped after done
     - 712 s
     - 1.17 mV
     - rejected
   * - schematic, reltol 3e-4, stopped after done
     - 604 s
     - 1.71 mV
     - rejected
   * - drawn core, Magic's netlist (finger by finger), stopped after done
     - over 1490 s
     - not finished
     - stopped by hand at 24.8 CPU minutes
   * - drawn core, fingers merged, stopped after done (reference)
     - 1077 s
     - reference
     - code 3, AC best 3
   * - drawn core, fingers merged, trapezoidal
     - 755 s
     - 1.27 mV
     - rejected

Every looser setting moved the held levels by an amount that grows through
the run (to 5.6 mV by code 7 with the trapezoidal rule), so the level steps
moved by more than the 0.2 mV allowed. The transient keeps gear at reltol
1e-4. It now stops about 60 ns after done instead of running to 2.25 us,
which saves about 18% at tt, where done comes at 1785 ns, and less at
corners whose best code is high. The merged fingers save more than a third
against Magic's netlist. The run on the drawn core still takes about 18 CPU
minutes, above the 12-minute target, which is listed as an open item with
the stretch row c6_transient_cpu. A 500 ns piece of the same run took 101,287
accepted and 38,861 rejected time points at gear and 72,785 and 22,974 with
the trapezoidal rule, all from the error control.

.. ------------------------------------------------------------------------------
.. design_notes.rst - design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
crux_tune design notes
======================

1 Failures and fixes
====================

Each entry below is a failure met while the circuit was built, with its cause
and the fix that is now in the design. Entries 1.1 to 1.26 were met on the
first circuit, before the core was drawn, and 1.27 onwards while the core was
resized, drawn and extracted. Unless an entry names a bench or an extracted
netlist, its figures come from plain ngspice runs of draft netlists (one cell,
or the analog top where the entry says so; transistors and kit passives,
schematic level) at the corners it names, made while sizing and not kept.
Figures that name a bench come from ``signoff sim signoff/crux_tune.toml
BENCH --corner CORNER``, on the schematics up to 1.26 and from 1.27 on the
schematic or the extracted core as each entry says. None is from the model.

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

1.27 Cex could not carry the real part of the input
---------------------------------------------------

Raising the ceiling gm·Ls/(4·Cp) with a larger Ls and then narrowing M1 did
not raise the input resistance. A larger Ls made the gate branch more
capacitive, and a narrower M1 at 6 mA ran at 0.27 V drain-source voltage at
the edge of saturation and lost gm (22.6 mS at 62 um). The real part reached
40 to 47 ohm only with Ls of 2.6 to 3.4 nH and 300 to 450 fF of Cex, where S21
fell to 6.6 to 8.6 dB. The sweep is in section 3. Cex therefore sets the
reactance that Lg tunes out and lowers the input Q, while the real part stays
near 31 to 33 ohm at the pad. Cdc grew to 4 pF and vcas rose to 0.94 of the
supply for M1's headroom. Leaving Cex out now fails the match at every
corner, so the fault no_cex is caught.

1.28 M1 close to triode at ss_hot
---------------------------------

With vcas at 0.84 of the supply M1 sat near triode at ss_hot. The vcas
divider now sets 0.94 of the supply, which gives M1 0.35 V drain-source
voltage against 0.22 V saturation voltage.

1.29 First wider LSB cost too much gain
---------------------------------------

A 66 fF bank unit gave an LSB beyond 4% of the frequency and cost about
0.5 dB of S21. The unit is now 55 fF with a 25 um switch, an LSB of 3.0 to
3.3% at tt.

1.30 Gate not settled with the larger DC block
----------------------------------------------

With the 4 pF DC block the gate charged through about 21 kohm in all (the
gate resistor, the reference filter resistor and the replica) and reached
98.5% of its final value when the search started. The gate resistor is now
6 kohm and the reference filter resistor 5 kohm, and the gate reaches 99.85%
(calibration.gate_settled_pct at tt, schematic).

1.31 Disabled detector loaded the tank
--------------------------------------

The disabled detector tied its follower gate to vss, so the coupling
capacitor loaded the tank through a lossy channel: 0.715 dB of S21 lost and
0.218 LSB of tank shift at tt (detector_off bench, schematic of the first
circuit). The pull-down now acts through a 20 kohm rppd, so the gate floats
at RF when the detector is off, and the figures are 0.011 dB and 0.047 LSB.

1.32 A large pull-down resistor moved the tank
----------------------------------------------

A 100 kohm pull-down (192 um of rppd) moved the tank by about 18 MHz
(0.22 LSB) and cut the detector's slope by 5% through its own parasitic
capacitance (draft deck at tt). It is 20 kohm, and the coupling capacitor
grew from 165 to 300 fF to win the slope back.

1.33 Comparator offset set by the latch
---------------------------------------

The offset bench gave a sigma of 2.34 mV at tt and 3.27 mV at ff_hot for
the first comparator (30 seeds). The minimum-size pmos latch pair dominated.
At 16 um the sigma fell to 1.08 mV and at 32 um rose again to 1.44 mV, and a
longer input pair or a long latch pair did not help. Doubling the input pair
to 320 um then gave 0.77 mV. Tying the pair's body to the tail removed the
supply coupling into the held inputs but raised the sigma to 1.31 mV, so it
was not kept. The wider pair couples a 15 mV supply step onto the held best
level as 1.07 to 1.24 mV (det_hold.best_supply_mv, printed with no row).

1.34 Drawn wiring over budget
-----------------------------

The first cut of the layout carried 108 fF on the drain and 65 fF on the
gate, from facing source and drain metal in the many fingers and from the
guard ring 0.185 um from M1's gate bar. Contacts on 30% of each finger, each
Metal2 stub on one half, the ring 1 um further out, gates contacted on one
side and the tank bus above the units brought the gate to 29.8 fF and the
drain to 43.7 fF (sums of the extracted coupling capacitors, first sizes),
still above the 20 and 40 fF budgeted. The final layout carries 38.1 and
43.6 fF (section 1.54).

1.35 Layout traps of the kit's generators
-----------------------------------------

The MOS generator leaves the gates of a multi-finger device unjoined (M1.b),
and contacting gates on one side shifts its fingers by 0.095 um. The
0.15/2 um pull-up violated M1.b and M1.d until its gate was contacted by
hand. Long hand-drawn substrate contact bars gave ContBar errors and were
replaced by Metal1 links. Abutted filter capacitors left their TopMetal1
plates 1.6 um apart (TM1.b asks 1.64). EXTBlock must be drawn in each rppd
cell, not in the top cell, or Magic does not see the resistor. The bank
switch at five fingers left an end diffusion on the wrong net and failed
LVS, so it has four fingers of 6.25 um.

1.36 Finger-by-finger extraction
--------------------------------

Magic writes every MOS finger as a device of its own. On the first drawn
core the transient on that netlist had not finished after 24.8 CPU minutes,
and the rf bench gave 14.39 dB of S21 at tt against 15.69 dB with the
fingers merged (``signoff sim signoff/crux_tune.toml rf --corner tt``, both
extracted). The kit's model card scales some parameters with ng (its fringe
capacitance cfrw is divided by ng), which is the likely cause, though the
difference was not traced parameter by parameter. The benches run on
``layout/merge_fingers.py``'s copy, which merges fingers with equal model,
gate, bulk, size and source/drain nets into one device with ng fingers and
their junction areas, as the schematic's ng does, and keeps every extracted
capacitor. Note that the extracted devices carry pre_layout=0, which takes
out part of the overlap capacitance that an extraction is expected to add,
so the extracted S21 lay about 1 dB above the schematic's until section
1.50.

1.37 signoff extract needs the own extraction to exist
------------------------------------------------------

With ``extracted`` set, ``signoff extract`` refused to run while the merged
file was missing. The configuration takes the path from a variable that
``make extract`` empties while Magic extracts.

1.38 Extraction moved the input match
-------------------------------------

On the extracted core, with Lg at the schematic's 4.0 nH, the worst in-band
S11 at tt was -9.14 dB. A sweep of Lg from 3.6 to 4.8 nH on the extracted
core at every corner put the best worst-corner S11 at 4.4 nH (-10.10 dB at
ss_hot, ``signoff sim signoff/crux_tune.toml rf``).

1.39 A load added to the gate by its schematic name
---------------------------------------------------

The rf bench adds 30 fF to M1's gate by the node's hierarchical name. signoff
renames probes inside v() for an extracted netlist, but not the nodes of a
bench's own elements, so the schematic name left the load floating on the
extracted core and the operating point failed. The bench names the
extracted net, so the row c1_s11_gate30 adds 30 fF on top of the drawn
wiring. With Lg at 4.2, 4.3 and 4.4 nH it gave -8.87, -8.52 and -8.17 dB at
ss_hot, against -10 dB, and on the schematic with 4.4 nH -9.32 dB
(``signoff sim signoff/crux_tune.toml rf``, with ``--schematic`` for the
last). Lg stays at 4.4 nH, which gives the locked s11_band row its best
worst corner, and the row is listed as an open item.

1.40 Noise source at 317 K
--------------------------

The rf bench's source resistor had temp=16.85, which ngspice 45 reads
relative to tnom, so its noise temperature was 317 K at every corner and the
noise figure read about 0.3 dB high. temp=-10.15 gives 290 K, which a unit
test of the lone resistor at -20, 27 and 85 C holds to 1 K.

1.41 Wiring outside the drawn core lost its estimate
----------------------------------------------------

The estimated wire loads of the source and drain wiring to Ls and Ld sat in
lna_core, so they went with the cell's own loads when the core was drawn,
and no estimate remained for the wiring outside rf_core. crux_tune.spice and
the core bench now hold 10 fF on each of src and drain. On the extracted core
this moves the worst in-band S11 from -10.10 to -10.26 dB and c1_s11_gate30
from -8.17 to -8.29 dB at ss_hot (``signoff sim signoff/crux_tune.toml rf``).

1.42 Reset released without a synchroniser
------------------------------------------

cal_search released its asynchronous reset straight into every flop and set
det_en only on leaving IDLE, so a skewed release could start the search with
the detector off. rst_n now releases a two-flop synchroniser whose output
resets every flop of the sequence, and det_en is written on every rising
edge from the state, so a missed edge corrects itself within the 32-cycle
wait. The worst search grows from 204 to 206 cycles. The whole-circuit
transient at tt still finds code 3, the AC best code, with a deciding
difference of 9.68 mV (``signoff sim signoff/crux_tune.toml calibration
--corner tt --samples 0``).

1.43 Momentary unknowns counted by the reset test
-------------------------------------------------

The first reset test read the outputs in the same time step in which the
flops were updating, and counted three zero-width unknowns on samp_present,
samp_best and cmp_clk. The outputs are now read 1 ps after they move.

1.44 Level tables rounded after the search
------------------------------------------

The level-table generator ran the search on values that could differ by one
unit in the last place from those written, which could flip a tie. It now
searches the values exactly as written.

1.45 Output budget of the flow
------------------------------

With each output asked to settle within 1 ns of its launching edge, setup at
the slow corner was -0.08 ns and the flow could not repair it (RSZ-0062). The
falling-edge flop to samp_present alone takes about 0.88 ns. The budget is
1.5 ns, which still leaves 3.5 ns between half-cycle steps. The 4 ns switch
gap of row r4_switch_gap is judged in the whole-circuit transient, not by
the flow.

1.46 Power read from a timing header
------------------------------------

The flow report reader first found six sections headed 'Corner: slow',
because timing paths carry that line as well. It now reads only the power
report's section, and a unit test places a path header ahead of it.

1.47 Model bench over its CPU budget
-------------------------------------

The first model bench spent most of its time in the detector's transient,
which stepped through every amplitude at the search's full cycle timing. The
pedestal now comes from a short run of its own and the idle cycles of losing
codes are left out, and one model run takes about 46 to 50 CPU seconds, of
which about 36 s is the detector table (``signoff sim signoff/crux_tune.toml
model --corner tt,ss_hot``, before that change).

1.48 Noise swept over the band lost its spectrum
------------------------------------------------

With the rf bench's noise analysis widened from one point to eleven across
the band, ngspice left the integrated-noise plot current, and wrdata found no
inoise_spectrum, so every rf row failed to be measured. The bench now selects
the spectrum's plot (setplot previous) before writing it, and the post
script takes the noise figure at 3.55 GHz from the sweep
(``signoff sim signoff/crux_tune.toml rf --corner tt``).

1.49 Detector table fed from an ideal source
--------------------------------------------

The first model bench drove the drain from an ideal voltage source and left
the comparator off the hold pair, against the rules that a bench feeds a
signal through a real source impedance and loads a block with its next
stage. The drain is now fed through a parallel tank with the model's drain
admittance at 3.55 GHz (263 ohm, 3.04 nH and 0.66 pF at tt), with the tone
as a current across it, and the idle comparator loads the hold capacitors.
The table stays keyed on the model's small-signal drain amplitude. The
amplitude measured in the run is 4.1 % lower at tt (table_drop), from the
detector's heavier load at its crests and from the integration of the tank.

With the tank, a 20 ps largest step gave held levels 5 mV lower than a
10 ps step (272.2 against 277.1 mV at the top amplitude, tt), and a 7 ps
largest step with a 5 ps print step gave another 3.1 mV. The step is now 10 ps, as in the whole-circuit
transient. The held level of the strongest code at tt went from 295.0 to
285.0 mV.

One model run now takes 151 CPU seconds at tt, 139 s of them in the detector
table, and 135 to 173 s in the 20 mismatch samples at tt run eight at a
time, so the one CPU minute aimed at is missed. The tank holds the step
near 10 ps over the table's 2165 periods, and the idle comparator adds about
40 % to the device evaluation of each step. These figures come from
``signoff sim signoff/crux_tune.toml model --corner tt --samples 0`` on the
schematic blocks and the extracted core, and from draft copies of
model_detector.sp at tt with the largest step at 20, 10 and 7 ps and with
the comparator left out. The model's code matched the AC best code at the
five corners and in the 20 samples at tt (``signoff sim
signoff/crux_tune.toml model --corner tt``), as before.

A first version of the fix also took the detector's load at its crests into
the model, as the tone current over the measured drain phasor less the
tank. It was dropped: at a 10 ps step the integration alone moves the
tank's susceptance by about 1.6 %, about 10 fF on each of its L and C, so
the measured load (about 45 fF and 0.12 mS at tt at a 20 ps step) could not
be told from the integration's error. The table's key on the small-signal
amplitude holds both. The same review found det_en tied high through a
resistor in both detector decks, with no stdcell driver; it is now driven
through sg13g2_buf_2 as every other control, and the tt run gave the same
held levels to 1 uV (124.5 CPU seconds for the model run, on an idle
machine).

1.50 The extracted core was lighter than the schematic
------------------------------------------------------

``signoff extract`` writes pre_layout=0 on every MOS. In the kit's model that
shortens the overlap and drops the gate-to-contact fringe, which an
extraction is then expected to add, and Magic adds little of it: M1's Cgs at
tt falls from 114 to 78 fF and its Cgd from 108 to 74 fF. The extracted core
therefore looked about 1 dB better than its own schematic. merge_fingers.py
now writes pre_layout=1 on every merged device, so the extracted netlist
keeps the model's full device capacitance and adds the drawn wiring on top.
Both configurations name this netlist under their extracted key, so no
signed figure comes from signoff's own extraction with pre_layout=0.

The table below gives the three netlists side by side at the sizes of commit
fcc65f3 (Lg 4.4 nH, Ls 1.0 nH, Ld 3.04 nH), from ``signoff sim
signoff/crux_tune.toml rf`` (the schematic with ``--schematic``, on a copy
whose gate load names the schematic's node). S21 is at the AC best code, the
worst S11 is over 3.3 to 3.8 GHz.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 10 12 10

   * - Netlist, corner
     - S21 3.3 GHz (dB)
     - S21 3.55 GHz (dB)
     - S21 3.8 GHz (dB)
     - NF (dB)
     - Worst S11 (dB)
     - AC best code
   * - Schematic, tt
     - 13.64
     - 14.81
     - 12.81
     - 1.15
     - -13.24
     - 4
   * - Extracted, pre_layout=0, tt
     - 14.35
     - 15.93
     - 14.05
     - 1.08
     - -10.98
     - 3
   * - Extracted, pre_layout=1, tt
     - 13.18
     - 14.69
     - 13.09
     - 1.27
     - -9.21
     - 2
   * - Schematic, ss_hot
     - 13.07
     - 14.08
     - 12.21
     - 1.48
     - -10.91
     - 3
   * - Extracted, pre_layout=0, ss_hot
     - 13.89
     - 15.11
     - 13.28
     - 1.38
     - -10.26
     - 2
   * - Extracted, pre_layout=1, ss_hot
     - 12.63
     - 13.90
     - 12.41
     - 1.64
     - -7.89
     - 1

With pre_layout=1 the extracted S21 at 3.55 GHz and the noise figure lie at
or below the schematic's, and the heavier drain moves the AC best code down
by one. S21 at 3.8 GHz stays above the schematic's because the schematic's
best code sits one step higher, which takes the tank further from 3.8 GHz.
The locked s11_band row (-9 dB) failed at ss_hot, so the match and the bank
were retuned on this netlist (section 1.51).

1.51 Match and bank retuned on the full-capacitance core
--------------------------------------------------------

The extracted core with pre_layout=1 was swept over Lg, Ls and Ld, and over
M1's current through the replica's width, with ``signoff sim
signoff/crux_tune.toml rf`` on copies of the project at commit d11c6da's
layout. The table gives the worst figure over the corners run (all five
where the first column says so, otherwise tt and ss_hot) and Zin at the rf
port at 3.55 GHz at tt, which holds Lg's 3.5 ohm of loss in series.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Lg, Ls, Ld (nH)
     - Zin at tt (ohm)
     - S21 3.55 GHz (dB)
     - Worst S11 (dB)
     - NF (dB)
     - S11, 30 fF more (dB)
     - Best code at tt
   * - 4.4, 1.0, 3.04 (five)
     - 32.6+15.0j
     - 13.90
     - -7.89
     - 1.64
     - -6.71
     - 2
   * - 4.0, 1.0, 3.04
     - 33.8+5.6j
     - 14.10
     - -9.58
     - 1.52
     - -8.10
     - 2
   * - 4.0, 1.15, 3.04
     - 35.2+2.2j
     - 13.64
     - -10.69
     - 1.52
     - -8.91
     - 2
   * - 4.0, 1.3, 3.04
     - 36.1-1.1j
     - 13.21
     - -11.44
     - 1.53
     - -9.60
     - 2
   * - 4.0, 1.15, 2.9 (five)
     - 33.9+2.5j
     - 13.54
     - -10.88
     - 1.53
     - -9.05
     - 3
   * - 4.0, 1.2, 2.9 (five)
     - 34.3+1.4j
     - 13.40
     - -11.00
     - 1.54
     - -9.30
     - 3
   * - 3.9, 1.15, 2.9 (five)
     - 33.8+0.3j
     - 13.56
     - -10.61
     - 1.51
     - -9.44
     - 3
   * - 3.8, 1.2, 2.9 (five)
     - 34.1-3.0j
     - 13.43
     - -10.17
     - 1.49
     - -9.76
     - 3
   * - 3.7, 1.25, 2.9 (five)
     - 34.3-6.3j
     - 13.28
     - -9.65
     - 1.47
     - -9.40
     - 3

The real part hardly moves. Ls from 1.0 to 1.3 nH adds 2.3 ohm and costs
0.9 dB of S21. M1's current, raised by a narrower replica finger (2.4 and
2.3 um against 2.5 um, with Lg 4.0, Ls 1.2 and Ld 2.9 nH at tt, ss_hot and
ff_hot), went from 5.94 to 6.19 and 6.47 mA at tt, added 0.1 ohm and 0.08 and
0.16 dB of S21 at ss_hot, and at 2.3 um drew 7.06 mA at ff_hot, above the
7.0 mA of row r1_m1_current. Less Miller capacitance on the gate, from M2 at
128 fingers instead of 64, lifted the real part at tt from 37.8 to 43.8 ohm
on the schematic, but on the extracted core it stayed at 33.5 to 34.7 ohm,
and its heavier drain needed Ld at 2.55 nH to bring the best code back to 3
(worst S21 13.85 dB, worst S11 -10.45 dB, S11 with 30 fF more -8.89 dB over
the five corners), so M2 stays at 64 fingers. With M1's C1 near the peak of
section 3, the pad and ESD shunt ahead of the DC block sets the ceiling of
about 34 ohm at the port, and no lever within the power and current rows
moves it by more than 3 ohm.

Lg 3.9 nH, Ls 1.15 nH and Ld 2.9 nH meet every worst-corner target of the
plan on this netlist (S21 13.5 dB, S11 -10 dB, NF 3.6 dB) and put the AC
best code at 3 at tt. On the final layout, with the gate fed from its
centre (section 1.54), they give over the five corners S21 of 13.59 dB at
3.55 GHz and 11.87 dB at the band edges, worst S11 -10.50 dB, NF 1.50 dB and
-9.48 dB with 30 fF more on the gate, with the AC best code at 3 at tt. The
row c1_s11_gate30 stays open. Three attempts on the final layout, Lg and Ls
at 3.8 and 1.15, 3.8 and 1.2, and 3.85 and 1.2 nH, gave -9.66, -9.67 and
-9.83 dB at their worst corners, and the last two lower S21 to 13.45 and
13.44 dB, below its target.

At tt on the final sizes the schematic and the extracted core compare as
follows (``signoff sim signoff/crux_tune.toml rf --corner tt``, with
``--schematic`` on a copy whose gate load names the schematic's node). The
peak S21 at 3.55 GHz is 14.59 dB on the schematic (code 4) and 14.50 dB on
the extracted core (code 3), and the noise figure 1.07 and 1.16 dB. The row
figure, the worst of the best code and its neighbours, reads 14.11 dB on the
schematic against 14.29 dB, because the schematic lacks the drain wiring,
sits one code higher and falls off faster at code 3. S11 (-10.56 against
-11.04 dB) and S21 at 3.3 GHz (12.04 against 12.58 dB) read better on the
extracted core, for which Lg and Ld were tuned.

1.52 Drain path over the kit's current density
----------------------------------------------

The drawn drain path carried 7.3 mA/um on 0.82 um of Metal3, against the
kit's 2 mA/um on Metal2 to Metal5 at 105 C, and the drain's via stack had one
TopVia1 (1.4 mA) for 6 mA. The d1 and drain straps are now 4.2 um of Metal3,
the drain stack to the tank bus holds 72 Via3, 72 Via4 and 16 TopVia1, and
src is a Metal4 band with two legs to its pin. ``make layout`` writes
build/gds/rf_core_rules.txt, one line for each DC path with its drawn width
or cut count, its current and the kit's limit, at 7.0 mA in M1, the most that
row r1_m1_current allows. An inner column carries two fingers' share and a
strap carries the whole current at its end. The main paths are listed in
the following table, from ``make layout`` on the landing commit.

=======================  ==========  =============  ============  =====
Path                     Layer       Width or cuts  Current (mA)  Ratio
=======================  ==========  =============  ============  =====
d1 strap (M1 to M2)      Metal3      4.2 um         7.0           0.833
drain strap (M2)         Metal3      4.2 um         7.0           0.833
src neck, both legs      Metal4      4.8 um         7.0           0.729
src band, each side      Metal4      2.57 um        3.5           0.681
M2 column                Via1, Via2  1 each         0.219         0.547
M1 column                Via1, Via2  1 each         0.189         0.473
vss ring                 Metal1      0.16 um        0.14          0.389
drain stack              TopVia1     16             7.0           0.312
drain stack              Via3, Via4  72 each        7.0           0.243
drain riser              TopMetal1   2.0 um         7.0           0.233
tank bus                 TopMetal1   3.0 um         7.0           0.156
=======================  ==========  =============  ============  =====

Contacts, the iref and vcas bias paths and the rppd bodies are at 0.37 or
below. The bench drawn of ``signoff/rf_core.toml`` reads the table, runs an
operating point of the extracted core with Ls and Ld shorted at each corner,
and scales every ratio by M1's current over 7.0 mA where it draws more: at
ff_hot M1 draws 7.22 mA there, so em_ratio_max is 0.86 (``signoff sim
signoff/rf_core.toml drawn --corner ff_hot``).

1.53 vcas failed the antenna rule
---------------------------------

The kit's antenna deck (``run_drc.py --antenna_only``) failed Ant.b on all
64 gates of M2, from the TopMetal1 and TopMetal2 plates of the vcas filter
capacitors (ratio about 262 against 200). A kit dantenna of 0.78 by 0.78 um
on vcas cleared the deck, but its model's transit time of 0.7 us slowed the
whole-circuit transient more than fourfold. The first 150 ns of the tt
transient took 126 s without the diode, had not finished after 39 minutes
with it, nor after 600 s with its area part alone, and took 147 s with that
part's transit time set to zero, and ``make datasheet`` met the calibration bench's 40 minute
time-out at tt. vcas is now protected by a dpantenna of the same
size (P+ in an N-well, whose transit time is 1 ps), its N-well tied to vdd,
which keeps vcas 0.07 V inside the well. The diode joins the vcas riser on
Metal2 just above M2's ring, with a 0.05 um Metal1 frame and a Via1 drawn by
the script, since the generator leaves out the Via1 at that size, and its
well tie rises on Metal2 to the vdd line. It is in lna_bias's schematic, so
LVS sees it. The deck now reports no violation, and the fault
no_vcas_diode removes the diode and brings back the 128 Ant.b violations.

1.54 Gate node and gate resistance
----------------------------------

M1's gate bus, 37.4 um of 0.29 um Metal2, was fed from its left end. It is
now fed at its centre by a 1.7 um TopMetal1 strip from Cex that drops in a
window of the src band, below M1's ring, and rises to the bus on a short
Metal2 tap, so the farthest finger is 18.7 um away. The first cut of the
drop had 0.8 um pads, so two by two cuts on each of Via2 to Via4 and one
TopVia1 put about 9 ohm in series with the gate (9 ohm a Via1 to Via4 cut
and 2.2 ohm a TopVia1 in the kit's Magic technology). The pads now fill the
window, with 20 cuts a level and four TopVia1 (about 1.9 ohm).

The drawn gate carries 38.1 fF, against 32.4 fF before and the 20 fF
budget: 21.3 fF to vss (about 7.1 fF of it the edge of Cdc's top plate,
which Magic does not see shielded by the MIM), 10.2 fF to src, 3.9 fF to
rfin and 2.7 fF to M1's drain. The 10.2 fF to src is in parallel with Cex,
so Cex is drawn at 85 fF (7.52 um), which keeps 95 fF from gate to source.
The remaining 27.9 fF stays over budget, and the match was retuned with it
(section 1.51).

Magic's extraction carries no resistance. Estimated from the drawn geometry
with the kit's sheet resistances, the centre-fed bus gives about 0.95 ohm
(two halves of 5.7 ohm, each a third as a distributed line), the poly
fingers about 0.9 ohm (silicided GatPoly at 7 ohm/sq, 2.5 by 0.13 um,
contacted at one end, with its contact and Via1, 74 in parallel), the
TopMetal1 strip 0.3 ohm and the drop 1.9 ohm, so about 4 ohm in all. A
resistor in series with M1's gate on the schematic (``signoff sim
signoff/crux_tune.toml rf --schematic`` on a copy) cost the following.

==========  ===============  ===============  ================  ================
Resistor    NF at tt (dB)    NF at ss_hot     S21 at tt (dB)    S21 at ss_hot
==========  ===============  ===============  ================  ================
0           1.089            1.389            14.019            13.333
2 ohm       1.138            1.441            13.975            13.292
4 ohm       1.187            1.494            13.932            13.252
==========  ===============  ===============  ================  ================

The estimate of 4 ohm thus costs about 0.1 dB of noise figure and 0.08 dB of
S21, which the rf bench does not add. The worst extracted figures (NF
1.50 dB, S21 13.59 dB at 3.55 GHz) leave room for it against the NF target
of 3.6 dB, but not the 0.09 dB of S21 above its 13.5 dB worst-corner target.

The kit's MOS model has an RF variant (rfmode=1) that adds its own gate and
substrate networks. On the same schematic copy it raised the noise figure
at tt from 1.09 to 2.57 dB and lowered S21 from 14.02 to 12.53 dB, while a
series gate resistor of 40 ohm cost only 0.91 dB of noise figure, so most of
that cost is not the gate resistance. The benches use the kit's default,
rfmode=0, and the difference is listed as an open question in the datasheet.

1.55 Fill exclusion read back as obstruction
--------------------------------------------

Magic reads the kit's nofill layers (Activ.nofill, GatPoly.nofill and
Metal1.nofill to TopMetal2.nofill, datatype 23) back as obstruction types.
A full box of them in rf_core erased poly, diffusion and rppd and failed
LVS, and metal blocks alone passed DRC and LVS but shielded the substrate in
the extraction, so M1's gate read 8 fF instead of 36 fF. ``make layout``
therefore writes the fill exclusion as a cell of its own,
build/gds/rf_core_nofill.gds, a box from (0, 0) to (241.61, 53.80) um over
the amplifier and its RF wiring on all nine layers, which the chip places
at rf_core's origin.

1.56 Make targets stopped at a missed row
-----------------------------------------

``make touchstone`` wrote no Touchstone file, because ``signoff sim`` exits 1
when a row misses (c1_s11_gate30) as well as when a run fails, and make
stopped before the writer. ``make datasheet`` had the same shape. Both now
run signoff through ``python/crux_measure/signoff_sim.py``, which keeps its
output and exit status, lets the writers run when signoff could run, and
then lists the missed rows. A row with no value, or an exit 1 with no missed
row, still fails the target. ``make calibrate`` ran the typical corner and
its five mismatch samples, 121 CPU minutes where one calibration was asked
for. It now runs tt alone on one core, which took 27.5 minutes of wall time
and 1620 s of CPU time on commit d11c6da on a machine shared with other runs.

1.57 Deciding difference on the full-capacitance core
-----------------------------------------------------

The deciding difference, the level step between the codes 0.5 and 1.5 LSB
from the tank's peak, was 9.68 mV at tt and 9.01 mV at ss_hot on the
extracted core with pre_layout=0. With the full device capacitance and the
retuned tank, the drain amplitude at the -30 dBm tone and the tank's
curvature over the codes are lower, and ``signoff sim
signoff/crux_tune.toml calibration`` on commit dc8f8d0 gave 6.60 mV at tt,
6.29 mV at ss_hot and 9.30 mV at ff_hot, against the 6.5 mV of row
c5_deciding_margin. The search still ended on the AC best code at all
three corners, and row r2_deciding_difference (5 mV) holds. Two
alternatives were run at ss_hot on copies: Ld at 2.95 nH gave 7.07 mV, with
the search one code below the AC best code, and Lg 3.95 nH with Ls 1.05 nH
gave 6.57 mV. Neither was run at the other corners or in the mismatch
samples, so the sizes stay as section 1.51 chose them, and the row is
listed as an open item until the calibration range is reworked (comparator
offset storage and the LSB).

1.58 Search too slow for the whole-circuit transient
----------------------------------------------------

The first search spent 12 cycles on a losing code, 21 on a winning one
(the best capacitor measured the level a second time) and 32 cycles of
wait, 1.8 us in all at tt. Every whole-circuit transient simulated all of
it, at 1800 to 1920 CPU seconds with the full device capacitance. The two
hold capacitors now swap roles: a role bit in cal_search says which one
holds the best level, each code is measured on the other one, and a win
toggles the bit, so cmp XOR role is the win. Each code takes seven cycles
(hold opening at 5.5, strobe at 6, decision and next code at 7), and the
wait is 26 cycles, which leaves the gate bias at 99.2% of its final value
at ss_hot. The search takes 89 cycles from the reset release, and done
came 883 ns after it at every corner. With the first detector, ``signoff
sim signoff/crux_tune.toml calibration`` on the search of 0cf2cb8 gave
transients of 855 s (tt), 913 s (ss_hot), 904 s (ss_cold) and 932 s
(ff_cold) of CPU time, half of before. The found code matched the AC best
code at tt, ff_cold and in the five mismatch samples at tt, and lay one
code below it at ss_hot and ss_cold, where the 45 ns settle of the first
detector let the 15 mV supply step between codes move odd codes by up to
2.3 mV. With the detector of section 1.59, the CI run of 49f15d5 found the
AC best code at tt, ff_hot and ff_cold and one code below it at ss_hot and
ss_cold, where the codes 1 and 2 lie within 0.2 dB of each other, and
within 1 LSB in the five mismatch samples (two of them 1 LSB off). Its
transients took 1096 to 1111 CPU seconds on a machine that also ran other
simulations, and done came 883 ns after the reset release at every corner. With the role swap the comparator's
offset favours a code held on present and works against one held on best,
so an offset can move the result to either side of the peak, and the
model's search follows the same rule.

1.59 Detector too slow for a five-cycle hold
--------------------------------------------

With the hold opening 45 ns after the reset release, the first detector's
held level still lay 3.8 mV below its final value at tt, and at ss_hot a
code after a higher tone or no tone moved by a further 0.9 mV (r3_held_error
2.37 mV against 1.5 mV). The hold pair was not the cause. The follower
charges only at the crests, so its 4.7 uA discharge on 1.3 pF settled with
a time constant of about 13 ns. The reset drove the sink into triode, and
its gate charge kicked the beta multiplier, which took about 25 ns to
recover. The clamp supply loop reached unity gain at only 10.6 MHz, so the
charge that the valley clamp draws when the tone changes disturbed vhi for
tens of nanoseconds. The discharge and the bleed are now 9.4 and 2.4 uA,
the follower and clamp are widened to stay in weak inversion, the sinks take
their bias from a diode of their own so that a reset kick recovers in about
4 ns, and the clamp amplifier runs at twice its current (20.8 MHz and 63
degrees at tt). The enabled current rose from 30 to 63 uA at tt, and the
off current stays under 0.3 uA. At the five-cycle hold, det_hold
(schematic) gives r3_held_error 0.004 to 0.070 mV, s3_best_error 0.07 to
0.35 mV, s1_supply_shift 0.16 to 0.84 mV and settle_error_mv at most
0.024 mV over the five corners, and the held step per 2 mV of tone lies
within 4.1% of the first detector at 85 ns.

1.60 Busy supply rang on the bondwires
--------------------------------------

The IP had no decoupling of its own: an AC run of the analog top gave 0.9
to 2.7 pF between vdd and vss over the codes at 100 MHz. Behind 1 nH
bondwires on vdd and vss, the baseband's 5 mA pulses rang the supply by 81
to 87 mV near 2.6 GHz. Because the drain rides on vdd behind Ld, the ringing
reached the detector's input as signal, and the held difference of two
equal tones moved by 1.08 to 1.27 mV (det_busy, schematic, first detector)
against the 0.5 mV of row busy_supply_error. With the tone kept off the
supply's bounce the error fell to 0.2 mV, which placed the path. supply_decap
then put 203 pF of inverted thin gate between vdd and vss behind 3.2 ohm of
rsil, near the square root of L over C of the 2 nH loop, so the ringing is
damped within a cycle. An undamped 100 pF did not help (1.51 mV). With it,
det_busy gave 0.316 mV at tt and 0.336 mV at ff_cold (first detector), with
the supply's droop down to 14 to 16 mV. The capacitor leaks 6.4 uA of gate
current at tt.

With the five-cycle detector of section 1.59 the same bench gives 0.54 mV
at tt, 0.47 at ss_hot, 0.40 at ss_cold, 0.67 at ff_hot and 0.58 at ff_cold
(CI run of 49f15d5), worst when a pulse straddles the hold edge. A larger capacitor (305 pF behind 2.7 ohm) gave
0.60 mV at ff_hot and 0.47 mV at tt, so the rest comes through the faster
detector's own response to the supply at the hold edge, and the row is open.

The whole circuit with the package and the pulses (calibration_busy, tt,
``signoff sim`` on a02026f) found code 1. Behind the package the 1 nH on
vss adds to Ls in the source's return and the 1 nH on vdd lies behind Ld,
so even with no pulses S21 at 3.55 GHz falls from 14.5 to 10.7 dB and the
AC best code moves from 3 to 1. The bench's AC check therefore runs behind
the same package, and its best code is 1. The pulses moved the held levels
of alternate codes by about 10 mV, so no detector slope is fitted in that
run. The amplifier's ground must reach the package ground through far less
than a shared 1 nH bondwire, so the datasheet asks for the package to be
simulated with the IP among the integration needs.

1.61 Busy supply through the drain
----------------------------------

A copy of det_busy with the baseband fixed at its worst phase (tt,
schematic, three triples) placed the path that section 1.60 left open. With
the tone kept off the supply's bounce, the held difference moved by
0.07 mV. With the detector, hold pair and comparator on an ideal supply and
the drain still riding on vdd, it moved by 0.57 mV, against 0.50 mV as
built. The bounce therefore reaches the detector as signal on the drain
behind Ld, and the follower's output is held 1 to 3 mV off while it tracks
the bounce with about 1 ns of lag. A filter on the detector's supply cannot
remove this. For a 1 ns pulse the bounce is set mostly by the decoupling's
series resistance, so the capacitor was made larger with proportionally
less resistance.

supply_decap now holds 610 pF of thin gate behind 1.07 ohm of rsil. On the
package alone the bounce fell from 27 to 11 mV peak to peak at tt (406 pF
behind 1.6 ohm gave 14.5 mV). The capacitor takes about 48,000 um2 and
leaks 19 uA of gate current at tt and 140 uA at ff_hot, which the power
row at tt includes. With the first clamp, 406 pF gave 0.47 mV at ff_hot and
610 pF gave 0.39 mV. The valley clamp and its replica are now NMOS
followers from vdd with their gates at vhi, so the clamp's current no
longer loads the clamp loop. ``signoff sim signoff/crux_tune.toml det_busy``
on 2601aee gave 0.33 mV at tt, 0.30 at ss_hot,
0.30 at ss_cold, 0.35 at ff_hot and 0.36 at ff_cold (schematic). This was
the third recorded attempt on the row, after the first decoupling and the
305 pF of section 1.60. The detector's off-state S21 loss rose from 0.03 to
0.10 dB at most, and its enabled current is 67 uA at tt.
The whole circuit behind the package with the pulses (calibration_busy,
``signoff sim`` on 16096d9) found code 0 at ss_hot, the AC best code of the
packaged circuit there.

1.62 Strong level left by the reset
-----------------------------------

A no-tone code after a code at about -24 dBm (0.24 V at the drain) read
3.58 mV above the pedestal at ss_cold (det_reset, schematic), because g had
to lose the strong level through the 2 uA bleed and the output lagged g.
Doubling the bleed left 0.29 mV but lowered the strong level by 5%, and an
extra pull-down during reset with the PMOS clamp disturbed vhi (0.52 to
1.35 mV). With the NMOS clamp of section 1.61, 9.6 uA now pulls g down while
det_rst is high, so every code starts from the same g. det_reset gave
0.015 mV at tt, 0.038 at ss_hot, 0.057 at ss_cold, 0.005 at ff_hot and
0.010 at ff_cold against 0.1 mV (row k3_reset_clear, CI run of 301b4f6,
schematic). That deck left the comparator out. With the comparator loading
the holds and strobing at every code, ``signoff sim signoff/crux_tune.toml
det_reset`` on the commit that added it gave 0.024, 0.052, 0.068, 0.007 and
0.010 mV.

1.63 One row for the systematic errors
--------------------------------------

The systematic errors were separate rows of det_hold and det_busy, and
their sum was not held anywhere. benches/systematic.py now runs both decks
at the corner and prints their sum: the held, best-level, supply-step
(best_supply_mv), droop, settle and busy-supply errors. Row
systematic_budget holds it to 2.5 mV. With the detector of section 1.59 it
came to 2.03 mV at tt and 2.54 mV at ff_hot (``signoff sim
signoff/crux_tune.toml systematic`` on be73d63), where the busy supply's
0.67 mV made the difference. Supply-step coupling on the best level, 1.07
to 1.25 mV, is the largest part and has its own row, s5_best_supply
(1.3 mV).

1.64 Offset storage coupled the holds
-------------------------------------

The StrongARM's 3-sigma offset of 2.1 to 2.5 mV sits above the weak end's
deciding difference, and its 320 um input pair kicks the holds by 0.26 to
0.33 V at each strobe. A first offset storage was drawn on a branch and not
taken. Storing the offset at every code, with the inputs shorted while a
hold capacitor samples, moved the input capacitance between the two holds
and shifted about 1% of the held difference at each event, about 1 mV on
the best level over det_hold's no-tone code. A second version put a
two-stage PMOS preamplifier ahead of the latch (input pair cut to 40 um) and
stored the first stage's offset on 1 pF series capacitors once, in the
first 93 ns of the wait, timed by an RC from det_en with both holds shorted
to a 0.3 V tap. ``signoff sim`` of comparator_offset on that branch, which
was not merged, at tt with 30 samples (schematic) gave a 3-sigma offset of 0.39 mV and decisions of 0.44 to 0.90 ns over the
corners, and the kickback left on the holds 9 ns after the strobe was under
0.003 mV. The whole circuit at tt found the AC best code, but its
transient took 1473 CPU seconds against about 1100. det_hold at tt gave a
droop of 11.79 mV against 0.5 mV: the preamplifier's input pair stays on
with one source node, so its gate capacitance couples present onto best by
about 5%, and best follows whatever present does after best was held. The
input pair must conduct only from the hold opening to the end of the strobe,
or sit behind a buffer that isolates the holds. The two versions are the
first two recorded attempts on item k2_offset_storage.

1.65 A tie between codes 2 and 3 at tt
--------------------------------------

With the detector of sections 1.61 and 1.62, the CI run of 301b4f6 found
code 2 at tt and in all five mismatch samples, one below the AC best code
3, and one below it at ss_hot, ss_cold and ff_hot. At tt the tank's peak as
the detector sees it lies at code 2.59, so codes 2 and 3 are nearly equally
far from it: their held levels differ by 0.12 mV (240.17 and 240.28 mV) and
their S21 by 0.035 dB. A difference that small lies inside the comparator's
offset and the systematic errors, so either code can win, and both are
within 1 LSB of the peak. The detector's input now shifts the tank by 0.07
to 0.11 LSB when it turns off (row c3_tank_shift, 0.2 LSB), about twice the
shift of the earlier detector, which moves the peak seen during the search
toward code 2. The bank is not re-centred for it.

1.66 Model run over 60 CPU seconds
----------------------------------

One model run took 124 to 173 CPU seconds, 139 to 157 of them in the
detector deck, against 60 s. The idle comparator and its two drivers were
about 38% of that deck, so the deck now places only the comparator's input
pair, with its inner nets pinned at the voltages of the idle comparator in
the pedestal run (within 2 uV of the whole comparator at tt). Segments are
six cycles and the strobe cycle is gone. The table now spans the drain
amplitudes of -36 to -24 dBm with six amplitudes (0.05 mV of interpolation
error at tt against an eleven-amplitude table, 0.18 mV with five) and runs
from the weakest amplitude up, because a code held after a tone twice as
strong came out 0.7 mV high at tt. The held levels at each code stayed
within 0.15 to 0.31 mV of the earlier table and the found code was
unchanged at every corner. The best-capacitor error of 0.20 to 0.35 mV that
the earlier deck printed came from its two holds opening at opposite phases
of the tone, and with equal phases it is 0.00 to 0.10 mV. The tone at 10 ps
steps sets a floor of about 2 CPU seconds a cycle an amplitude (a 20 ps
step moved the levels by 5 mV), and the CI run of 301b4f6 took 111 to 130
CPU seconds a run, so row model_run_60s stayed open. This was its first
recorded attempt.

The CI run of 8905f52 on the landing machine met the row under its pending
row and so failed, while the same commit took 60.5 to 62.5 s a run at the
corners here. A row this close to its limit passes or fails with the
machine.

The second attempt pins the detector's bias as the first pinned the
comparator. The detector deck places a copy of the detector that keeps what
its input, output and reset reach, with vp, vref and en_b held at their
voltages in the pedestal run, so its bias generator and enable inverter are
left out. Pinning vb as well moved the held levels by up to 0.16 mV,
because vb carries the tone through the gate and drain capacitance of the
current sources, so vb keeps its mirror. The kit draws mismatch for each
device in netlist order: with the copy placed where the whole detector had
been, the kept devices drew another sample's mismatch and the held levels
of tt sample 7 moved by 1.4 to 2.3 mV. Both decks now place the hold pair,
then the detector with the reached elements first, then the comparator.

A first version of this attempt also drove det_en, det_rst and the two
samples with ideal 100 ps edges in place of their stdcell drivers, which
took the deck from 47 to 25 CPU seconds but broke the rule that every bench
drives its controls through the kit's stdcells. The drivers are back, and
the deck takes 38 s, both run alone by ngspice on the tt deck of the CI run
of 8905f52.

Against the whole detector with its drivers, rebuilt from the same run
folders, the held levels moved by 0.03 to 0.08 mV at tt and in tt samples
5, 7 and 19. At ss_hot, ss_cold, ff_hot and ff_cold they moved by at most
0.08 mV against the CI run of 8905f52 and the deciding differences at all
five tones by at most 0.003 mV at every corner. The found code was
unchanged at -30 dBm at every corner and at every tone at tt. At ss_hot the
codes at -36 and -33 dBm went from 1 to 2, the AC best code, where codes 1
and 2 hold nearly equal levels. One model run took 45 to 55 CPU seconds, 36
to 45 of them in the detector deck, in ``signoff sim
signoff/crux_tune.toml model`` at tt with its 20 samples and at the four
other corners, on the sources of the commit that restored the drivers, so
row model_run_60s is met, by 4.8 s in the slowest run.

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

2.3 Sign-off of the drawn core
------------------------------

In ``bash .ci/run`` on a fresh clone of commit e64d484 with an empty HOME, on
8 cores, the ten whole-circuit transients on the resized, drawn core (five
corners and five mismatch samples at tt) took 969 to 1071 s of CPU time each
(calibration.transient_cpu_s). The spec check of ``signoff run
signoff/crux_tune.toml`` took 1919 s, the configuration of the drawn core
about a minute, and the whole CI run 33 minutes, against the 30 minutes aimed
at. The ten transients still make two waves on 8 cores, and a machine with 2
cores would need about 90 minutes for them.

With the model, the logic and the flow added, the check on landing commit
8938b8f reported 2800 s for the whole CI run. In ``bash .ci/run`` on a fresh
clone of commit ee215eb with an empty HOME, on 8 cores, after the detector
table was fed through its tank (section 1.49), the whole CI run took 3929 s
(65.5 minutes), more than twice the 30 minutes aimed at. The spec check of
crux_tune took 2309 s and its faults check 1400 s. The fault
comparator_swapped reruns the model at the five corners and in the 20
samples, and one model run now takes 135 to 173 CPU seconds. The
configuration of the drawn core took about 20 s. The same check on commit
af87b24 took 3456 s (57.6 minutes): spec 2148 s and faults 1285 s, with the
machine otherwise idle.

With every merged MOS simulated with its full capacitance (pre_layout=1,
section 1.50), the whole-circuit transient takes 1797 to 1920 CPU seconds
(row c6_transient_cpu in the CI run of 8ebc804, where spec took 3589 s). The
CI run of the landing of commit cb922a1 (the circuit of 8ebc804 with a README
change) passed in 5417 s (90.3 minutes) of wall time on 8 cores, three times
the 30 minutes aimed at. That run's per-bench CPU times were not kept.

With the search of 89 cycles, the five-cycle detector, the tone ends and the
busy supply (thirteen whole-circuit transients and five det_busy runs), the
fresh-clone CI run of 49f15d5 passed in 5789 s (96.5 minutes): spec 4666 s,
faults 1035 s and the drawn core's configuration under a minute. Four other
simulations ran beside it for its first 45 minutes, and its transients took
1096 to 1169 CPU seconds each against 855 to 932 s when run alone.

2.4 Where the transient's time goes
-----------------------------------

A 100 ns piece of the whole-circuit transient at tt, cut from the deck of the
CI run of 8ebc804 (the first 100 ns of the power-up, with ngspice's rusage),
was rerun with one setting changed at a time. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Run
     - Accepted points
     - Rejected points
     - CPU time
     - Result
   * - reference (gear, reltol 1e-4, 10 ps)
     - 22,612
     - 8,691
     - 83.2 s
     - 73.5 s of it loading the devices
   * - no tone
     - 10,214
     - 94
     - 23.1 s
     - the 10 ps largest step sets the points
   * - trtol 1 or 14, or itl4 40
     - 22,612
     - 8,691
     - 86 to 94 s
     - no change, so the rejections come neither from the truncation
       tolerance nor from the iteration limit
   * - chgtol 1e-13
     - 20,923
     - 8,924
     - 85.0 s
     - no gain
   * - KLU in place of Sparse 1.3 (250 ns piece)
     - 
     - 
     - 205 s against 209 s
     - no gain
   * - vntol 1e-5 and abstol 1e-10
     - 22,625
     - 8,658
     - 146 s against 127 s
     - no gain (the machine was loaded)
   * - reltol 3e-4
     - 15,516
     - 5,431
     - 105 s against 127 s
     - 1.2 times faster
   * - reltol 1e-3
     - 11,081
     - 1,801
     - 67 s against 127 s
     - 1.9 times faster, but the levels move (below)

The matrix work is under 5% of the run. The time goes into evaluating the
kit's PSP devices at each Newton iteration (about 1 ms for the whole circuit)
at about 2.4 iterations a point, and the tone at 3.55 GHz sets the number of
points. The lever is the simulated time, which the faster search of section
1.58 halves.

The last three rows were rerun on the deck of the CI run of 49f15d5 with
the five-cycle detector, beside other simulations. Only reltol moves the
count, so the rejected points are Newton's, at the tone's crests. The whole
transient at reltol 1e-3 (``signoff sim signoff/crux_tune.toml calibration``
at tt and ss_hot, extracted core, deck option added on a copy) took 610 CPU
seconds at both corners, but the held levels fell by up to 6.5 mV against
the run at 1e-4 (236.1 to 229.6 mV at code 3 at tt), and the search ended on
code 2 at tt instead of the AC best code 3, with a deciding difference of
4.26 mV against 6.65 mV. The level steps must stay within 0.2 mV of the run
at 1e-4, so the option was not taken. This is the third recorded attempt on
the transient's cost, after the faster search and the solver settings
above, and the transient stays at 855 to 1169 CPU seconds.

3 What sets the input resistance
================================

The tables below give Zin at rfin at 3.55 GHz at the best code, from draft
ngspice decks of the analog top at tt and ss_hot (schematic, kit models at
the corner, cap_cmim sized by area). The first sweeps the first circuit (Cex
66 fF, M1 78 fingers of 2.5 um, Ls 1.05 nH), with M1's width varied by its
finger width at 78 fingers so that the current stays near 6 mA.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - First circuit
     - Re Zin at tt (ohm)
     - Re Zin at ss_hot (ohm)
   * - Cex 0, 33, 66, 132, 264 fF
     - 30.8, 31.2, 31.5, 31.7, 31.5
     - 27.5, 28.1, 28.4, 28.7, 28.4
   * - M1 98, 148, 195, 250 um
     - 27.5, 30.5, 31.5, 31.8
     - 23.0, 26.8, 28.4, 29.2
   * - Ls 0.8, 1.05, 1.4, 1.8, 2.2 nH
     - 27.9, 31.5, 33.7, 33.8, 32.6
     - 24.7, 28.4, 31.0, 31.6, 30.8

Over the same Cex sweep the imaginary part at tt moved from -106 to
-77 ohm. The second table sweeps the resized core (Cex 95 fF, M1 74 fingers,
Cdc 4 pF, Ls 1.0 nH).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Resized core
     - Zin at tt (ohm)
     - Zin at ss_hot (ohm)
   * - Cex 0, 50, 95, 130, 200 fF, real part
     - 31.8, 32.5, 32.9, 33.0, 33.0
     - 30.4, 31.0, 31.3, 31.4, 31.2
   * - the same, imaginary part
     - -103.3, -95.9, -90.0, -85.8, -78.3
     - -101.3, -92.9, -86.3, -81.8, -73.7
   * - Cdc 2, 4, 6 pF with Cex 95 fF, real part
     - 30.7, 32.5, 33.1
     - 29.3, 31.0, 31.6

The real part is set by M1's degenerated gate behind the DC block and the
pad and ESD shunt, and it hardly moves with Cex, M1's width or Ls. Cex moves
the imaginary part, which Lg tunes out. Without Cex the extracted core's worst
in-band S11 is -6.9 to -7.2 dB at the five corners, against -10.1 dB or better
with it (``signoff sim signoff/crux_tune.toml rf`` on a copy with the fault
no_cex applied and on the project, both extracted with pre_layout=0, before
section 1.50). On the final core with pre_layout=1 the fault gives -8.36 dB
at tt, against -11.04 dB with Cex (``signoff sim signoff/crux_tune.toml rf
--corner tt``).

4 Crossings
===========

Each block's shortest bench was run once at the crossings of the ranges by
``make crossings``, which uses the corners of ``crossings/crossings.toml``
outside CI: ss at 1.26 V and -20 C (ss_cold_high), ff at 1.14 V and 85 C
(ff_hot_low), ss MOS with bcs passives and ff MOS with wcs passives at 1.2 V
and 27 C, and sf and fs at 1.2 V and 27 C for the detector and comparator.
The core ran in the rf bench on its extracted netlist, and the detector,
hold pair and comparator on their schematics (det_hold, detector_loop,
detector_start, detector_off). The comparator's crossing is its decision in
det_hold, at about 2.5 mV of overdrive in both orders. The table below is
written by the make target from what signoff printed, with signoff's status
over the crossing corners.

.. include:: crossings.rst

Every row of the blocks holds at the crossings except c1_s11_gate30, which
is also missed at the five sign-off corners and is listed as an open item.
The stretch row of S11 (-12 dB) is printed and gates nothing.

5 Release run
=============

``signoff run signoff/crux_tune.toml --release`` ran once, on commit
d988367, and ended SIGNOFF FAIL. The lock check passed, the faults check
passed (no_cex, hold_on_strobe and comparator_swapped were each caught), and
the spec check met 48 of 49 items. The one failure is the own row
c1_s11_gate30 (-8.29 dB at ss_hot against -10 dB), which is on the open list
and may not stand at a release. The run took 55 minutes of wall time and
245 CPU minutes on 8 cores, while the model's 1000-seed record ran beside it
on two cores.

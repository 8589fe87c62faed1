# crux_tune

crux_tune is a self-calibrating low-noise amplifier for the receive path of a
5G NR phone in band n78 (3.3 to 3.8 GHz), in IHP SG13G2 on 1.2 V sg13_lv MOS.
A cascode with inductive source degeneration amplifies the antenna signal.
Its input match is designed with the RF pad (30 fF) and the ESD diodes
(about 170 fF) on the input, ahead of a 4 pF DC block, and a gate-source
capacitor Cex sets the reactance of the gate branch that the off-chip Lg tunes
out. Without Cex the match fails at every corner. A 3-bit capacitor bank tunes the drain tank, and at
start-up a peak detector, a StrongARM comparator and a SystemVerilog search
pick the code that gives the most gain for a -30 dBm tone at 3.55 GHz.

## 1 Block diagram

```
 50 ohm ─ Lg (off-chip) ─ pad ─┬─ ESD
                               └─ rf_core: Cdc ─ M1 gate ─ Cex ─ M1 source ─ Ls ─ vss
 vdd ─ Ld ─┬─ drain (cascode M2) ─ rf_core: Cout ─ rfout ─ 50 ohm
           ├─ rf_core: tank_bank  <── code[2:0]
           └─ peak_detector ─ hold_pair ─ strongarm ─ cmp ──> cal_search
 iref ─ rf_core: lna_bias ─ vbias, vcas
 clk, rst_n ──> cal_search ──> code, det_en, det_rst, samp_present, samp_best, cmp_clk, done
```

## 2 Results

Section 4 of the datasheet, `doc/datasheet.rst`, gives every row of the
specification and every own row at every corner, in tables that
`doc/characteristics.py` writes from a whole `signoff run
signoff/crux_tune.toml`. The present tables come from the CI run on a fresh
clone of commit 301b4f6. In that run rf_core was extracted from its layout,
each merged MOS simulated with its full capacitance (pre_layout=1), and the
detector, hold pair and comparator were schematics with estimated wire
loads, unless a row's source says model, logic or flow. Every figure is for
vdd and vss ideal at the IP's pins, except the three rows of the busy
supply, whose benches put each rail behind a 1 nH bondwire. The stretch
targets are printed by `signoff run` as stretch rows and gate nothing.

That run ended SIGNOFF OPEN on crux_tune. It met every locked row and missed
four own rows (c1_s11_gate30, c5_deciding_margin, k2_weak_margin and
model_run_60s). The first three are listed in `signoff/pending` with the
other open items. model_run_60s is met since the model's detector deck pins
the detector's bias: a model run takes 45 to 55 CPU seconds (design notes,
section 1.66). rf_core ended SIGNOFF PASS. The calibration rows are met within
1 LSB. The search ended on the AC best code at ff_cold, and one code below
it at the other corners and in the five mismatch samples at tt, where codes
2 and 3 tie (design notes, section 1.65).

RF figures after calibration are the worst over the code that maximises S21
at 3.55 GHz and its two neighbours, and mu is the least over all eight codes.
The drawn core measures 241.6 by 154.5 um, and its layout script prints the
kit-rule margins (largest distance from N+ to a substrate tie 2.28 um against
20 um, `make layout` on commit dc8f8d0). The model's search over 1000 seeds at each corner (`make
model-seeds`, run once on commit c294ede with the detector table of that
commit) ended on the AC best code in every seed; it has not been run again
with the present table.

## 3 Use

The sign-off tool `signoff` must be installed (it is on the project's
machines). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

The main job builds the netlists and the logic and runs the calibration of
the whole circuit once, at the typical corner and without mismatch samples,
on one core. It prints the code found, the gain of every code and the supply
power. With the search of 89 cycles, the whole-circuit transient at tt took
855 s of CPU time on one core (the search of commit 0cf2cb8 with the first
detector, extracted core, `signoff sim ... calibration --corner tt`) and
found code 3,
the AC best code, at 7.46 mW. On commit d11c6da, with the first search,
`make calibrate` took 27.5 minutes of wall time.

```
make calibrate
```

The unit tests run with `make test`. The whole check, as CI runs it (set-up,
build from source, unit tests and `signoff run` on every configuration in
`signoff/`), is the test command:

```
bash .ci/run
```

On 8 cores the whole check took 65.5 minutes on commit ee215eb, 57.6
minutes on commit af87b24 and, with the full device capacitance of the
extracted core, 90.3 minutes on commit cb922a1, 96.5 minutes on commit
49f15d5 (with three more whole-circuit runs and other simulations beside it)
and 76.2 minutes on commit 301b4f6 alone on the machine, against the 30
minutes aimed at (design notes, section 2.3). Both commands install what they need (the Python packages
pinned in `requirements.txt`). ngspice, xschem, Icarus Verilog, Magic,
Netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT` come with the
machine.

The drawn core is built by `make layout` (Magic, `layout/rf_core.tcl`, into
`build/gds/rf_core.gds`) and extracted by `make extract`. The runs at the
crossings of the supply, temperature and process ranges are outside CI and
are made by `make crossings`, which writes their table into the design
notes. Other targets outside CI are listed in the following table.

| Target | Result |
|---|---|
| `make flow` | cal_search through the stock OpenROAD flow into `build/flow` |
| `make model-seeds` | the model's search over 1000 mismatch seeds into `build/model_seeds` |
| `make touchstone` | S-parameters after calibration at each corner, `build/touchstone/*.s2p` |
| `make datasheet` | the datasheet's curves in `doc/figures` (`doc/curves.py`, `layout/picture.py`) |
| `make level-tables` | the logic testbench's level tables, `tests/cases/levels.txt` |
| `make tone-range` | the calibration at -33 and -27 dBm at every corner, and with the busy supply at ss_hot, into `build/tone_range` |

`make touchstone` and `make datasheet` write their files even when a row
misses, and then list the rows that missed. They fail when signoff cannot run
or a row gets no value. `make datasheet` runs the calibration as well, and
on commit dc8f8d0 it took 27 minutes on one core.

OpenROAD, Yosys and the flow scripts under `$FLOW_HOME` are needed for the
flow bench.

## 4 Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `netlist/` | hand-written SPICE levels above the leaves, the coil model and the board coil |
| `rtl/` | search logic and its d_cosim wrapper |
| `flow/` | the script and settings that take the logic through the stock OpenROAD flow |
| `benches/` | ngspice testbenches and their post-processing |
| `python/crux_measure/` | measurement code (S-parameters, noise figure, mu, IIP3, supply rejection, calibration figures, flow reports, Touchstone) and the signoff sim step of the make targets |
| `python/crux_model/` | the model of gain, noise and calibration error, and the search as the logic runs it |
| `layout/` | Magic Tcl script of rf_core (with its current-density table and fill exclusion), the EXTBlock step and the finger merge of its extraction |
| `tests/` | unit tests, the logic testbenches in `tests/logic/`, inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of crux_tune and of the drawn rf_core, the locked limits and the open items |
| `crossings/` | corners at the crossings of the ranges, run outside CI, and the writer of their table |
| `doc/` | datasheet with its curves and their scripts, design review and design notes |

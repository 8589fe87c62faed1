# crux_tune

crux_tune is a self-calibrating low-noise amplifier for the receive path of a
5G NR phone in band n78 (3.3 to 3.8 GHz), in IHP SG13G2 on 1.2 V sg13_lv MOS.
A cascode with inductive source degeneration amplifies the antenna signal.
Its input match is designed with the RF pad (30 fF) and the ESD diodes
(about 170 fF) on the gate, and a gate-source capacitor Cex brings the input
resistance back to 50 ohm. A 3-bit capacitor bank tunes the drain tank, and at
start-up a peak detector, a StrongARM comparator and a SystemVerilog search
pick the code that gives the most gain for a -30 dBm tone at 3.55 GHz.

## 1 Block diagram

```
 50 ohm ─ Lg (off-chip) ─ pad ─┬─ ESD
                               └─ Cdc ─ M1 gate ─ Cex ─ M1 source ─ Ls ─ vss
 vdd ─ Ld ─┬─ drain (cascode M2) ─ Cout ─ rfout ─ 50 ohm
           ├─ tank_bank  <── code[2:0]
           └─ peak_detector ─ hold_pair ─ strongarm ─ cmp ──> cal_search
 iref ─ lna_bias ─ vbias, vcas
 clk, rst_n ──> cal_search ──> code, det_en, det_rst, samp_present, samp_best, cmp_clk, done
```

## 2 Results

RESULTS

## 3 Use

The sign-off tool `signoff` must be installed (it is on the project's
machines). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

The main job builds the netlists and the logic and runs the calibration of
the whole circuit at the typical corner. It prints the code found, the gain
of every code and the supply power.

```
make calibrate
```

The unit tests run with `make test`. The whole check, as CI runs it (set-up,
build from source, unit tests and `signoff run` on every configuration in
`signoff/`), is the test command:

```
bash .ci/run
```

Both commands install what they need (the Python packages pinned in
`requirements.txt`). ngspice, xschem, Icarus Verilog and the IHP SG13G2 PDK
under `$PDK_ROOT` come with the machine.

## 4 Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `netlist/` | hand-written SPICE levels above the leaves, the coil model and the board coil |
| `rtl/` | search logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches and their post-processing |
| `python/crux_measure/` | measurement code (S-parameters, noise figure, mu, IIP3, supply rejection, calibration figures) |
| `tests/` | unit tests, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review and design notes |

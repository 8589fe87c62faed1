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

Every figure below comes from a simulation of the schematics (transistors,
kit passives, estimated wire loads) in ngspice, made by
`signoff sim signoff/crux_tune.toml BENCH --corner CORNER` on the first
complete circuit. No layout exists yet, so no figure is extracted, and the
model is not built yet. The worst corner is the worst of tt, ss_hot, ss_cold,
ff_hot and ff_cold.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| S21 at 3.55 GHz | at least 12 dB | 14.62 dB | 14.00 dB (ss_hot) | rf |
| S21 at 3.3 GHz | at least 9 dB | 13.54 dB | 13.13 dB (ss_hot) | rf |
| S21 at 3.8 GHz | at least 9 dB | 13.08 dB | 12.46 dB (ss_hot) | rf |
| Noise figure at 3.55 GHz | at most 4.0 dB (stretch 3.0) | 1.41 dB | 1.73 dB (ss_hot) | rf |
| Worst S11, 3.3 to 3.8 GHz | at most -9 dB (stretch -12) | -12.17 dB | -9.93 dB (ss_hot) | rf |
| Least mu, 0.1 to 20 GHz, all codes | at least 1 | 1.00002 | 1.00002 | rf |
| Two-tone IIP3 | at least -12 dBm (tt) | -6.5 dBm | | iip3 |
| Supply rejection at 100 MHz | at least 20 dB | 55.0 dB | 53.6 dB (ss_hot) | ripple |
| Supply rejection at 1 GHz | at least 20 dB | 34.2 dB | 32.8 dB (ss_hot) | ripple |
| Calibrated code against AC best code | at most 1 LSB | 0 (code 3) | 0 at every corner | calibration |
| Calibrated code with mismatch, 5 samples at tt | at most 1 LSB | 0 to 1 LSB | | calibration |
| Power after calibration | at most 10.5 mW (tt) | 7.60 mW | 8.62 mW (ff_hot) | calibration |

RF figures after calibration are the worst over the code that maximises S21
at 3.55 GHz and its two neighbours, and mu is the least over all eight codes.
The least mu lies at 0.1 GHz, where the series output capacitor makes the
amplifier nearly lossless, so its margin is thin. The figures that the
design review asked for are printed by `signoff run`, and the items still open
are in `signoff/pending`.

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

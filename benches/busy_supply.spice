* ------------------------------------------------------------------------------
* busy_supply.spice - package and baseband load on the shared supply
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Package and baseband
* ------------------------------------------------------------------------------
* vdd and vss are the IP's pins. The supply is ideal at the ball, and global
* node 0 is the ball's ground.
*
* Each bondwire is 1 nH with 0.1 ohm, as for about 1 mm of 25 um gold wire.
* Its 0.05 ohm at DC doubles by the skin effect at about 600 MHz, within the
* spectrum of the pulse train's edges. The two wires are not coupled, which
* keeps the loop at its largest (2 nH).
*
* The baseband logic shares the pads and draws its current between vdd and
* vss after the bondwires. One pulse starts phase after each rising edge of
* the 100 MHz clock, rises in edge, stays flat for width - edge and falls in
* edge, so width is its full width at half height. Its height is peak times
* the cycle's entry of the amplitude list below.
*
* The amplitude list has 128 entries and repeats. It was drawn once from the
* Park-Miller generator (x = 16807 x mod 2^31-1) with seed 78, each entry
* x / (2^31-1) rounded to two digits, and is fixed here.
*
* slip adds a delay to the train after every block of cycles, so that one
* transient can step the baseband's phase against the search clock. The
* first block starts at phase, and the blocks before it run from time 0
* with their own slips. With slip = 0 the train stays on one phase.

.subckt busy_supply vdd vss
+ supply=1.2 peak=5m phase=0 cycle=10n edge=200p width=1n slip=0 block=1e6
vball      ball 0          {supply}
xpackage   ball vdd vss    busy_package peak={peak} phase={phase} cycle={cycle}
+                          edge={edge} width={width} slip={slip} block={block}
.ends busy_supply

* The package and the baseband without the ball's source, for a bench that
* ramps the supply itself
.subckt busy_package ball vdd vss
+ peak=5m phase=0 cycle=10n edge=200p width=1n slip=0 block=1e6

.param period = {block*cycle + slip}
.param flat   = {width - edge}

.func blk(u)    {floor(u/period)}
.func tau(u)    {u - blk(u)*period}
.func slot(u)   {floor(tau(u)/cycle)}
.func offset(u) {tau(u) - slot(u)*cycle}
.func count(u)  {blk(u)*block + slot(u)}
.func wrap(n)   {n - 128*floor(n/128)}
.func ramp(x)   {max(0, min(1, min(x/edge, (2*edge + flat - x)/edge)))}

* Bondwires
lvdd       ball vdd_wire   1n
rvdd       vdd_wire vdd    0.1
lvss       vss vss_wire    1n
rvss       vss_wire 0      0.1

* Baseband current
bbaseband  vdd vss         i = {peak} * (slot(time - {phase}) < {block})
+                          * ramp(offset(time - {phase}))
+                          * pwl(wrap(count(time - {phase})),
+   0,0.00,   1,0.26,   2,0.94,   3,0.77,   4,0.56,   5,0.08,   6,0.67,   7,0.95,
+   8,0.99,   9,0.91,  10,0.91,  11,0.51,  12,0.82,  13,0.70,  14,0.17,  15,0.32,
+  16,0.35,  17,0.60,  18,0.91,  19,0.21,  20,0.56,  21,0.57,  22,0.94,  23,0.57,
+  24,0.00,  25,0.10,  26,0.17,  27,0.01,  28,0.45,  29,0.69,  30,0.01,  31,0.45,
+  32,0.47,  33,0.70,  34,0.41,  35,0.60,  36,0.35,  37,0.00,  38,0.30,  39,0.50,
+  40,0.27,  41,0.64,  42,0.37,  43,0.76,  44,0.82,  45,0.67,  46,0.27,  47,0.01,
+  48,0.27,  49,0.04,  50,0.79,  51,0.26,  52,0.55,  53,0.44,  54,0.02,  55,0.99,
+  56,0.95,  57,0.02,  58,0.92,  59,0.72,  60,0.56,  61,0.35,  62,0.27,  63,0.88,
+  64,0.96,  65,0.53,  66,0.76,  67,0.08,  68,0.93,  69,0.75,  70,0.06,  71,0.96,
+  72,0.61,  73,0.28,  74,0.32,  75,0.23,  76,0.40,  77,0.91,  78,0.40,  79,0.08,
+  80,0.57,  81,0.78,  82,0.24,  83,0.70,  84,0.72,  85,0.10,  86,0.43,  87,0.58,
+  88,0.96,  89,0.31,  90,0.19,  91,0.89,  92,0.38,  93,0.04,  94,0.11,  95,0.99,
+  96,0.14,  97,0.64,  98,0.01,  99,0.40, 100,0.91, 101,0.50, 102,0.40, 103,0.91,
+ 104,0.99, 105,0.59, 106,0.59, 107,0.58, 108,0.69, 109,0.88, 110,0.52, 111,0.37,
+ 112,0.26, 113,0.48, 114,0.74, 115,0.68, 116,0.46, 117,0.59, 118,0.75, 119,0.17,
+ 120,0.10, 121,0.42, 122,0.23, 123,0.31, 124,0.10, 125,0.37, 126,0.16, 127,0.71)
.ends busy_package

* ------------------------------------------------------------------------------
* Decoupling of the IP
* ------------------------------------------------------------------------------
* Apart from supply_decap, which benches place beside this network, what
* decouples vdd and vss is the tank behind Ld, the bank's control lines held high by their
* drivers, the vcas divider with its capacitors, the ESD diodes and the
* blocks' bias networks. This network was fitted to the vdd-vss admittance
* of the analog top without supply_decap in an AC run (schematic core, tt,
* detector off, code 3).
* It holds 1.8 pF and stays within 11% of the run's impedance from 50 MHz to
* 2 GHz. Over the codes the run gave 0.9 pF (code 0) to 2.7 pF (code 7) at
* 100 MHz.
*
* The tank's series resonance near 3.55 GHz is left out. The bench's tone
* would ring it through the detector's supply current and halve the time
* step, and the baseband's 200 ps edges carry little energy there. Above
* 2 GHz the network is up to 27% above the run's impedance, which adds to
* the supply's ringing rather than hiding it.
*
* Benches that leave out the amplifier add this and supply_decap beside
* busy_supply. The whole-circuit transient holds the real parts and leaves
* this network out.

.subckt ip_decoupling vdd vss
cdirect    vdd vss         0.3p
rseries    vdd lossy       20
clossy     lossy vss       1.5p
rbias      vdd vss         800
.ends ip_decoupling

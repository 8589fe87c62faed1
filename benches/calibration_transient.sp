* ------------------------------------------------------------------------------
* calibration_transient.sp - whole circuit calibrating itself from power-up
* ------------------------------------------------------------------------------
* The runner benches/calibration.py puts the models, cells and netlists ahead
* of this body.

.param tone_volts = 0.02
.param supply_step = 0.015

* Supply ramp and step
* The supply rises 15 mV while an odd code is applied, standing in for
* baseband activity that changes from one code to the next.
vramp      supply_ramp 0      pwl(0 0 50n {vdd})
bstep      supply_step_node supply_ramp v = {supply_step} * v(code0) / {vdd}
rsupply    supply_step_node vdd_pin 0.1

* Reference current
iref       vdd_pin iref       pwl(0 0 50n 100u)

* RF tone, -30 dBm available
* The runner rewrites tone_volts for another power.
vtone      tone 0             sin(0 {tone_volts} 3.55e9 0)
rtone      tone rf_feed       50
xlg        rf_feed rfin       input_coil
rload      rfout 0            50

* Clock and reset
vclock     clock_source 0     pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock     clock_source clk   50
vreset     reset_source 0     pwl(0 0 102n 0 102.1n {vdd})
rreset     reset_source rst_n 50

xtop       rfin rfout iref clk rst_n done code0 code1 code2 vdd_pin 0 crux_tune_top

* Run end
* The run stops when done_late crosses 0.55 V, 57 to 66 ns after done, which
* leaves the idle window for the power figure.
rdone      done done_late         100k
cdone      done_late 0            1p

.save v(code0) v(code1) v(code2) v(done) v(done_late) v(vdd_pin) i(vramp)
+ v(xtop.xcore.bank0) v(xtop.xcore.bank1) v(xtop.xcore.bank2)
+ v(xtop.xcore.sample_present) v(xtop.xcore.sample_best)
+ v(xtop.xcore.compare_clock) v(xtop.xcore.detector_reset)
+ v(xtop.xcore.level) v(xtop.xcore.present) v(xtop.xcore.best)
+ v(xtop.xcore.xrf.x1.g) v(rst_n)

.control
set wr_singlescale
set wr_vecnames

* Every search takes 89 cycles from the reset release, so done comes at about
* 0.99 us. The stop time only bounds a search that never ends. The run is
* written as simulated, with no linearize, because linearize fills a stopped
* run out to its stop time.
stop when v(done_late) > 0.55
tran 25p 1.5u 0 10p
let power = -v(vdd_pin) * i(vramp)
let done_out = v(done)
let code_bit0 = v(code0)
let code_bit1 = v(code1)
let code_bit2 = v(code2)
let bank0 = v(xtop.xcore.bank0)
let bank1 = v(xtop.xcore.bank1)
let bank2 = v(xtop.xcore.bank2)
let sample_present = v(xtop.xcore.sample_present)
let sample_best = v(xtop.xcore.sample_best)
let compare_clock = v(xtop.xcore.compare_clock)
let detector_reset = v(xtop.xcore.detector_reset)
let level = v(xtop.xcore.level)
let present = v(xtop.xcore.present)
let best = v(xtop.xcore.best)
let gate = v(xtop.xcore.xrf.x1.g)
let reset = v(rst_n)
wrdata calibration_transient.txt power done_out code_bit0 code_bit1 code_bit2
+ bank0 bank1 bank2 sample_present sample_best compare_clock detector_reset
+ level present best gate reset
.endc

* ------------------------------------------------------------------------------
* detector_start.sp - start-up of the detector's bias and clamp
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* ramp is the supply's rise time and enable the time at which det_en rises.
* With enable at 0, det_en follows the supply. The search starts 26 cycles
* (260 ns) after det_en rises, so every figure is read that long after the
* supply or det_en has arrived, and the final value 3 us later.

.param ramp     = 10u
.param enable   = 0
.param edge     = 100p

* ------------------------------------------------------------------------------
* Supply, drain and controls
* ------------------------------------------------------------------------------

vdd        vdd 0              pwl(0 0 {ramp} {vdd})
rtank      vdd drain          300

benable    en_source 0        v = v(vdd) * min(max((time - enable) / edge, 0), 1)
renable    en_source en_in    100
rreset     rst_in 0           100
rpresent   present_in 0       100
rbest      best_in 0          100
rclock     clock_in 0         100

xdrven     det_en en_in vdd 0               sg13g2_buf_2
xdrvrst    det_rst rst_in vdd 0             sg13g2_buf_2
xdrvpres   samp_present present_in vdd 0    sg13g2_buf_2
xdrvbest   samp_best best_in vdd 0          sg13g2_buf_2
xdrvclk    cmp_clk clock_in vdd 0           sg13g2_buf_2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdetector  drain level det_rst det_en vdd 0                        peak_detector
xhold      level present best samp_present samp_best vdd 0         hold_pair
xcompare   present best cmp_clk decision vdd 0                     strongarm
xdrvcmp    cmp decision vdd 0                                      sg13g2_buf_2

.save v(xdetector.rs) v(level)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The beta multiplier's current is read as the voltage on R3, whose value
* does not move within a run. The settling time is the last time at which
* that voltage lies more than 5% from its final value.

.control

* Supply ramp of 10 us, det_en with it
alterparam ramp = 10u
alterparam enable = 0
reset
tran 0.2n 13e-6 0 2n
let arrival = 10e-6
let t_wait = arrival + 260e-9
meas tran bias_wait find v(xdetector.rs) at=$&t_wait
meas tran pedestal_wait find v(level) at=$&t_wait
let bias = v(xdetector.rs)
let final = bias[length(bias) - 1]
let pedestal = v(level)
let pedestal_final = pedestal[length(pedestal) - 1]
let away = abs(bias / final - 1) gt 0.05
let last_away = vecmax(time * away)
let settle_ns = abs((last_away - arrival) * (last_away gt arrival) * 1e9)
let share = 100 * bias_wait / final
let bias_mv = final * 1e3
if final lt 0.01
  echo "Error: the beta multiplier did not start"
end
let pedestal_mv = abs(pedestal_wait - pedestal_final) * 1e3
echo "bias_slow_mv = $&bias_mv"
echo "start_slow_pct = $&share"
echo "settle_slow_ns = $&settle_ns"
echo "pedestal_slow_mv = $&pedestal_mv"
destroy all

* Supply ramp of 1 ns, det_en with it
alterparam ramp = 1n
alterparam enable = 0
reset
tran 0.2n 3.001e-6 0 2n
let arrival = 1e-9
let t_wait = arrival + 260e-9
meas tran bias_wait find v(xdetector.rs) at=$&t_wait
meas tran pedestal_wait find v(level) at=$&t_wait
let bias = v(xdetector.rs)
let final = bias[length(bias) - 1]
let pedestal = v(level)
let pedestal_final = pedestal[length(pedestal) - 1]
let away = abs(bias / final - 1) gt 0.05
let last_away = vecmax(time * away)
let settle_ns = abs((last_away - arrival) * (last_away gt arrival) * 1e9)
let share = 100 * bias_wait / final
let bias_mv = final * 1e3
if final lt 0.01
  echo "Error: the beta multiplier did not start"
end
let pedestal_mv = abs(pedestal_wait - pedestal_final) * 1e3
echo "bias_fast_mv = $&bias_mv"
echo "start_fast_pct = $&share"
echo "settle_fast_ns = $&settle_ns"
echo "pedestal_fast_mv = $&pedestal_mv"
destroy all

* det_en rising 1 us after the supply
alterparam ramp = 1n
alterparam enable = 1u
reset
tran 0.2n 4e-6 0 2n
let arrival = 1e-6
let t_wait = arrival + 260e-9
meas tran bias_wait find v(xdetector.rs) at=$&t_wait
meas tran pedestal_wait find v(level) at=$&t_wait
let bias = v(xdetector.rs)
let final = bias[length(bias) - 1]
let pedestal = v(level)
let pedestal_final = pedestal[length(pedestal) - 1]
let away = abs(bias / final - 1) gt 0.05
let last_away = vecmax(time * away)
let settle_ns = abs((last_away - arrival) * (last_away gt arrival) * 1e9)
let share = 100 * bias_wait / final
let bias_mv = final * 1e3
if final lt 0.01
  echo "Error: the beta multiplier did not start"
end
let pedestal_mv = abs(pedestal_wait - pedestal_final) * 1e3
echo "bias_enable_mv = $&bias_mv"
echo "start_enable_pct = $&share"
echo "settle_enable_ns = $&settle_ns"
echo "pedestal_enable_mv = $&pedestal_mv"
destroy all

.endc

.end

* ------------------------------------------------------------------------------
* comparator_range.sp - highest common mode the comparator decides
* ------------------------------------------------------------------------------
* The runner benches/calibration.py puts the models and cells ahead of this
* body, and writes the floor (the highest level that the holds carried in
* its transient) and the supply into the control lines below.

.param common   = 0.2
.param diff     = 0
.param strobe   = 5n
.param edge     = 100p

* ------------------------------------------------------------------------------
* Inputs, supply and strobe
* ------------------------------------------------------------------------------
* Each input sits on a 1 pF cap_cmim behind 1 Mohm, as in the offset bench,
* so the strobe's kickback stays on the inputs for the whole decision.

vpresent   present_source 0     {common + diff / 2}
vbest      best_source 0        {common - diff / 2}
rpresent   present_source present 1meg
rbest      best_source best       1meg
xcpresent  present 0            cap_cmim w=25.82e-6 l=25.82e-6
xcbest     best 0               cap_cmim w=25.82e-6 l=25.82e-6

vdd        vdd 0                {vdd}
vclock     clock_source 0       pwl(0 0 {strobe} 0 {strobe+edge} {vdd}
+                               {strobe+5n} {vdd} {strobe+5n+edge} 0)
rclock     clock_source clock_in 100
xdrvclk    cmp_clk clock_in vdd 0                 sg13g2_buf_2

xcompare   present best cmp_clk decision vdd 0    strongarm
xdrvcmp    cmp decision vdd 0                     sg13g2_buf_2

.save v(cmp)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The common mode climbs in 40 mV steps from the floor. At each step a 2 mV
* difference is strobed in both orders, and the sweep stops at the first
* step that either order gets wrong. The steps run from the floor because a
* common mode below the held levels does not bear on the search.

.control
let floor = 0.2
let supply = 1.2
let top = floor - 0.04
let wrong = 0
let step = 0
while step < 30
  let level = floor + 0.04 * step
  if level gt supply - 0.04
    break
  end
  set value = $&level
  alterparam common = $value
  alterparam diff = 0.002
  reset
  tran 5p 14n 0 20p
  meas tran high find v(cmp) at=13.9n
  destroy all
  alterparam diff = -0.002
  reset
  tran 5p 14n 0 20p
  meas tran low find v(cmp) at=13.9n
  destroy all
  if high lt 0.6
    let wrong = 1
  end
  if low gt 0.6
    let wrong = 1
  end
  if wrong gt 0
    break
  end
  let top = level
  let step = step + 1
end

* A comparator that is wrong at the floor reports one step below it
let top_mv = top * 1000
let headroom_mv = (top - floor) * 1000
echo "comparator_cm_max_mv = $&top_mv"
echo "comparator_headroom_mv = $&headroom_mv"
.endc

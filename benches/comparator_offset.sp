* ------------------------------------------------------------------------------
* comparator_offset.sp - input-referred offset of the StrongARM comparator
* ------------------------------------------------------------------------------

.include ../build/netlist/strongarm.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each input sits on a 1 pF cap_cmim as the hold capacitors do. The 1 Mohm
* feed sets the level at the operating point and is too slow to undo the
* strobe's kickback within a trial, as with the hold switches open.

.param common   = 0.2
.param diff     = 0
.param strobe   = 5n
.param edge     = 100p

vpresent   present_source 0     {common + diff / 2}
vbest      best_source 0        {common - diff / 2}
rpresent   present_source present 1meg
rbest      best_source best       1meg
xcpresent  present 0            cap_cmim w=25.82e-6 l=25.82e-6
xcbest     best 0               cap_cmim w=25.82e-6 l=25.82e-6

* ------------------------------------------------------------------------------
* Supply, strobe and load
* ------------------------------------------------------------------------------

vdd        vdd 0                {vdd}
vclock     clock_source 0       pwl(0 0 {strobe} 0 {strobe+edge} {vdd}
+                               {strobe+5n} {vdd} {strobe+5n+edge} 0)
rclock     clock_source clock_in 100
xdrvclk    cmp_clk clock_in vdd 0                 sg13g2_buf_2

xcompare   present best cmp_clk decision vdd 0    strongarm
xdrvcmp    cmp decision vdd 0                     sg13g2_buf_2

.save v(cmp) v(cmp_clk) v(xcompare.a) v(xcompare.b)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* A bisection of 12 strobes over +-20 mV finds the difference at which the
* decision flips to within 10 uV. One more strobe 1 mV above that point
* gives the decision time, from cmp_clk at half supply to the latch's two
* sides lying half a supply apart.

.control
set low = -0.02
set high = 0.02

repeat 12
  let middle = ($low + $high) / 2
  set value = $&middle
  alterparam diff = $value
  reset
  tran 5p 14n 0 20p
  meas tran decided find v(cmp) at=13.9n
  if decided gt 0.6
    set high = $value
  else
    set low = $value
  end
  destroy all
end

let trip = ($low + $high) / 2
let near = trip + 1e-3
set value = $&near
alterparam diff = $value
reset
tran 5p 14n 0 20p
let split = abs(v(xcompare.a) - v(xcompare.b))
meas tran clock_time when v(cmp_clk)=0.6 rise=1
meas tran split_time when split=0.6 rise=1
meas tran decided find v(cmp) at=13.9n
let decision = (split_time - clock_time) * 1e9
let offset = trip * 1e3

* Stuck decisions
* A comparator that never flips ends the bisection at a bound, and one that
* is slow or wrong just above its trip point has no usable offset.
if abs(trip) gt 0.0199
  echo "Error: the decision does not flip within 20 mV"
end
if decided lt 0.6
  echo "Error: the decision is wrong 1 mV above the trip point"
end

echo "offset_mv = $&offset"
echo "decision_ns = $&decision"
.endc

.end

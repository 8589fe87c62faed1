* ------------------------------------------------------------------------------
* model_comparator.sp - offset and polarity of the StrongARM comparator
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, the parameter common
* (the held level near the tank's peak) and the line of crux_tune that places
* the comparator ahead of this body.

.param diff     = 0
.param strobe   = 2n
.param edge     = 100p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each input sits on a hold-sized cap_cmim. The 1 Mohm feed sets the level
* at the operating point and is too slow to undo the strobe's kickback
* within a trial, as with the hold switches open.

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
vvss       vss 0                0
vclock     clock_source 0       pwl(0 0 {strobe} 0 {strobe+edge} {vdd})
rclock     clock_source clock_in 100
xdrvclk    compare_clock clock_in vdd vss         sg13g2_buf_2
xdrvcmp    cmp decision vdd vss                   sg13g2_buf_2

.save v(cmp)

* ------------------------------------------------------------------------------
* Polarity, then a bisection of 9 strobes over +-10 mV
* ------------------------------------------------------------------------------
* polarity is 1 when cmp goes high for present above best. A comparator that
* gives one decision at both ends has no trip point and is an error.

.control
alterparam diff = -0.01
reset
tran 5p 6n 0 20p
meas tran decided find v(cmp) at=5.9n
let high = decided gt 0.6
set at_low = $&high
destroy all

alterparam diff = 0.01
reset
tran 5p 6n 0 20p
meas tran decided find v(cmp) at=5.9n
let high = decided gt 0.6
set at_high = $&high
destroy all

if $at_low = $at_high
  echo "Error: the decision is the same at -10 and +10 mV"
end
let sense = $at_high - $at_low
set polarity = $&sense

set low = -0.01
set high = 0.01
repeat 9
  let middle = ($low + $high) / 2
  set value = $&middle
  alterparam diff = $value
  reset
  tran 5p 6n 0 20p
  meas tran decided find v(cmp) at=5.9n
  let above = (decided gt 0.6) eq ($polarity gt 0)
  if above
    set high = $value
  else
    set low = $value
  end
  destroy all
end

let trip = ($low + $high) / 2
if abs(trip) gt 0.0099
  echo "Error: the trip point lies at the end of the search range"
end
echo "comparator_row $polarity $&trip"
.endc

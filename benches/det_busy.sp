* ------------------------------------------------------------------------------
* det_busy.sp - held difference on a supply shared with busy baseband logic
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/supply_decap.spice
.include busy_supply.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Each code takes hold + 2 cycles: the free capacitor samples from edge 0,
* det_rst is released at edge 1, the switch opens at hold + 0.5, the
* comparator strobes at hold + 1 and the next code starts at hold + 2. One
* triple is three codes. Code 0 wins and leaves the best level on present,
* code 1 has the same tone and is taken as a loss, and code 2 has a tone 2 mV
* higher and wins. Codes 1 and 2 both sample on best, so every triple starts
* with the same roles and the triples repeat.

.param cycle    = 10n
.param enable   = {2*cycle}
.param wait     = 26
.param hold     = 5
.param start    = {enable + wait*cycle}
.param code     = {(hold + 2)*cycle}
.param triple   = {3*code}
.param edge     = 100p

.csparam cycle  = {cycle}
.csparam start  = {start}
.csparam code   = {code}
.csparam triple = {triple}
.csparam hold   = {hold}

* Tone amplitudes at the drain
.param low      = 0.12
.param step     = 0.002

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* The baseband's train slips by 1 ns at the end of every triple, so triple k
* sees its pulses start k ns after each rising clock edge. The quiet run sets
* busy to 0 and keeps the package.

.param busy      = 1
.param busy_peak = 5m
.param busy_slip = 1n

xsupply    vdd vss        busy_supply supply={vdd} peak={busy*busy_peak} phase={start}
+                         cycle={cycle} slip={busy_slip} block={3*(hold + 2)}
xdecouple  vdd vss        ip_decoupling
xdecap     vdd vss        supply_decap

* ------------------------------------------------------------------------------
* Tone
* ------------------------------------------------------------------------------
* The tone rides on the IP's vdd as the drain does behind Ld. Its source
* returns to vss, because the drain's RF current circulates on the chip and
* does not pass the bondwires.

venvelope  envelope 0     pulse({low} {low+step} {start+2*code} {edge} {edge} {code-edge} {triple})
btone      tone vss       v = v(vdd) - v(vss) + v(envelope)*sin(2*pi*3.55e9*time)
rtank      tone drain     300

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The logic runs on the IP's supply, so its outputs are referred to vss. The
* two sources of samp_best add, one for code 1 and one for code 2.

ven        en_src vss     pwl(0 0 {enable} 0 {enable+edge} {vdd})
vrst       rst_src vss    pulse(0 {vdd} {start} {edge} {edge} {cycle-edge} {code})
vpresent   present_src vss pulse(0 {vdd} {start} {edge} {edge} {(hold+0.5)*cycle-edge} {triple})
vbest1     best_mid vss   pulse(0 {vdd} {start+code} {edge} {edge} {(hold+0.5)*cycle-edge} {triple})
vbest2     best_src best_mid pulse(0 {vdd} {start+2*code} {edge} {edge} {(hold+0.5)*cycle-edge} {triple})
vclock     clock_src vss  pulse(0 {vdd} {start+(hold+1)*cycle} {edge} {edge} {0.5*cycle-edge} {code})

ren        en_src en_in            100
rrst       rst_src rst_in          100
rpresent   present_src present_in  100
rbest      best_src best_in        100
rclock     clock_src clock_in      100

xdrven     det_en en_in vdd vss               sg13g2_buf_2
xdrvrst    det_rst rst_in vdd vss             sg13g2_buf_2
xdrvpres   samp_present present_in vdd vss    sg13g2_buf_2
xdrvbest   samp_best best_in vdd vss          sg13g2_buf_2
xdrvclk    cmp_clk clock_in vdd vss           sg13g2_buf_2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdetector  drain level det_rst det_en vdd vss                        peak_detector
xhold      level present best samp_present samp_best vdd vss         hold_pair
xcompare   present best cmp_clk decision vdd vss                     strongarm
xdrvcmp    cmp decision vdd vss                                      sg13g2_buf_2

.save v(present) v(best) v(cmp) v(vdd) v(vss) v(xsupply.ball)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The held difference is best minus present 0.1 ns before the strobe, the new
* level less the one that it is compared with. Decisions are read 0.1 ns
* before the next code. The quiet run repeats every triple, and each busy
* triple is compared with the quiet triple of the same number, because the
* quiet triples alternate by 0.24 mV at code 1 (tt). Code 1 is a tie, so its
* decision can differ between the runs, and its kickback then moves the
* level that code 2 is compared with. A measure that fails leaves its
* sentinel in place, and then no figure is printed.

.control
let triples = 10
let t_stop = start + triples*triple
let sentinel = 1e30

* Quiet supply, kept as its own plot
alterparam busy = 0
reset
tran 10p $&t_stop 0 20p
let difference = v(best) - v(present)
let quiet1 = vector(triples)
let quiet2 = vector(triples)
let quiet_tie = vector(triples)
let failed = 0
let k = 0
while k < triples
  let t_one = start + k*triple + code + (hold + 1)*cycle - 0.1e-9
  let t_two = t_one + code
  let t_tie = start + k*triple + 2*code - 0.1e-9
  let d1 = sentinel
  let d2 = sentinel
  let tie = sentinel
  meas tran d1 find difference at=$&t_one
  meas tran d2 find difference at=$&t_two
  meas tran tie find v(cmp) at=$&t_tie
  if d1 eq sentinel
    let failed = 1
  end
  if d2 eq sentinel
    let failed = 1
  end
  if tie eq sentinel
    let failed = 1
  end
  let quiet1[k] = d1
  let quiet2[k] = d2
  let quiet_tie[k] = tie gt 0.6
  let k = k + 1
end
set quiet_plot = $curplot

* Busy supply
alterparam busy = 1
reset
let triples = 10
let t_stop = start + triples*triple
let sentinel = 1e30
tran 10p $&t_stop 0 20p
let difference = v(best) - v(present)
let supply = v(vdd) - v(vss)
let quiet1 = {$quiet_plot}.quiet1
let quiet2 = {$quiet_plot}.quiet2
let quiet_tie = {$quiet_plot}.quiet_tie
let failed = {$quiet_plot}.failed
let worst_mv = 0
let worst_phase = 0
let worst_one_mv = 0
let correct = 1
let ties_changed = 0
let k = 0
while k < triples
  let t_one = start + k*triple + code + (hold + 1)*cycle - 0.1e-9
  let t_two = t_one + code
  let t_tie = start + k*triple + 2*code - 0.1e-9
  let t_decide = start + (k + 1)*triple - 0.1e-9
  let d1 = sentinel
  let d2 = sentinel
  let tie = sentinel
  let decision = sentinel
  meas tran d1 find difference at=$&t_one
  meas tran d2 find difference at=$&t_two
  meas tran tie find v(cmp) at=$&t_tie
  meas tran decision find v(cmp) at=$&t_decide
  if d1 eq sentinel
    let failed = 1
  end
  if d2 eq sentinel
    let failed = 1
  end
  if tie eq sentinel
    let failed = 1
  end
  if decision eq sentinel
    let failed = 1
  end
  let e1 = abs(d1 - quiet1[k])*1000
  let e2 = abs(d2 - quiet2[k])*1000
  let tie_high = tie gt 0.6
  let tie_changed = tie_high ne quiet_tie[k]
  let phase_ns = k
  echo "phase $&phase_ns ns: code 1 error $&e1 mV, code 2 error $&e2 mV, tie changed $&tie_changed, code 2 decision $&decision V"
  if e1 gt worst_one_mv
    let worst_one_mv = e1
  end
  if e1 gt worst_mv
    let worst_mv = e1
    let worst_phase = phase_ns
  end
  if e2 gt worst_mv
    let worst_mv = e2
    let worst_phase = phase_ns
  end
  let ties_changed = ties_changed + tie_changed
  if decision gt 0.6
    let correct = 0
  end
  let k = k + 1
end

* Supply at the pins over the triples
let bottom = sentinel
let ball = sentinel
meas tran bottom min supply from=$&start to=$&t_stop
meas tran ball find v(xsupply.ball) at=$&start
if bottom eq sentinel
  let failed = 1
end
if ball eq sentinel
  let failed = 1
end
let droop_mv = (ball - bottom)*1000

if failed eq 0
  echo "busy_error_mv = $&worst_mv"
  echo "busy_error_code1_mv = $&worst_one_mv"
  echo "busy_worst_phase_ns = $&worst_phase"
  echo "busy_ties_changed = $&ties_changed"
  echo "busy_droop_mv = $&droop_mv"
  echo "busy_cmp_correct = $&correct"
else
  echo "Error: a measure of det_busy failed"
end
.endc

.end

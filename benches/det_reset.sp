* ------------------------------------------------------------------------------
* det_reset.sp - held level of a no-tone code after a strong one
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Timing as in det_hold. Codes 0 and 1 have no tone and hold on present, and
* code 1 gives the pedestal. Code 2 holds the strong tone on best and wins, so
* code 3, again with no tone, holds on present. The comparator loads the
* holds and strobes at hold + 1 of every code, as in the search.
*
* The strong tone is 0.24 V at the drain, twice the 0.12 V of -30 dBm, which is
* -24 dBm with the amplifier taken as linear. Compression only lowers it.

.param cycle    = 10n
.param enable   = 20n
.param wait     = 26
.param hold     = 5
.param span     = {(hold + 2)*cycle}
.param edge     = 100p

.param code0    = {enable + wait*cycle}
.param code1    = {code0 + span}
.param code2    = {code1 + span}
.param code3    = {code2 + span}
.param stop     = {code3 + span}

.param strong   = 0.24

.func ramp(t0)       {min(max((time - t0)/edge, 0), 1)}
.func window(t0, t1) {ramp(t0) - ramp(t1)}
.func reset(c)       {window(c, c + cycle)}
.func track(c)       {window(c, c + (hold + 0.5)*cycle)}
.func strobe(c)      {window(c + (hold + 1)*cycle, c + (hold + 1.5)*cycle)}

* ------------------------------------------------------------------------------
* Supply and tone
* ------------------------------------------------------------------------------

vdd        vdd 0          {vdd}
venvelope  envelope 0     pwl(0 0 {code2} 0 {code2+edge} {strong} {code3} {strong} {code3+edge} 0)
btone      tone 0         v = v(vdd) + v(envelope)*sin(2*pi*3.55e9*time)
rtank      tone drain     300

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

ven        en_src 0       pwl(0 0 {enable} 0 {enable+edge} {vdd})
brst       rst_src 0      v = {vdd}*(reset(code0) + reset(code1) + reset(code2) + reset(code3))
bpresent   present_src 0  v = {vdd}*(track(code0) + track(code1) + track(code3))
bbest      best_src 0     v = {vdd}*track(code2)
bclock     clock_src 0    v = {vdd}*(strobe(code0) + strobe(code1) + strobe(code2) + strobe(code3))

ren        en_src en_in            100
rrst       rst_src rst_in          100
rpresent   present_src present_in  100
rbest      best_src best_in        100
rclock     clock_src clock_in      100

xdrven     det_en en_in vdd 0                sg13g2_buf_2
xdrvrst    det_rst rst_in vdd 0              sg13g2_buf_2
xdrvpres   samp_present present_in vdd 0     sg13g2_buf_2
xdrvbest   samp_best best_in vdd 0           sg13g2_buf_2
xdrvclk    cmp_clk clock_in vdd 0            sg13g2_buf_2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdetector  drain level det_rst det_en vdd 0                        peak_detector
xhold      level present best samp_present samp_best vdd 0         hold_pair
xcompare   present best cmp_clk decision vdd 0                     strongarm
xdrvcmp    cmp decision vdd 0                                      sg13g2_buf_2

.save v(present) v(best)
.tran 10p {stop} 0 20p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Held levels are read 4 ns after the switch opens, as in det_hold.

.param read     = {(hold + 0.9)*cycle}

.meas tran pedestal    find v(present) at={code1+read}
.meas tran strong_held find v(best)    at={code2+read}
.meas tran after       find v(present) at={code3+read}

.meas tran reset_clear_mv  param='abs(after - pedestal)*1000'
.meas tran strong_level_mv param='(strong_held - pedestal)*1000'

.end

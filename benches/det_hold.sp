* ------------------------------------------------------------------------------
* det_hold.sp - detector, hold pair and comparator over seven codes
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* One cycle is 10 ns. Codes 0, 1 and 6 win and re-acquire the best capacitor
* (21 cycles), the others take 12 cycles. Code 0 holds the low tone from a
* fresh start and code 2 the same tone after the high one of code 1. Code 3
* repeats it after the supply step, code 4 has no tone, and codes 5 and 6 sit
* just under and over the best level of code 1.

.param cycle    = 10n
.param enable   = 20n
.param code0    = {enable + 32*cycle}
.param code1    = {code0 + 21*cycle}
.param code2    = {code1 + 21*cycle}
.param code3    = {code2 + 12*cycle}
.param code4    = {code3 + 12*cycle}
.param code5    = {code4 + 12*cycle}
.param code6    = {code5 + 12*cycle}
.param stop     = {code6 + 21*cycle}
.param edge     = 100p

* Tone amplitudes at the drain
.param low      = 0.12
.param high     = 0.16
.param step     = 0.002

* ------------------------------------------------------------------------------
* Supply and tone
* ------------------------------------------------------------------------------
* The supply rises 15 mV at the start of code 3. The tone rides on the supply
* as the drain does behind Ld.

vdd        vdd 0          pwl(0 {vdd} {code3} {vdd} {code3+edge} {vdd+0.015})

venvelope  envelope 0     pwl(0 {low}
+                         {code1} {low} {code1+edge} {high}
+                         {code2} {high} {code2+edge} {low}
+                         {code4} {low} {code4+edge} 0
+                         {code5} 0 {code5+edge} {high-step}
+                         {code6} {high-step} {code6+edge} {high+step})
btone      tone 0         v = v(vdd) + v(envelope)*sin(2*pi*3.55e9*time)
rtank      tone drain     300

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

ven        en_src 0       pwl(0 0 {enable} 0 {enable+edge} {vdd})

vrst       rst_src 0      pwl(0 0
+                         {code0} 0 {code0+edge} {vdd} {code0+cycle} {vdd} {code0+cycle+edge} 0
+                         {code0+11*cycle} 0 {code0+11*cycle+edge} {vdd} {code0+12*cycle} {vdd} {code0+12*cycle+edge} 0
+                         {code1} 0 {code1+edge} {vdd} {code1+cycle} {vdd} {code1+cycle+edge} 0
+                         {code1+11*cycle} 0 {code1+11*cycle+edge} {vdd} {code1+12*cycle} {vdd} {code1+12*cycle+edge} 0
+                         {code2} 0 {code2+edge} {vdd} {code2+cycle} {vdd} {code2+cycle+edge} 0
+                         {code3} 0 {code3+edge} {vdd} {code3+cycle} {vdd} {code3+cycle+edge} 0
+                         {code4} 0 {code4+edge} {vdd} {code4+cycle} {vdd} {code4+cycle+edge} 0
+                         {code5} 0 {code5+edge} {vdd} {code5+cycle} {vdd} {code5+cycle+edge} 0
+                         {code6} 0 {code6+edge} {vdd} {code6+cycle} {vdd} {code6+cycle+edge} 0
+                         {code6+11*cycle} 0 {code6+11*cycle+edge} {vdd} {code6+12*cycle} {vdd} {code6+12*cycle+edge} 0)

vpresent   present_src 0  pwl(0 0
+                         {code0} 0 {code0+edge} {vdd} {code0+9.5*cycle} {vdd} {code0+9.5*cycle+edge} 0
+                         {code1} 0 {code1+edge} {vdd} {code1+9.5*cycle} {vdd} {code1+9.5*cycle+edge} 0
+                         {code2} 0 {code2+edge} {vdd} {code2+9.5*cycle} {vdd} {code2+9.5*cycle+edge} 0
+                         {code3} 0 {code3+edge} {vdd} {code3+9.5*cycle} {vdd} {code3+9.5*cycle+edge} 0
+                         {code4} 0 {code4+edge} {vdd} {code4+9.5*cycle} {vdd} {code4+9.5*cycle+edge} 0
+                         {code5} 0 {code5+edge} {vdd} {code5+9.5*cycle} {vdd} {code5+9.5*cycle+edge} 0
+                         {code6} 0 {code6+edge} {vdd} {code6+9.5*cycle} {vdd} {code6+9.5*cycle+edge} 0)

vbest      best_src 0     pwl(0 0
+                         {code0+11*cycle} 0 {code0+11*cycle+edge} {vdd} {code0+20.5*cycle} {vdd} {code0+20.5*cycle+edge} 0
+                         {code1+11*cycle} 0 {code1+11*cycle+edge} {vdd} {code1+20.5*cycle} {vdd} {code1+20.5*cycle+edge} 0
+                         {code6+11*cycle} 0 {code6+11*cycle+edge} {vdd} {code6+20.5*cycle} {vdd} {code6+20.5*cycle+edge} 0)

vclock     clock_src 0    pwl(0 0
+                         {code0+10*cycle} 0 {code0+10*cycle+edge} {vdd} {code0+10.5*cycle} {vdd} {code0+10.5*cycle+edge} 0
+                         {code1+10*cycle} 0 {code1+10*cycle+edge} {vdd} {code1+10.5*cycle} {vdd} {code1+10.5*cycle+edge} 0
+                         {code2+10*cycle} 0 {code2+10*cycle+edge} {vdd} {code2+10.5*cycle} {vdd} {code2+10.5*cycle+edge} 0
+                         {code3+10*cycle} 0 {code3+10*cycle+edge} {vdd} {code3+10.5*cycle} {vdd} {code3+10.5*cycle+edge} 0
+                         {code4+10*cycle} 0 {code4+10*cycle+edge} {vdd} {code4+10.5*cycle} {vdd} {code4+10.5*cycle+edge} 0
+                         {code5+10*cycle} 0 {code5+10*cycle+edge} {vdd} {code5+10.5*cycle} {vdd} {code5+10.5*cycle+edge} 0
+                         {code6+10*cycle} 0 {code6+10*cycle+edge} {vdd} {code6+10.5*cycle} {vdd} {code6+10.5*cycle+edge} 0)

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

.save v(present) v(best) v(cmp) v(level)
.tran 10p {stop} 0 20p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Held levels are read 4 ns after the present switch opens, ahead of the
* comparator clock. Decisions are read 9 ns after the clock edge. The best
* capacitor holds from code 3 to code 6 (36 cycles) with no supply step, and
* its droop is scaled to the 96 cycles of a whole search.

.meas tran present0 find v(present) at={code0+9.9*cycle}
.meas tran present1 find v(present) at={code1+9.9*cycle}
.meas tran present2 find v(present) at={code2+9.9*cycle}
.meas tran present3 find v(present) at={code3+9.9*cycle}
.meas tran present4 find v(present) at={code4+9.9*cycle}
.meas tran present5 find v(present) at={code5+9.9*cycle}
.meas tran present6 find v(present) at={code6+9.9*cycle}
.meas tran best1    find v(best)    at={code1+20.9*cycle}
.meas tran best2    find v(best)    at={code2+9.9*cycle}
.meas tran best3    find v(best)    at={code3+9.9*cycle}
.meas tran best5    find v(best)    at={code5+9.9*cycle}
.meas tran best6    find v(best)    at={code6+9.9*cycle}
.meas tran decision1 find v(cmp)    at={code1+10.9*cycle}
.meas tran decision2 find v(cmp)    at={code2+10.9*cycle}
.meas tran decision3 find v(cmp)    at={code3+10.9*cycle}
.meas tran decision4 find v(cmp)    at={code4+10.9*cycle}
.meas tran decision5 find v(cmp)    at={code5+10.9*cycle}
.meas tran decision6 find v(cmp)    at={code6+10.9*cycle}

.meas tran held_error_mv   param='abs(present2 - present0)*1000'
.meas tran best_error_mv   param='abs(best1 - present1)*1000'
.meas tran supply_shift_mv param='abs(present3 - present2)*1000'
.meas tran best_supply_mv  param='abs(best3 - best2)*1000'
.meas tran droop_96_mv     param='abs(best6 - best3)*1000*96/36'
.meas tran level_mv        param='(present3 - present4)*1000'
.meas tran overdrive_low_mv  param='(present5 - best5)*1000'
.meas tran overdrive_high_mv param='(present6 - best5)*1000'
.meas tran cmp_correct     param='(decision1 > vdd/2) * (decision2 < vdd/2) * (decision3 < vdd/2) * (decision4 < vdd/2) * (decision5 < vdd/2) * (decision6 > vdd/2)'

.end

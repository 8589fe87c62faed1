* ------------------------------------------------------------------------------
* det_hold.sp - detector, hold pair and comparator over the search sequence
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* One cycle is 10 ns and every code takes hold + 2 cycles. The capacitor that
* does not hold the best level (X) tracks from the code's first edge and opens
* at hold + 0.5. Codes 0, 1 and 6 win, so X is present for codes 0 and 2 to 6
* and best for codes 1 and 7. Code 0 holds the low tone from a fresh start
* and code 2 the same tone after the high one of code 1. Code 3 repeats it
* after the supply step, code 4 has no tone, codes 5 and 6 sit just under and
* over the best level of code 1, and code 7 holds the tone of code 6 on the
* other capacitor.
*
* Eight settle codes on present follow, each after a code of a higher tone or
* of no tone: the low tone and one step above it, held at hold and again at
* long. The tone's period does not divide the cycle, so a capacitor samples
* what is left of the follower's ripple at a phase that flips every cycle.
* Every settle code therefore opens an even number of cycles after the others.

.param cycle    = 10n
.param enable   = 20n
.param wait     = 26
.param hold     = 5
.param long     = 21
.param span     = {(hold + 2)*cycle}
.param spanl    = {(long + 2)*cycle}
.param edge     = 100p

.param code0    = {enable + wait*cycle}
.param code1    = {code0 + span}
.param code2    = {code1 + span}
.param code3    = {code2 + span}
.param code4    = {code3 + span}
.param code5    = {code4 + span}
.param code6    = {code5 + span}
.param code7    = {code6 + span}

.param short0   = {code7 + span}
.param short1   = {short0 + span}
.param short2   = {short1 + span}
.param short3   = {short2 + span}
.param short4   = {short3 + span}
.param short5   = {short4 + span}
.param short6   = {short5 + span}
.param short7   = {short6 + span}

.param long0    = {short7 + span}
.param long1    = {long0 + span}
.param long2    = {long1 + spanl}
.param long3    = {long2 + span}
.param long4    = {long3 + spanl}
.param long5    = {long4 + span}
.param long6    = {long5 + spanl}
.param long7    = {long6 + span}
.param stop     = {long7 + spanl}

* Tone amplitudes at the drain
.param low      = 0.12
.param high     = 0.16
.param step     = 0.002

* Control windows
.func ramp(t0)       {min(max((time - t0)/edge, 0), 1)}
.func window(t0, t1) {ramp(t0) - ramp(t1)}
.func reset(c)       {window(c, c + cycle)}
.func track(c)       {window(c, c + (hold + 0.5)*cycle)}
.func strobe(c)      {window(c + (hold + 1)*cycle, c + (hold + 1.5)*cycle)}
.func trackl(c)      {window(c, c + (long + 0.5)*cycle)}
.func strobel(c)     {window(c + (long + 1)*cycle, c + (long + 1.5)*cycle)}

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
+                         {code6} {high-step} {code6+edge} {high+step}
+                         {short0} {high+step} {short0+edge} {high}
+                         {short1} {high} {short1+edge} {low}
+                         {short2} {low} {short2+edge} {high}
+                         {short3} {high} {short3+edge} {low+step}
+                         {short4} {low+step} {short4+edge} 0
+                         {short5} 0 {short5+edge} {low}
+                         {short6} {low} {short6+edge} 0
+                         {short7} 0 {short7+edge} {low+step}
+                         {long0} {low+step} {long0+edge} {high}
+                         {long1} {high} {long1+edge} {low}
+                         {long2} {low} {long2+edge} {high}
+                         {long3} {high} {long3+edge} {low+step}
+                         {long4} {low+step} {long4+edge} 0
+                         {long5} 0 {long5+edge} {low}
+                         {long6} {low} {long6+edge} 0
+                         {long7} 0 {long7+edge} {low+step})
btone      tone 0         v = v(vdd) + v(envelope)*sin(2*pi*3.55e9*time)
rtank      tone drain     300

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

ven        en_src 0       pwl(0 0 {enable} 0 {enable+edge} {vdd})

brst       rst_src 0      v = {vdd}*(reset(code0) + reset(code1) + reset(code2) + reset(code3)
+                         + reset(code4) + reset(code5) + reset(code6) + reset(code7)
+                         + reset(short0) + reset(short1) + reset(short2) + reset(short3)
+                         + reset(short4) + reset(short5) + reset(short6) + reset(short7)
+                         + reset(long0) + reset(long1) + reset(long2) + reset(long3)
+                         + reset(long4) + reset(long5) + reset(long6) + reset(long7))

bpresent   present_src 0  v = {vdd}*(track(code0) + track(code2) + track(code3) + track(code4)
+                         + track(code5) + track(code6)
+                         + track(short0) + track(short1) + track(short2) + track(short3)
+                         + track(short4) + track(short5) + track(short6) + track(short7)
+                         + track(long0) + trackl(long1) + track(long2) + trackl(long3)
+                         + track(long4) + trackl(long5) + track(long6) + trackl(long7))

bbest      best_src 0     v = {vdd}*(track(code1) + track(code7))

bclock     clock_src 0    v = {vdd}*(strobe(code0) + strobe(code1) + strobe(code2) + strobe(code3)
+                         + strobe(code4) + strobe(code5) + strobe(code6) + strobe(code7)
+                         + strobe(short0) + strobe(short1) + strobe(short2) + strobe(short3)
+                         + strobe(short4) + strobe(short5) + strobe(short6) + strobe(short7)
+                         + strobe(long0) + strobel(long1) + strobe(long2) + strobel(long3)
+                         + strobe(long4) + strobel(long5) + strobe(long6) + strobel(long7))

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

.save v(present) v(best) v(cmp)
.tran 10p {stop} 0 20p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Held levels are read 4 ns after X opens, ahead of the comparator clock, and
* decisions 9 ns after the clock edge. The best capacitor holds from code 3 to
* code 6 (21 cycles) with no supply step, and its droop is scaled to 96 cycles,
* which is longer than any hold of a search.

.param read     = {(hold + 0.9)*cycle}
.param readl    = {(long + 0.9)*cycle}
.param decide   = {(hold + 1.9)*cycle}

.meas tran present0 find v(present) at={code0+read}
.meas tran present2 find v(present) at={code2+read}
.meas tran present3 find v(present) at={code3+read}
.meas tran present4 find v(present) at={code4+read}
.meas tran present5 find v(present) at={code5+read}
.meas tran present6 find v(present) at={code6+read}
.meas tran best1    find v(best)    at={code1+read}
.meas tran best2    find v(best)    at={code2+read}
.meas tran best3    find v(best)    at={code3+read}
.meas tran best5    find v(best)    at={code5+read}
.meas tran best6    find v(best)    at={code6+read}
.meas tran best7    find v(best)    at={code7+read}
.meas tran decision1 find v(cmp)    at={code1+decide}
.meas tran decision2 find v(cmp)    at={code2+decide}
.meas tran decision3 find v(cmp)    at={code3+decide}
.meas tran decision4 find v(cmp)    at={code4+decide}
.meas tran decision5 find v(cmp)    at={code5+decide}
.meas tran decision6 find v(cmp)    at={code6+decide}

.meas tran higher_low   find v(present) at={short1+read}
.meas tran higher_step  find v(present) at={short3+read}
.meas tran none_low     find v(present) at={short5+read}
.meas tran none_step    find v(present) at={short7+read}
.meas tran higher_lowl  find v(present) at={long1+readl}
.meas tran higher_stepl find v(present) at={long3+readl}
.meas tran none_lowl    find v(present) at={long5+readl}
.meas tran none_stepl   find v(present) at={long7+readl}

.meas tran held_error_mv   param='abs(present2 - present0)*1000'
.meas tran best_error_mv   param='abs(best7 - present6)*1000'
.meas tran supply_shift_mv param='abs(present3 - present2)*1000'
.meas tran best_supply_mv  param='abs(best3 - best2)*1000'
.meas tran droop_96_mv     param='abs(best6 - best3)*1000*96/21'
.meas tran level_mv        param='(present3 - present4)*1000'
.meas tran overdrive_low_mv  param='(present5 - best5)*1000'
.meas tran overdrive_high_mv param='(present6 - best5)*1000'
.meas tran tone_step_mv    param='(present6 - present5)*1000/2'
.meas tran cmp_correct     param='(decision1 < vdd/2) * (decision2 < vdd/2) * (decision3 < vdd/2) * (decision4 < vdd/2) * (decision5 < vdd/2) * (decision6 > vdd/2)'

* Held difference for one step of tone, short against long hold
.meas tran step_higher_mv  param='(higher_step - higher_low)*1000'
.meas tran step_none_mv    param='(none_step - none_low)*1000'
.meas tran step_higherl_mv param='(higher_stepl - higher_lowl)*1000'
.meas tran step_nonel_mv   param='(none_stepl - none_lowl)*1000'
.meas tran settle_error_mv param='max(abs(step_higher_mv - step_higherl_mv), abs(step_none_mv - step_nonel_mv))'

.end

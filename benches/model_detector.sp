* ------------------------------------------------------------------------------
* model_detector.sp - held level against drain amplitude, and the best error
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, the parameters
* drain_dc, tank_r, tank_l, tank_c, and current1 to current7 with
* on_present1 to on_present7 (1 or 0), the detector's copy with its bias
* nets pinned, the lines of crux_tune that place it and the hold pair, and
* the comparator's input load ahead of this body. The detector starts
* enabled, and each segment runs one code of the search on the capacitor
* that the runner picks: reset with the capacitor joined at edge 0,
* released at 1, held at 5.5 and read at 5.9 cycles.
*
* Each segment is 6 cycles, exactly 213 periods of the tone, so every hold
* opens at the same phase of it. The held level follows that phase by about
* 0.1 mV either way at tt and 0.17 mV at ff_hot, and the search's 7-cycle
* codes alternate it.

.param cycle    = 10n
.param edge     = 100p
.param segment  = {6*cycle}
.param start1   = 2n
.param start2   = {start1 + segment}
.param start3   = {start2 + segment}
.param start4   = {start3 + segment}
.param start5   = {start4 + segment}
.param start6   = {start5 + segment}
.param start7   = {start6 + segment}
.param stop     = {start7 + segment}
.param on_best1 = {1 - on_present1}
.param on_best2 = {1 - on_present2}
.param on_best3 = {1 - on_present3}
.param on_best4 = {1 - on_present4}
.param on_best5 = {1 - on_present5}
.param on_best6 = {1 - on_present6}
.param on_best7 = {1 - on_present7}

* ------------------------------------------------------------------------------
* Tone at the drain
* ------------------------------------------------------------------------------
* The drain is fed as in the circuit, through a parallel tank with the
* model's drain admittance at 3.55 GHz, and the tone is a current across it.
* The detector's load and its reset kickback therefore move the drain. The
* drain's amplitude is taken from the in-phase and quadrature integrals over
* the 142 periods (40 ns) before each hold, for the record. The largest step
* is 10 ps, as in the whole-circuit transient: at 20 ps the held level came
* out 5 mV lower at tt.

vdd        vdd 0          {vdd}
vvss       vss 0          0
vsupply    drain_supply 0 {drain_dc}
ltank      drain_supply drain {tank_l}
rtank      drain_supply drain {tank_r}
ctank      drain 0        {tank_c}

venvelope  envelope 0     pwl(0 0
+                         {start1} 0          {start1+edge} {current1}
+                         {start2} {current1} {start2+edge} {current2}
+                         {start3} {current2} {start3+edge} {current3}
+                         {start4} {current3} {start4+edge} {current4}
+                         {start5} {current4} {start5+edge} {current5}
+                         {start6} {current5} {start6+edge} {current6}
+                         {start7} {current6} {start7+edge} {current7})
btone      drain_supply drain i = v(envelope) * sin(2 * pi * 3.55e9 * time)
bphase     phase 0        v = (v(drain) - {drain_dc}) * sin(2 * pi * 3.55e9 * time)
bquadrature quadrature 0  v = (v(drain) - {drain_dc}) * cos(2 * pi * 3.55e9 * time)

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* det_en stays high for the whole run, and every control reaches the
* detector and the hold pair through its stdcell driver as in the circuit.
* The runner places a copy of the detector whose bias generator and enable
* inverter are left out, with vp, vref and en_b pinned at their voltages in
* the pedestal run. The comparator is idle with its clock low, so it loads
* the holds through its input devices alone, with its inner nets pinned in
* the same way. At tt the held levels came within 0.08 mV of the whole
* detector, and the run took 19% less CPU time (design notes 1.66).

rdeten     vdd det_en_in      100
xdrven     detector_enable det_en_in vdd vss     sg13g2_buf_2

vreset     reset_source 0 pwl(0 0
+                         {start1} 0 {start1+edge} {vdd} {start1+cycle} {vdd} {start1+cycle+edge} 0
+                         {start2} 0 {start2+edge} {vdd} {start2+cycle} {vdd} {start2+cycle+edge} 0
+                         {start3} 0 {start3+edge} {vdd} {start3+cycle} {vdd} {start3+cycle+edge} 0
+                         {start4} 0 {start4+edge} {vdd} {start4+cycle} {vdd} {start4+cycle+edge} 0
+                         {start5} 0 {start5+edge} {vdd} {start5+cycle} {vdd} {start5+cycle+edge} 0
+                         {start6} 0 {start6+edge} {vdd} {start6+cycle} {vdd} {start6+cycle+edge} 0
+                         {start7} 0 {start7+edge} {vdd} {start7+cycle} {vdd} {start7+cycle+edge} 0)

vpresent   present_source 0 pwl(0 0
+                         {start1} 0 {start1+edge} {vdd*on_present1} {start1+5.5*cycle} {vdd*on_present1} {start1+5.5*cycle+edge} 0
+                         {start2} 0 {start2+edge} {vdd*on_present2} {start2+5.5*cycle} {vdd*on_present2} {start2+5.5*cycle+edge} 0
+                         {start3} 0 {start3+edge} {vdd*on_present3} {start3+5.5*cycle} {vdd*on_present3} {start3+5.5*cycle+edge} 0
+                         {start4} 0 {start4+edge} {vdd*on_present4} {start4+5.5*cycle} {vdd*on_present4} {start4+5.5*cycle+edge} 0
+                         {start5} 0 {start5+edge} {vdd*on_present5} {start5+5.5*cycle} {vdd*on_present5} {start5+5.5*cycle+edge} 0
+                         {start6} 0 {start6+edge} {vdd*on_present6} {start6+5.5*cycle} {vdd*on_present6} {start6+5.5*cycle+edge} 0
+                         {start7} 0 {start7+edge} {vdd*on_present7} {start7+5.5*cycle} {vdd*on_present7} {start7+5.5*cycle+edge} 0)

vbest      best_source 0  pwl(0 0
+                         {start1} 0 {start1+edge} {vdd*on_best1} {start1+5.5*cycle} {vdd*on_best1} {start1+5.5*cycle+edge} 0
+                         {start2} 0 {start2+edge} {vdd*on_best2} {start2+5.5*cycle} {vdd*on_best2} {start2+5.5*cycle+edge} 0
+                         {start3} 0 {start3+edge} {vdd*on_best3} {start3+5.5*cycle} {vdd*on_best3} {start3+5.5*cycle+edge} 0
+                         {start4} 0 {start4+edge} {vdd*on_best4} {start4+5.5*cycle} {vdd*on_best4} {start4+5.5*cycle+edge} 0
+                         {start5} 0 {start5+edge} {vdd*on_best5} {start5+5.5*cycle} {vdd*on_best5} {start5+5.5*cycle+edge} 0
+                         {start6} 0 {start6+edge} {vdd*on_best6} {start6+5.5*cycle} {vdd*on_best6} {start6+5.5*cycle+edge} 0
+                         {start7} 0 {start7+edge} {vdd*on_best7} {start7+5.5*cycle} {vdd*on_best7} {start7+5.5*cycle+edge} 0)

rreset     reset_source reset_in      100
rpresent   present_source present_in  100
rbest      best_source best_in        100
xdrvrst    detector_reset reset_in vdd vss       sg13g2_buf_2
xdrvpres   sample_present present_in vdd vss     sg13g2_buf_2
xdrvbest   sample_best best_in vdd vss           sg13g2_buf_2

.save v(present) v(best) v(phase) v(quadrature)
.tran 10p {stop} 0 10p

.meas tran present1    find v(present) at={start1+5.9*cycle}
.meas tran best1       find v(best)    at={start1+5.9*cycle}
.meas tran present2    find v(present) at={start2+5.9*cycle}
.meas tran best2       find v(best)    at={start2+5.9*cycle}
.meas tran present3    find v(present) at={start3+5.9*cycle}
.meas tran best3       find v(best)    at={start3+5.9*cycle}
.meas tran present4    find v(present) at={start4+5.9*cycle}
.meas tran best4       find v(best)    at={start4+5.9*cycle}
.meas tran present5    find v(present) at={start5+5.9*cycle}
.meas tran best5       find v(best)    at={start5+5.9*cycle}
.meas tran present6    find v(present) at={start6+5.9*cycle}
.meas tran best6       find v(best)    at={start6+5.9*cycle}
.meas tran present7    find v(present) at={start7+5.9*cycle}
.meas tran best7       find v(best)    at={start7+5.9*cycle}

* Drain amplitude at the tone, 2/T times the magnitude of the two integrals
.meas tran phase1      integ v(phase)      from={start1+1.4*cycle} to={start1+5.4*cycle}
.meas tran quadrature1 integ v(quadrature) from={start1+1.4*cycle} to={start1+5.4*cycle}
.meas tran phase2      integ v(phase)      from={start2+1.4*cycle} to={start2+5.4*cycle}
.meas tran quadrature2 integ v(quadrature) from={start2+1.4*cycle} to={start2+5.4*cycle}
.meas tran phase3      integ v(phase)      from={start3+1.4*cycle} to={start3+5.4*cycle}
.meas tran quadrature3 integ v(quadrature) from={start3+1.4*cycle} to={start3+5.4*cycle}
.meas tran phase4      integ v(phase)      from={start4+1.4*cycle} to={start4+5.4*cycle}
.meas tran quadrature4 integ v(quadrature) from={start4+1.4*cycle} to={start4+5.4*cycle}
.meas tran phase5      integ v(phase)      from={start5+1.4*cycle} to={start5+5.4*cycle}
.meas tran quadrature5 integ v(quadrature) from={start5+1.4*cycle} to={start5+5.4*cycle}
.meas tran phase6      integ v(phase)      from={start6+1.4*cycle} to={start6+5.4*cycle}
.meas tran quadrature6 integ v(quadrature) from={start6+1.4*cycle} to={start6+5.4*cycle}
.meas tran phase7      integ v(phase)      from={start7+1.4*cycle} to={start7+5.4*cycle}
.meas tran quadrature7 integ v(quadrature) from={start7+1.4*cycle} to={start7+5.4*cycle}

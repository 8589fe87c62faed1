* ------------------------------------------------------------------------------
* model_pedestal.sp - held level of the detector with no tone
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, the parameters
* drain_dc, tank_r, tank_l and tank_c, and the lines of crux_tune that place
* the detector, the hold pair and the comparator ahead of this body, and
* measures of the comparator's inner nets that its input devices reach and
* of the detector's bias nets, which model_detector.sp pins. One
* code of the search runs with no tone, the drain fed through the same tank
* as in model_detector.sp: reset with the present capacitor joined at edge
* 0, released at 1, present held at 5.5 and read at 5.9 cycles. With no tone
* the largest step can be 200 ps: at 10 ps the pedestal moved by less than
* 1 uV at tt.

.param cycle    = 10n
.param edge     = 100p
.param start    = {cycle}
.param stop     = {start + 6*cycle}

vdd        vdd 0          {vdd}
vvss       vss 0          0
vsupply    drain_supply 0 {drain_dc}
ltank      drain_supply drain {tank_l}
rtank      drain_supply drain {tank_r}
ctank      drain 0        {tank_c}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

rdeten     vdd det_en_in      100
xdrven     detector_enable det_en_in vdd vss     sg13g2_buf_2

vreset     reset_source 0   pwl(0 0 {start} 0 {start+edge} {vdd} {start+cycle} {vdd} {start+cycle+edge} 0)
vpresent   present_source 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+5.5*cycle} {vdd} {start+5.5*cycle+edge} 0)
rbest      best_in 0        100

rreset     reset_source reset_in      100
rpresent   present_source present_in  100
xdrvrst    detector_reset reset_in vdd vss       sg13g2_buf_2
xdrvpres   sample_present present_in vdd vss     sg13g2_buf_2
xdrvbest   sample_best best_in vdd vss           sg13g2_buf_2

* The comparator loads the hold pair as in the circuit, idle with its clock
* low.
rclock     clock_in 0     100
xdrvclk    compare_clock clock_in vdd vss        sg13g2_buf_2
xdrvcmp    cmp decision vdd vss                  sg13g2_buf_2

.save v(present)
.tran 10p {stop} 0 200p

.meas tran pedestal   find v(present) at={start+5.9*cycle}

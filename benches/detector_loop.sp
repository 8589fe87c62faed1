* ------------------------------------------------------------------------------
* detector_loop.sp - loop gain of the detector's clamp supply
* ------------------------------------------------------------------------------

.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice

* ------------------------------------------------------------------------------
* Supply, drain and controls
* ------------------------------------------------------------------------------
* The detector is enabled and out of reset, and the present capacitor tracks,
* which is the heaviest load on the follower.

vdd        vdd 0              {vdd}
rtank      vdd drain          300

venable    enable_source 0    {vdd}
vreset     reset_source 0     0
vpresent   present_source 0   {vdd}
vbest      best_source 0      0
vclock     clock_source 0     0
renable    enable_source en_in       100
rreset     reset_source rst_in       100
rpresent   present_source present_in 100
rbest      best_source best_in       100
rclock     clock_source clock_in     100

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

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The source across R5 sets the step from the replica output vr to the
* amplifier input sense, so it acts as a series injection and R5 only carries
* its current. M11's gate is a few femtofarads against the replica follower's
* low output impedance, so the voltage ratio alone gives the loop gain.

vinject    xdetector.sense xdetector.vr dc 0 ac 1

.control
ac dec 40 1e3 100e9
let loop = -v(xdetector.vr) / v(xdetector.sense)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi

meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
meas ac flip_hz when loop_phase=-180 fall=1
meas ac flip_db find loop_db when loop_phase=-180 fall=1
meas ac dc_gain_db find loop_db at=1e3

let phase_margin = 180 + unity_phase
let gain_margin = -flip_db
let unity_mhz = unity_hz / 1e6
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"
echo "gain_margin_db = $&gain_margin"
.endc

.end

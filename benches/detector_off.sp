* ------------------------------------------------------------------------------
* detector_off.sp - tank load of the detector, enabled against off
* ------------------------------------------------------------------------------

.include ../netlist/crux_tune.spice
.include ../netlist/board.spice

.param code_value = 3
.param enable     = 1
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

vdd        vdd 0              {vdd}
iref       vdd iref           100u

vtone      tone 0             dc 0 ac 1
rtone      tone feed          50
xlg        feed rfin          input_coil
rload      rfout 0            50

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Enabled means biased and out of reset, with both hold switches open.

vcode0     code0_source 0     {vdd * bit0}
vcode1     code1_source 0     {vdd * bit1}
vcode2     code2_source 0     {vdd * bit2}
venable    enable_source 0    {vdd * enable}
rcode0     code0_source code0 1k
rcode1     code1_source code1 1k
rcode2     code2_source code2 1k
renable    enable_source det_en 1k
rlow2      det_rst 0          1k
rlow3      samp_present 0     1k
rlow4      samp_best 0        1k
rlow5      cmp_clk 0          1k

xdut       rfin rfout iref code0 code1 code2 det_en det_rst samp_present samp_best
+          cmp_clk cmp vdd 0 crux_tune

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* The drain's peak is found where the slope of its magnitude crosses zero, on
* a 2 MHz grid, because the loaded tank's top is broad and flat.

.control

* Enabled at code 3
alterparam code_value = 3
alterparam enable = 1
reset
ac lin 1251 2.5e9 5e9
let drain_db = vdb(xdut.drain)
let drain_slope = deriv(drain_db)
meas ac peak_on when drain_slope=0 fall=1
meas ac s21_on find vdb(rfout) at=3.55e9
set peak_on = $&peak_on
set s21_on = $&s21_on
destroy all

* Off at code 3
alterparam code_value = 3
alterparam enable = 0
reset
ac lin 1251 2.5e9 5e9
let drain_db = vdb(xdut.drain)
let drain_slope = deriv(drain_db)
meas ac peak_off when drain_slope=0 fall=1
meas ac s21_off find vdb(rfout) at=3.55e9
set peak_off = $&peak_off
set s21_off = $&s21_off
destroy all

* Off at code 4
alterparam code_value = 4
alterparam enable = 0
reset
ac lin 1251 2.5e9 5e9
let drain_db = vdb(xdut.drain)
let drain_slope = deriv(drain_db)
meas ac peak_next when drain_slope=0 fall=1
set peak_next = $&peak_next
destroy all

* Figures
* vdb(rfout) is S21 less 6.02 dB, since the source drives through 50 ohm.
let s21_on_db = $s21_on + 6.0206
let s21_off_db = $s21_off + 6.0206
let s21_lost = abs($s21_on - $s21_off)
let peak_step = abs($peak_off - $peak_next)
let tank_shift = abs($peak_on - $peak_off) / peak_step
let peak_on_ghz = $peak_on / 1e9
let peak_off_ghz = $peak_off / 1e9
let peak_step_mhz = peak_step / 1e6
echo "s21_on_db = $&s21_on_db"
echo "s21_off_db = $&s21_off_db"
echo "peak_on_ghz = $&peak_on_ghz"
echo "peak_off_ghz = $&peak_off_ghz"
echo "peak_step_mhz = $&peak_step_mhz"
echo "s21_lost_db = $&s21_lost"
echo "tank_shift_lsb = $&tank_shift"
.endc

.end

* ------------------------------------------------------------------------------
* calibration_ac.sp - gain of every code in the state after calibration
* ------------------------------------------------------------------------------
* The runner benches/calibration.py puts the models, cells and netlists ahead
* of this body.

.param code_value = 0
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}
.param detector_on = 0

vsupply    vdd_pin 0          {vdd}
iref       vdd_pin iref       100u

* Port 1 and load
vtone      tone 0             dc 0 ac 1
rtone      tone rf_feed       50
xlg        rf_feed rfin       input_coil
rload      rfout 0            50

* Controls held as the search leaves them
vcode0     code0_source 0     {vdd * bit0}
vcode1     code1_source 0     {vdd * bit1}
vcode2     code2_source 0     {vdd * bit2}
rcode0     code0_source code0 1k
rcode1     code1_source code1 1k
rcode2     code2_source code2 1k
vdeten     det_en_source 0    {vdd * detector_on}
rdeten     det_en_source det_en 1k
rlow2      det_rst 0          1k
rlow3      samp_present 0     1k
rlow4      samp_best 0        1k
rlow5      cmp_clk 0          1k

xcore      rfin rfout iref code0 code1 code2 det_en det_rst samp_present samp_best
+ cmp_clk cmp vdd_pin 0 crux_tune

.control
* Detector off as calibration leaves it, then on as the search sees the tank
foreach state 0 1
  alterparam detector_on = $state
  foreach code 0 1 2 3 4 5 6 7
    alterparam code_value = $code
    reset
    ac lin 1 3.55e9 3.55e9
    let gain = 2 * mag(v(rfout))
    let drain = mag(v(xcore.drain))
    echo "ac_row_$state $code $&gain $&drain"
    destroy
  end
end
.endc

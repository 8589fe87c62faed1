* ------------------------------------------------------------------------------
* iip3.sp - two-tone intermodulation at the best code
* ------------------------------------------------------------------------------

.include ../netlist/crux_tune.spice
.include ../netlist/board.spice

.param code_value = 0
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}

* Each tone is -35 dBm available from 50 ohm, so the open-circuit amplitude is
* sqrt(8 * 50 * 10^(-6.5)) V.
.param tone_volts = 11.247e-3

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vdd        vdd 0              {vdd}
iref       vdd iref           100u

* ------------------------------------------------------------------------------
* Two tones, 3.525 and 3.575 GHz
* ------------------------------------------------------------------------------

vtone1     tone1 0            dc 0 ac 1 sin(0 {tone_volts} 3.525e9 0)
vtone2     tone2 tone1        dc 0 sin(0 {tone_volts} 3.575e9 0)
rtone      tone2 feed         50
xlg        feed rfin          input_coil
rload      rfout 0            50

* ------------------------------------------------------------------------------
* Controls held as the search leaves them
* ------------------------------------------------------------------------------

vcode0     code0_source 0     {vdd * bit0}
vcode1     code1_source 0     {vdd * bit1}
vcode2     code2_source 0     {vdd * bit2}
rcode0     code0_source code0 1k
rcode1     code1_source code1 1k
rcode2     code2_source code2 1k
rlow1      det_en 0           1k
rlow2      det_rst 0          1k
rlow3      samp_present 0     1k
rlow4      samp_best 0        1k
rlow5      cmp_clk 0          1k

xdut       rfin rfout iref code0 code1 code2 det_en det_rst samp_present samp_best
+          cmp_clk cmp vdd 0 crux_tune

.save v(rfout)

.control
set wr_singlescale
set wr_vecnames

* Best code from the gain at 3.55 GHz
* A tie keeps the lower code.
set best_gain = 0
set best_code = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset
  ac lin 1 3.55e9 3.55e9
  let gain = 2 * mag(v(rfout))
  if gain > $best_gain
    set best_gain = "$&gain"
    set best_code = $code
  end
  destroy all
end
echo "best_code = $best_code"

* Two tones
* The tones repeat every 40 ns (25 MHz, the largest common divisor), so 41 ns
* are kept after 20 ns of settling. The record must reach one whole period.
alterparam code_value = $best_code
reset
tran 2p 61n 20n 2p
let v_out = v(rfout)
wrdata iip3_tran.txt v_out
.endc

.end

* ------------------------------------------------------------------------------
* ripple.sp - supply ripple reaching the output at every code
* ------------------------------------------------------------------------------

.include ../netlist/crux_tune.spice
.include ../netlist/board.spice

.param code_value = 0
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The ripple is fed through the supply source and measured at the vdd pin.

vdd        supply 0           dc {vdd} ac 0
rsupply    supply vdd         0.1
iref       vdd iref           100u

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

vtone      tone 0             dc 0 ac 1
rtone      tone feed          50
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

.control
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset

  * Signal gain
  ac lin 1 3.55e9 3.55e9
  let s21_mag = 2 * mag(v(rfout))
  wrdata ripple_s21_{$code}.txt s21_mag

  * Supply to output, 100 MHz to 1 GHz in 100 MHz steps
  alter vtone acmag = 0
  alter vdd acmag = 1
  ac lin 10 0.1e9 1e9
  let supply_gain = mag(v(rfout) / v(vdd))
  wrdata ripple_supply_{$code}.txt supply_gain
  destroy all
end
.endc

.end

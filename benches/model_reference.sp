* ------------------------------------------------------------------------------
* model_reference.sp - crux_tune in the band at every code, transistors
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, crux_tune and Lg ahead
* of this body. The ports, the noise source and the held controls are those
* of the rf bench.

.param code_value = 0
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}

vdd        vdd 0              {vdd}
iref       vdd iref           100u

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* rsource is 1 mohm for the sp analysis and 50 ohm for .noise, where the
* port's own resistance, which is noiseless, is cut to 1 mohm. ngspice 45
* reads a resistor's temp= relative to tnom (27 C), so temp=-10.15 holds the
* source at 290 K at every corner.

vport1     port1 0            dc 0 ac 1 portnum 1 z0 50
rsource    port1 feed         1m temp=-10.15
xlg        feed rfin          input_coil
vport2     rfout 0            dc 0 ac 0 portnum 2 z0 50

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
  sp lin 11 3.3e9 3.8e9
  wrdata model_reference_{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2

  alter vport1 z0 = 1m
  alter rsource resistance = 50
  noise v(rfout) vport1 lin 1 3.55e9 3.55e9
  wrdata model_reference_noise_{$code}.txt inoise_spectrum
  destroy all
end
.endc

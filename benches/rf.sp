* ------------------------------------------------------------------------------
* rf.sp - S-parameters, noise and M1 bias at every code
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

vdd        vdd 0              {vdd}
iref       vdd iref           100u

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* A port source holds its own 50 ohm, which is noiseless in .noise. rsource is
* therefore 1 mohm for the sp analysis and 50 ohm at 290 K for .noise, where
* the port's own resistance is cut to 1 mohm. Port 2 is the noiseless load.
* ngspice 45 reads a resistor's temp= relative to tnom (27 C) and not to the
* circuit, so temp=-10.15 holds rsource at 290 K at every corner. The unit
* test of the noise source runs this line alone at -20, 27 and 85 C.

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

* ------------------------------------------------------------------------------
* Extra load on M1's gate
* ------------------------------------------------------------------------------
* A kit wire load reaches into the extracted core by the gate's net name. It
* is negligible in the main sweep and 30 fF in the last one, on top of the
* drawn gate wiring. A misspelt name leaves the load on a floating node,
* which stops the operating point.

.param gate_extra = 1e-18
xgate      xdut.xrf.x1_g 0     cparasitic C={gate_extra}

.control
set wr_singlescale
set wr_vecnames

* M1 bias
* All of the M1 drain current leaves through Ls, and the coil's inductor
* carries it alone.
op
let m1_current = @l.xdut.xls.lcoil[i]
wrdata rf_bias.txt m1_current

* Every code
foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset

  sp lin 1991 0.1e9 20e9
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s12_re = real(S_1_2)
  let s12_im = imag(S_1_2)
  let s22_re = real(S_2_2)
  let s22_im = imag(S_2_2)
  wrdata rf_sp_{$code}.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

  alter vport1 z0 = 1m
  alter rsource resistance = 50
  noise v(rfout) vport1 lin 11 3.3e9 3.8e9
  setplot previous
  wrdata rf_noise_{$code}.txt inoise_spectrum
  destroy all
end

* Every code with 30 fF more on the gate
alterparam gate_extra = 30e-15
foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset

  sp lin 51 3.3e9 3.8e9
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  wrdata rf_gate30_{$code}.txt s11_re s11_im
  destroy all
end
.endc

.end

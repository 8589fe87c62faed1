* ------------------------------------------------------------------------------
* model_core.sp - rf_core at its own ports for every code
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, the parameters src_ohm
* and drain_ohm (the DC resistance of Ls and Ld) and the line of crux_tune
* that places rf_core ahead of this body.

.param code_value = 0
.param bit0 = {code_value - 2 * floor(code_value / 2)}
.param bit1 = {floor(code_value / 2) - 2 * floor(code_value / 4)}
.param bit2 = {floor(code_value / 4)}

* ------------------------------------------------------------------------------
* Supply, reference and bank drivers
* ------------------------------------------------------------------------------

vdd        vdd 0              {vdd}
vvss       vss 0              0
iref       vdd iref           100u

vcode0     code0_source 0     {vdd * bit0}
vcode1     code1_source 0     {vdd * bit1}
vcode2     code2_source 0     {vdd * bit2}
rcode0     code0_source code0 1k
rcode1     code1_source code1 1k
rcode2     code2_source code2 1k
xdrv0      bank0 code0 vdd vss sg13g2_buf_2
xdrv1      bank1 code1 vdd vss sg13g2_buf_2
xdrv2      bank2 code2 vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* src and drain carry M1's current, so each is fed through a bias tee: the
* coil's DC resistance behind 10 mH, and 10 uF to the port. At 3.3 GHz the
* tee adds 5 nS across the port and 5 uohm in series with it.

vport1     rfin 0             dc 0 ac 1 portnum 1 z0 50

vport2     src_port 0         dc 0 ac 0 portnum 2 z0 50
csrc       src_port src       10u
lsrc       src src_tee        10m
rsrc       src_tee 0          {src_ohm}

vport3     drain_port 0       dc 0 ac 0 portnum 3 z0 50
cdrain     drain_port drain   10u
ldrain     drain drain_tee    10m
rdrain     drain_tee vdd      {drain_ohm}

vport4     rfout 0            dc 0 ac 0 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* Bias of the ports
op
let src_dc = v(src)
let drain_dc = v(drain)
echo "core_bias $&src_dc $&drain_dc"
destroy all

* Every code, band and noise
foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset
  sp lin 11 3.3e9 3.8e9 1
  wrdata model_core_{$code}.txt
  + Y_1_1 Y_1_2 Y_1_3 Y_1_4 Y_2_1 Y_2_2 Y_2_3 Y_2_4 Y_3_1 Y_3_2 Y_3_3 Y_3_4 Y_4_1 Y_4_2 Y_4_3 Y_4_4
  + Cy_1_1 Cy_1_2 Cy_1_3 Cy_1_4 Cy_2_1 Cy_2_2 Cy_2_3 Cy_2_4 Cy_3_1 Cy_3_2 Cy_3_3 Cy_3_4 Cy_4_1 Cy_4_2 Cy_4_3 Cy_4_4
  destroy all
end
.endc

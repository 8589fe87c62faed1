* ------------------------------------------------------------------------------
* core.sp - S21 at 3.55 GHz of the drawn core over the bank codes
* ------------------------------------------------------------------------------

.include ../build/netlist/rf_core.spice
.include ../build/netlist/peak_detector.spice
.include ../netlist/coil.spice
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
* Core with its coils, pads and ESD
* ------------------------------------------------------------------------------
* Ls, Ld and the estimated wiring to them are those of the analog top.

xpadin     rfin 0             cparasitic C=30f
xesdp4     vdd rfin 0         diodevdd_4kv
xesdn4     vdd rfin 0         diodevss_4kv
xesdp2     vdd rfin 0         diodevdd_2kv
xesdn2     vdd rfin 0         diodevss_2kv

xcore      rfin src drain rfout iref bank0 bank1 bank2 vdd 0 rf_core
xls        src 0              coil l=1.15n q=15
xld        vdd drain          coil l=2.9n q=12
xwiresrc   src 0              cparasitic C=10f
xwiredrain drain 0            cparasitic C=10f
xpadout    rfout 0            cparasitic C=30f

* Next stage: the detector as calibration leaves it, disabled
xdetector  drain level detector_reset detector_enable vdd 0 peak_detector
rlow1      detector_enable 0  1k
rlow2      detector_reset 0   1k

* ------------------------------------------------------------------------------
* Ports and bank code
* ------------------------------------------------------------------------------

vport1     port1 0            dc 0 ac 1 portnum 1 z0 50
xlg        port1 rfin         input_coil
vport2     rfout 0            dc 0 ac 0 portnum 2 z0 50

vcode0     code0_source 0     {vdd * bit0}
vcode1     code1_source 0     {vdd * bit1}
vcode2     code2_source 0     {vdd * bit2}
rcode0     code0_source bank0 1k
rcode1     code1_source bank1 1k
rcode2     code2_source bank2 1k

.control
* Every code
* An entry that no run fills stays at -1000 dB and fails the row.
let s21 = vector(8) * 0 - 1000
foreach code 0 1 2 3 4 5 6 7
  alterparam code_value = $code
  reset
  sp lin 1 3.55e9 3.55e9
  let gain = db(S_2_1)
  set level = "$&gain"
  set run = $curplot
  setplot const
  let s21[$code] = $level
  destroy $run
end
print s21

* Worst of the best code and its neighbours
let best = 0
let top = s21[0]
foreach code 1 2 3 4 5 6 7
  if s21[$code] > top
    let top = s21[$code]
    let best = $code
  end
end
let worst = top
foreach code 0 1 2 3 4 5 6 7
  if abs($code - best) < 1.5
    if s21[$code] < worst
      let worst = s21[$code]
    end
  end
end
echo "best_code = $&best"
echo "s21_3p55_db = $&worst"
.endc

.end

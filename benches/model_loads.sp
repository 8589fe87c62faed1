* ------------------------------------------------------------------------------
* model_loads.sp - pads, ESD, wire loads and detector input at bias
* ------------------------------------------------------------------------------
* The runner benches/model.py puts the models, cells, the parameters src_dc
* and drain_dc (from model_core.sp) and the lines of crux_tune that load
* rfin, src, drain and rfout ahead of this body, the detector and the hold
* pair among them. Each RF net is a port of its own.

.param detector_on = 0

vdd        vdd 0              {vdd}
vvss       vss 0              0

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Only capacitors and reverse-biased diodes hang on these nets, so each port
* holds its net's DC through its own 50 ohm.

vport1     rfin 0             dc 0          ac 1 portnum 1 z0 50
vport2     src 0              dc {src_dc}   ac 0 portnum 2 z0 50
vport3     drain 0            dc {drain_dc} ac 0 portnum 3 z0 50
vport4     rfout 0            dc 0          ac 0 portnum 4 z0 50

* ------------------------------------------------------------------------------
* Detector controls, as after calibration or during the search
* ------------------------------------------------------------------------------

vdeten     det_en 0           {vdd * detector_on}
rdeten     det_en det_en_in   1k
xdrven     detector_enable det_en_in vdd vss     sg13g2_buf_2
xdrvrst    detector_reset low vdd vss            sg13g2_buf_2
xdrvpres   sample_present low vdd vss            sg13g2_buf_2
xdrvbest   sample_best low vdd vss               sg13g2_buf_2
rlow       low 0              1k

.control
set wr_singlescale
set wr_vecnames

foreach state 0 1
  alterparam detector_on = $state
  reset
  sp lin 11 3.3e9 3.8e9 1
  wrdata model_loads_{$state}.txt
  + Y_1_1 Y_1_2 Y_1_3 Y_1_4 Y_2_1 Y_2_2 Y_2_3 Y_2_4 Y_3_1 Y_3_2 Y_3_3 Y_3_4 Y_4_1 Y_4_2 Y_4_3 Y_4_4
  + Cy_1_1 Cy_1_2 Cy_1_3 Cy_1_4 Cy_2_1 Cy_2_2 Cy_2_3 Cy_2_4 Cy_3_1 Cy_3_2 Cy_3_3 Cy_3_4 Cy_4_1 Cy_4_2 Cy_4_3 Cy_4_4
  destroy all
end
.endc

* ------------------------------------------------------------------------------
* crux_tune.spice - analog top of the self-calibrating LNA
* ------------------------------------------------------------------------------

.include ../build/netlist/rf_core.spice
.include ../build/netlist/peak_detector.spice
.include ../build/netlist/hold_pair.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/supply_decap.spice
.include coil.spice

.subckt crux_tune rfin rfout iref code0 code1 code2 det_en det_rst samp_present
+ samp_best cmp_clk cmp vdd vss

* RF input pad and ESD
* The pad and the two diode pairs load rfin with about 190 fF ahead of the DC
* block, and Lg tunes out this load with the gate branch.
xpadin     rfin vss  cparasitic C=30f
xesdp4     vdd rfin vss diodevdd_4kv
xesdn4     vdd rfin vss diodevss_4kv
xesdp2     vdd rfin vss diodevdd_2kv
xesdn2     vdd rfin vss diodevss_2kv

* Amplifier
xrf        rfin src drain rfout iref bank0 bank1 bank2 vdd vss rf_core
xls        src vss coil l=1.15n q=15
xld        vdd drain coil l=2.9n q=12

* Wiring outside the drawn core, estimated
xwiresrc   src vss   cparasitic C=10f
xwiredrain drain vss cparasitic C=10f

* RF output pad
xpadout    rfout vss cparasitic C=30f

* Detector, hold and comparator
xdetector  drain level detector_reset detector_enable vdd vss peak_detector
xhold      level present best sample_present sample_best vdd vss hold_pair
xcompare   present best compare_clock decision vdd vss strongarm

* Supply decoupling
* The IP shares its supply pads with busy logic, and without this it had
* only about 1.8 pF between vdd and vss, on which 1 nH bondwires rang by
* 80 mV at the baseband's pulses.
xdecap     vdd vss   supply_decap

* Control drivers
xdrv0      bank0 code0 vdd vss sg13g2_buf_2
xdrv1      bank1 code1 vdd vss sg13g2_buf_2
xdrv2      bank2 code2 vdd vss sg13g2_buf_2
xdrven     detector_enable det_en vdd vss sg13g2_buf_2
xdrvrst    detector_reset det_rst vdd vss sg13g2_buf_2
xdrvpres   sample_present samp_present vdd vss sg13g2_buf_2
xdrvbest   sample_best samp_best vdd vss sg13g2_buf_2
xdrvclk    compare_clock cmp_clk vdd vss sg13g2_buf_2
xdrvcmp    cmp decision vdd vss sg13g2_buf_2
.ends crux_tune

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply_decap.sch - damped decoupling between vdd and vss} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
T {Damping} -440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -400 30 0 0 {name=R1 w=30e-6 l=3.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 60 0 0 {name=l2 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} -420 30 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 1.1 ohm, near sqrt(L/C) of the 2 nH bondwire loop on 610 pF, so the loop rings down in a cycle} -360 -20 0 0 0.2 0.2 {}
T {Capacitor} -440 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 290 0 0 {name=M1 l=10u w=10u ng=1 m=480 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 260 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 290 0 0 {name=l5 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} -380 320 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 290 2 0 {name=l7 sig_type=std_logic lab=vss}
T {610 pF of inverted thin gate (12.7 fF/um2, 48000 um2). The bounce at the hold edge reaches the drain behind Ld, so the baseband's 5 mA pulses must move vdd by no more than about 11 mV peak to peak} -360 220 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias.sch - replica gate bias and cascode bias} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -700 -260 0 0 {name=p2 lab=vbias}
C {devices/opin.sym} -700 -220 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} -700 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 2 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -320 100 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 130 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {one 2.5 um finger of M1 at 100 uA, 1:74} -260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=R1 w=0.5e-6 l=9.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 30 0 0 {name=l6 sig_type=std_logic lab=vbias}
T {5 kohm with 2 pF: 10 ns, and in series with the gate resistor it charges Cdc} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 100 0 0 {name=C1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 70 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 50 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {filter cap} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=R2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l10 sig_type=std_logic lab=vcas}
T {upper leg of the vcas divider, 1.9 kohm} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R3 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {31 kohm: vcas at 0.94 vdd leaves M1 0.35 V at ss_hot, 0.12 V above its Vdsat} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 70 0 0 {name=l11 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 300 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C2 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 500 130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2 pF: with the 6 pF in lna_core, 11 MHz against the 1.8 kohm divider} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 700 100 0 0 {name=D1 model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 130 0 0 {name=l16 sig_type=std_logic lab=vcas}
T {antenna diode for M2's gates, drawn beside M2: the vcas plates
reach 262 times their area, and a dpantenna keeps the transient fast} 740 50 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_core.sch - drawn core: amplifier, bias and bank} -700 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -100 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -700 -60 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -700 -20 0 0 {name=p3 lab=drain}
C {devices/opin.sym} -700 20 0 0 {name=p4 lab=rfout}
C {devices/ipin.sym} -700 60 0 0 {name=p5 lab=iref}
C {devices/ipin.sym} -700 100 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -700 140 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -700 180 0 0 {name=p8 lab=b2}
C {devices/iopin.sym} -700 220 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 260 0 0 {name=p10 lab=vss}
C {lna_core.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 10 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -100 50 0 0 {name=l3 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} -100 70 0 0 {name=l4 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} -100 90 0 0 {name=l5 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -100 110 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -100 130 0 0 {name=l7 sig_type=std_logic lab=vss}
T {cascode, Cex, DC block and output match} 100 -20 0 0 0.2 0.2 {}
C {lna_bias.sym} 0 300 0 0 {name=x2}
C {devices/lab_pin.sym} -100 310 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 330 0 0 {name=l9 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -100 350 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -100 370 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 390 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bias mirror with M1's finger as replica} 100 280 0 0 0.2 0.2 {}
C {tank_bank.sym} 0 560 0 0 {name=x3}
C {devices/lab_pin.sym} -100 570 0 0 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} -100 590 0 0 {name=l14 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -100 610 0 0 {name=l15 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -100 630 0 0 {name=l16 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -100 650 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 670 0 0 {name=l18 sig_type=std_logic lab=vss}
T {3-bit bank on the drain tank} 100 540 0 0 0.2 0.2 {}

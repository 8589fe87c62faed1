v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch - cascode LNA core with Cex input match} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -700 -220 0 0 {name=p3 lab=drain}
C {devices/opin.sym} -700 -180 0 0 {name=p4 lab=rfout}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=vbias}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -120 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -150 0 0 {name=l1 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l2 sig_type=std_logic lab=rfin}
T {Cdc 4 pF, bottom plate on the pad. Larger than 2 pF because
its series reactance lowers Re Zin at the pad (29.3 ohm at 2 pF,
31.0 ohm at 4 pF, ss_hot)} -360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 120 0 0 {name=R1 w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 90 0 0 {name=l3 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -400 150 0 0 {name=l4 sig_type=std_logic lab=g}
T {6 kohm: with the 5 kohm in lna_bias, 56 ns on the 4.5 pF gate node, Cdc included} -360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -50 200 0 0 {name=C2 model=cap_cmim w=7.52e-6 l=7.52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 170 0 0 {name=l7 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -50 230 0 0 {name=l8 sig_type=std_logic lab=src}
T {Cex 85 fF, with the drawn core's 10 fF of gate-source wiring 95 fF in all,
sets the reactance that Lg tunes out. Re Zin at the pad
stays at 30 to 33 ohm for Cex of 0 to 200 fF, while Im Zin moves
by 15 ohm from 0 to 95 fF. Without Cex the worst in-band S11
of the extracted core rises to -8.4 dB at tt, above the -9 dB limit.} -10 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M1 l=0.13u w=185u ng=74 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 170 2 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 170 230 2 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 170 200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {74 fingers of 2.5 um: 6.0 mA at 74:1 from the replica, gm 53 mS} 190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=M2 l=0.13u w=160u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -80 2 0 {name=l15 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 170 -20 2 0 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 170 -50 2 0 {name=l18 sig_type=std_logic lab=vss}
T {64 fingers of 2.5 um: about 22 ohm at the M1 drain,
its drain capacitance is part of the tank} 190 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -250 0 0 {name=C4 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {6 pF: M2 gate at 7 ohm to vss at 3.55 GHz} -160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=C3 model=cap_cmim w=14.28e-6 l=14.28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -230 0 0 {name=l21 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 450 -170 0 0 {name=l22 sig_type=std_logic lab=rfout}
T {Cout 306 fF: L-match with Ld into 50 ohm, the most gain of 181 to 486 fF} 490 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -50 0 0 {name=R2 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l25 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
T {5 kohm DC path at rfout, as an output ESD would want: mu 1.02 below the band} 490 -100 0 0 0.2 0.2 {}

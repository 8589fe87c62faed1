v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_bank.sch - three-bit binary capacitor bank} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=tank}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=b2}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C1 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l2 sig_type=std_logic lab=x1}
T {55 fF unit: one LSB moves the S21 peak by 3.0 to 3.3% at the centre codes} -360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 70 0 0 {name=M1 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 40 2 0 {name=l3 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -440 70 0 0 {name=l4 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -400 100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 70 2 0 {name=l6 sig_type=std_logic lab=vss}
T {25 um switch, scaled with the unit: 26 ohm on, unit Q about 30} -380 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 70 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -260 100 2 0 {name=l7 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -300 70 0 0 {name=l8 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -260 40 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 70 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {weak pull-up (140 kohm) reverse biases the off switch} -240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 200 0 0 {name=C11 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 170 0 0 {name=l11 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -500 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {200 fF holds the switch gate quiet at RF against the buffer's output resistance} -460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=C2 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l13 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l14 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 70 0 0 {name=M2 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 40 2 0 {name=l15 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -140 70 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -100 100 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 70 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 70 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 100 2 0 {name=l19 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 0 70 0 0 {name=l20 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 40 40 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 70 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C12 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -200 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C3 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l25 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l26 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 70 0 0 {name=M3 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 40 2 0 {name=l27 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 160 70 0 0 {name=l28 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 200 100 2 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 70 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 70 0 0 {name=M13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 100 2 0 {name=l31 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 300 70 0 0 {name=l32 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 340 40 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 70 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C13 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l35 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 100 230 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C4 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l37 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l38 sig_type=std_logic lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 70 0 0 {name=M4 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 40 2 0 {name=l39 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 460 70 0 0 {name=l40 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 100 2 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 70 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 70 0 0 {name=M14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 100 2 0 {name=l43 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 600 70 0 0 {name=l44 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 640 40 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 70 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C14 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l47 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C5 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l49 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l50 sig_type=std_logic lab=x5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 70 0 0 {name=M5 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 40 2 0 {name=l51 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 760 70 0 0 {name=l52 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 100 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 70 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 70 0 0 {name=M15 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 100 2 0 {name=l55 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 900 70 0 0 {name=l56 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 940 40 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 70 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C15 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l59 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 700 230 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=C6 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l61 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l62 sig_type=std_logic lab=x6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 70 0 0 {name=M6 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 40 2 0 {name=l63 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l64 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1100 100 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 70 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 70 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 100 2 0 {name=l67 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l68 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1240 40 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 70 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C16 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l71 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C7 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l73 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l74 sig_type=std_logic lab=x7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 70 0 0 {name=M7 l=0.13u w=25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 40 2 0 {name=l75 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l76 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1400 100 2 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 70 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 70 0 0 {name=M17 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 100 2 0 {name=l79 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l80 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1540 40 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 70 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C17 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l83 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l84 sig_type=std_logic lab=vss}
T {cells 2 to 7 repeat cell 1 and its reasons. bit 0: cell 1, bit 1: cells 2-3, bit 2: cells 4-7} -400 250 0 0 0.2 0.2 {}

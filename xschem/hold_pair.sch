v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_pair.sch - present and best hold capacitors with matched switches} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -700 -260 0 0 {name=p2 lab=present}
C {devices/opin.sym} -700 -220 0 0 {name=p3 lab=best}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=samp_present}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=samp_best}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {Present} -440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 30 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 0 2 0 {name=l1 sig_type=std_logic lab=present}
C {devices/lab_pin.sym} -420 30 0 0 {name=l2 sig_type=std_logic lab=samp_present}
C {devices/lab_pin.sym} -380 60 2 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -380 30 2 0 {name=l4 sig_type=std_logic lab=vss}
T {carries the tracking at held levels of 0.1 to 0.5 V} -360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 210 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 240 2 0 {name=l5 sig_type=std_logic lab=present}
C {devices/lab_pin.sym} -420 210 0 0 {name=l6 sig_type=std_logic lab=samp_present_b}
C {devices/lab_pin.sym} -380 180 2 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -380 210 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {takes back part of the nmos charge on opening} -360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 390 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 420 2 0 {name=l9 sig_type=std_logic lab=samp_present_b}
C {devices/lab_pin.sym} -420 390 0 0 {name=l10 sig_type=std_logic lab=samp_present}
C {devices/lab_pin.sym} -380 360 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 390 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {complement for the pmos switch} -360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 570 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 540 2 0 {name=l13 sig_type=std_logic lab=samp_present_b}
C {devices/lab_pin.sym} -420 570 0 0 {name=l14 sig_type=std_logic lab=samp_present}
C {devices/lab_pin.sym} -380 600 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 570 2 0 {name=l16 sig_type=std_logic lab=vss}
T {complement for the pmos switch} -360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 750 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 720 0 0 {name=l17 sig_type=std_logic lab=present}
C {devices/lab_pin.sym} -400 780 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1 pF: droop 0.25 mV over 96 cycles at ff_hot} -370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 930 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -400 900 0 0 {name=l19 sig_type=std_logic lab=present}
C {devices/lab_pin.sym} -400 960 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire to the comparator} -370 880 0 0 0.2 0.2 {}
T {Best} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 30 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 0 2 0 {name=l21 sig_type=std_logic lab=best}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=samp_best}
C {devices/lab_pin.sym} 60 60 2 0 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 60 30 2 0 {name=l24 sig_type=std_logic lab=vss}
T {carries the tracking at held levels of 0.1 to 0.5 V} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 210 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 240 2 0 {name=l25 sig_type=std_logic lab=best}
C {devices/lab_pin.sym} 20 210 0 0 {name=l26 sig_type=std_logic lab=samp_best_b}
C {devices/lab_pin.sym} 60 180 2 0 {name=l27 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 60 210 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {takes back part of the nmos charge on opening} 80 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 390 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 420 2 0 {name=l29 sig_type=std_logic lab=samp_best_b}
C {devices/lab_pin.sym} 20 390 0 0 {name=l30 sig_type=std_logic lab=samp_best}
C {devices/lab_pin.sym} 60 360 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 390 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {complement for the pmos switch} 80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 570 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 540 2 0 {name=l33 sig_type=std_logic lab=samp_best_b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=samp_best}
C {devices/lab_pin.sym} 60 600 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 570 2 0 {name=l36 sig_type=std_logic lab=vss}
T {complement for the pmos switch} 80 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 750 0 0 {name=C2 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l37 sig_type=std_logic lab=best}
C {devices/lab_pin.sym} 40 780 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1 pF: droop 0.25 mV over 96 cycles at ff_hot} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 930 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 900 0 0 {name=l39 sig_type=std_logic lab=best}
C {devices/lab_pin.sym} 40 960 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire to the comparator} 70 880 0 0 0.2 0.2 {}
T {Wire} 440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 480 30 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 60 0 0 {name=l42 sig_type=std_logic lab=vss}
T {detector output to both switches} 510 -20 0 0 0.2 0.2 {}

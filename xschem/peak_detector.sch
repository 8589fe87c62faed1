v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_detector.sch - voltage-doubling peak detector at the LNA drain} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -700 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=det_rst}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=det_en}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
T {Detector} -440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 30 0 0 {name=C1 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -400 60 0 0 {name=l2 sig_type=std_logic lab=g}
T {300 fF: 0.95 of the drain swing reaches g, 14 fF load} -370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 210 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 240 2 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -420 210 0 0 {name=l4 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} -380 180 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 210 2 0 {name=l6 sig_type=std_logic lab=vss}
T {valley clamp, a follower that holds the low peak of g one Vgs under vhi. Its pulses come from vdd, so vhi carries no load that follows the tone. Long for little DIBL} -360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 390 0 0 {name=M2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 360 2 0 {name=l7 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -420 390 0 0 {name=l8 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -380 420 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 390 2 0 {name=l10 sig_type=std_logic lab=vss}
T {2.4 uA bleed sets the clamp current, so g follows a falling tone in about 5 ns} -360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 570 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 540 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 570 0 0 {name=l12 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -380 600 2 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -380 570 2 0 {name=l14 sig_type=std_logic lab=vss}
T {follower, weak inversion at 9.4 uA, 18 fF gate} -360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 750 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 720 2 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -420 750 0 0 {name=l16 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -380 780 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 750 2 0 {name=l18 sig_type=std_logic lab=vss}
T {9.4 uA discharge: about 6 ns settling with the hold cap} -360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 930 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 900 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -400 960 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.3 pF keeps the ripple ahead of the hold switch small} -370 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1110 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1080 2 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -420 1110 0 0 {name=l22 sig_type=std_logic lab=det_rst}
C {devices/lab_pin.sym} -380 1140 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1110 2 0 {name=l24 sig_type=std_logic lab=vss}
T {reset to vss in well under one cycle} -360 1060 0 0 0.2 0.2 {}
T {Replica} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 30 0 0 {name=M6 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 60 2 0 {name=l25 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 20 30 0 0 {name=l26 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 60 0 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 30 2 0 {name=l28 sig_type=std_logic lab=vss}
T {copy of M1} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 210 0 0 {name=M7 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 180 2 0 {name=l29 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 20 210 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 60 240 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 210 2 0 {name=l32 sig_type=std_logic lab=vss}
T {copy of M2} 80 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 390 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 360 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l34 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 60 420 2 0 {name=l35 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 60 390 2 0 {name=l36 sig_type=std_logic lab=vss}
T {copy of M3, drain at vdd so that its DIBL tracks} 80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 570 0 0 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 540 2 0 {name=l37 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 20 570 0 0 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 60 600 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 570 2 0 {name=l40 sig_type=std_logic lab=vss}
T {copy of M4} 80 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 750 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 40 780 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire to the drain} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 930 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 40 900 0 0 {name=l43 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 40 960 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 1110 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 40 1140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire to the hold switches} 70 1060 0 0 0.2 0.2 {}
T {Clamp supply loop} 440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 30 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 60 2 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 30 0 0 {name=l48 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 0 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 30 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {tail, 9.6 uA for twice the loop bandwidth} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 210 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 240 2 0 {name=l51 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 460 210 0 0 {name=l52 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 500 180 2 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 210 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {pmos pair, inputs sit near 0.1 V} 520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 390 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 420 2 0 {name=l55 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 460 390 0 0 {name=l56 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 360 2 0 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 390 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {matched to M11} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 570 0 0 {name=M13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 540 2 0 {name=l59 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 460 570 0 0 {name=l60 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 500 600 2 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 570 2 0 {name=l62 sig_type=std_logic lab=vss}
T {mirror load} 520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 750 0 0 {name=M14 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 720 2 0 {name=l63 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 460 750 0 0 {name=l64 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 500 780 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 750 2 0 {name=l66 sig_type=std_logic lab=vss}
T {mirror load} 520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 930 0 0 {name=M15 l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 900 2 0 {name=l67 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 460 930 0 0 {name=l68 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 500 960 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 930 2 0 {name=l70 sig_type=std_logic lab=vss}
T {second stage, its gm sets the output pole} 520 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1110 0 0 {name=M16 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1140 2 0 {name=l71 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 460 1110 0 0 {name=l72 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 1080 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1110 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {24 uA pull-up, all of it through M15} 520 1060 0 0 0.2 0.2 {}
T {Loop compensation and reference} 880 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 920 30 0 0 {name=R1 w=0.5e-6 l=5.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l75 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 920 60 0 0 {name=l76 sig_type=std_logic lab=z}
T {3 kohm near 1/gm of M15 moves the Miller zero out} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 210 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 180 0 0 {name=l77 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 920 240 0 0 {name=l78 sig_type=std_logic lab=vhi}
T {0.3 pF Miller cap: loop unity gain near 21 MHz} 950 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 390 0 0 {name=C7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 360 0 0 {name=l79 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 920 420 0 0 {name=l80 sig_type=std_logic lab=vss}
T {0.2 pF on the loop output} 950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 570 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 920 540 0 0 {name=l81 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 920 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire} 950 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 750 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 780 2 0 {name=l83 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 750 0 0 {name=l84 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 940 720 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 750 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {2.4 uA into R2} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 930 0 0 {name=R2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 900 0 0 {name=l87 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 960 0 0 {name=l88 sig_type=std_logic lab=vss}
T {42 kohm: 0.1 V quiescent output, PTAT with the bias} 950 880 0 0 0.2 0.2 {}
T {Bias core} 1320 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 30 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 60 2 0 {name=l89 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l90 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 30 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {mirror diode, 2.4 uA} 1400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 210 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l93 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1340 210 0 0 {name=l94 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 180 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 210 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {1:1 into the left branch} 1400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 390 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 2 0 {name=l97 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l98 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1380 420 2 0 {name=l99 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1380 390 2 0 {name=l100 sig_type=std_logic lab=vss}
T {lifts vg one Vgs above vn for M21} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 570 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 540 2 0 {name=l101 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l102 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1380 600 2 0 {name=l103 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1380 570 2 0 {name=l104 sig_type=std_logic lab=vss}
T {cascode holds dn at vn against supply steps} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 750 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 720 2 0 {name=l105 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1340 750 0 0 {name=l106 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1380 780 2 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 750 2 0 {name=l108 sig_type=std_logic lab=vss}
T {unit device, weak inversion} 1400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 930 0 0 {name=M23 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 900 2 0 {name=l109 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1340 930 0 0 {name=l110 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1380 960 2 0 {name=l111 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1380 930 2 0 {name=l112 sig_type=std_logic lab=vss}
T {four units: I = n VT ln4 / R3} 1400 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1110 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 1080 0 0 {name=l113 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1360 1140 0 0 {name=l114 sig_type=std_logic lab=vss}
T {25 kohm: 2.4 uA at 27 C} 1390 1060 0 0 0.2 0.2 {}
T {Start-up and enable} 1760 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 30 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l115 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l116 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l118 sig_type=std_logic lab=vss}
T {pulls vp down while vn is low} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 210 0 0 {name=M25 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 240 2 0 {name=l119 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l120 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 210 2 0 {name=l122 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA} 1840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 390 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 360 2 0 {name=l123 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l124 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1820 420 2 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 390 2 0 {name=l126 sig_type=std_logic lab=vss}
T {ends the kick once vn is up} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 570 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 540 2 0 {name=l127 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l128 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l130 sig_type=std_logic lab=vss}
T {kick off while disabled} 1840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 780 2 0 {name=l131 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l132 sig_type=std_logic lab=det_en}
C {devices/lab_pin.sym} 1820 720 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 750 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {enable inverter} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 930 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 900 2 0 {name=l135 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l136 sig_type=std_logic lab=det_en}
C {devices/lab_pin.sym} 1820 960 2 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 930 2 0 {name=l138 sig_type=std_logic lab=vss}
T {enable inverter} 1840 880 0 0 0.2 0.2 {}
T {Off state} 2200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 30 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 60 2 0 {name=l139 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l140 sig_type=std_logic lab=det_en}
C {devices/lab_pin.sym} 2260 0 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 30 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {mirrors off} 2280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 210 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 180 2 0 {name=l143 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l144 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2260 240 2 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 210 2 0 {name=l146 sig_type=std_logic lab=vss}
T {bias core off} 2280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 390 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 360 2 0 {name=l147 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l148 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2260 420 2 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 390 2 0 {name=l150 sig_type=std_logic lab=vss}
T {output to vss} 2280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 570 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 540 2 0 {name=l151 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l152 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2260 600 2 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 570 2 0 {name=l154 sig_type=std_logic lab=vss}
T {pulls g to vss through R4 when off} 2280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 750 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 720 2 0 {name=l155 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l156 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2260 780 2 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 750 2 0 {name=l158 sig_type=std_logic lab=vss}
T {clamp off, keeps the off-state input capacitance low} 2280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 930 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 900 2 0 {name=l159 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l160 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2260 960 2 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 930 2 0 {name=l162 sig_type=std_logic lab=vss}
T {second stage off} 2280 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1110 0 0 {name=R4 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 1080 0 0 {name=l163 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2240 1140 0 0 {name=l164 sig_type=std_logic lab=pull}
T {20 kohm hides M33 from the tank when off, 6 ns to discharge g} 2270 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1110 0 0 {name=R5 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l165 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l166 sig_type=std_logic lab=sense}
T {one square into M11, where the loop bench breaks the loop} 950 1060 0 0 0.2 0.2 {}
T {Sink bias} 2640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 30 0 0 {name=M36 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 60 2 0 {name=l167 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l168 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2700 0 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 30 2 0 {name=l170 sig_type=std_logic lab=vdd}
T {4.8 uA from the bias core} 2720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 210 0 0 {name=M37 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 180 2 0 {name=l171 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2660 210 0 0 {name=l172 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2700 240 2 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 210 2 0 {name=l174 sig_type=std_logic lab=vss}
T {own diode for the sinks, so the reset kick on M4 stays out of the beta multiplier} 2720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 390 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 360 2 0 {name=l175 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2660 390 0 0 {name=l176 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2700 420 2 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 390 2 0 {name=l178 sig_type=std_logic lab=vss}
T {sinks off} 2720 340 0 0 0.2 0.2 {}
T {Reset of g} 3080 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 30 0 0 {name=M39 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 0 2 0 {name=l179 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l180 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3140 60 2 0 {name=l181 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 3140 30 2 0 {name=l182 sig_type=std_logic lab=vss}
T {9.6 uA during det_rst. A strong tone leaves g up to 0.25 V above the clamp, and the bleed alone took most of the code to remove it at ss_cold. The clamp then carries this current from vdd, and every code starts from the same g} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 210 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 180 2 0 {name=l183 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 3100 210 0 0 {name=l184 sig_type=std_logic lab=det_rst}
C {devices/lab_pin.sym} 3140 240 2 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 210 2 0 {name=l186 sig_type=std_logic lab=vss}
T {switch} 3160 160 0 0 0.2 0.2 {}

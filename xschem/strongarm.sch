v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch - pmos-input StrongARM latch with set-reset output} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -700 -180 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
T {Input pair and tail} -440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 30 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 60 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -420 30 0 0 {name=l2 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -380 0 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 30 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {small tail keeps the pair overdrive low, which shrinks the latch offset} -360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 210 0 0 {name=M2 l=0.25u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 240 2 0 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -420 210 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -380 180 2 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -380 210 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {80 um2, wide for low Vov: half the offset variance of 40 um2, at twice the well coupling into the held inputs} -360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 390 0 0 {name=M3 l=0.25u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 420 2 0 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -420 390 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -380 360 2 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -380 390 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {matched to M2} -360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 570 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -400 540 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -400 600 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire} -370 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 750 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -400 720 0 0 {name=l15 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -400 780 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire} -370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 930 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -400 900 0 0 {name=l17 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -400 960 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire} -370 880 0 0 0.2 0.2 {}
T {Latch} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 30 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 60 2 0 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 60 0 2 0 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 60 30 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {16 um: at 2 um its mismatch led the offset, at 32 um it rose again} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 210 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 240 2 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 210 0 0 {name=l24 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 180 2 0 {name=l25 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 60 210 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {matched to M4} 80 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 390 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 360 2 0 {name=l27 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 390 0 0 {name=l28 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 60 420 2 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 390 2 0 {name=l30 sig_type=std_logic lab=vss}
T {regeneration to vss} 80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 570 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 540 2 0 {name=l31 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l32 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 600 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 570 2 0 {name=l34 sig_type=std_logic lab=vss}
T {matched to M6} 80 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 750 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 0 {name=l35 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 40 780 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 930 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 40 900 0 0 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 40 960 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire} 70 880 0 0 0.2 0.2 {}
T {Reset} 440 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 30 0 0 {name=M8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 0 2 0 {name=l39 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 460 30 0 0 {name=l40 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 60 2 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 30 2 0 {name=l42 sig_type=std_logic lab=vss}
T {reset a while clk is low, 0.5 um2 so that all four release alike} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 210 0 0 {name=M9 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 180 2 0 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 460 210 0 0 {name=l44 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 240 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 210 2 0 {name=l46 sig_type=std_logic lab=vss}
T {reset b} 520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 390 0 0 {name=M10 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 360 2 0 {name=l47 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 390 0 0 {name=l48 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 420 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 390 2 0 {name=l50 sig_type=std_logic lab=vss}
T {reset p} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 570 0 0 {name=M11 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 540 2 0 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 460 570 0 0 {name=l52 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 600 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 570 2 0 {name=l54 sig_type=std_logic lab=vss}
T {reset q} 520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 750 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 720 2 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 750 0 0 {name=l56 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 780 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 750 2 0 {name=l58 sig_type=std_logic lab=vss}
T {holds the tail low so the inputs do not couple} 520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 930 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 960 2 0 {name=l59 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 460 930 0 0 {name=l60 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 500 900 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 930 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {clock inverter, drives tail and resets} 520 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1110 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1080 2 0 {name=l63 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 460 1110 0 0 {name=l64 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 500 1140 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1110 2 0 {name=l66 sig_type=std_logic lab=vss}
T {clock inverter} 520 1060 0 0 0.2 0.2 {}
T {Buffers} 880 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 30 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 60 2 0 {name=l67 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 900 30 0 0 {name=l68 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 940 0 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 30 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {same load on a and b in either latch state} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 210 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um nmos against the 1 um pmos: minimum inverter, switches at mid-supply} 960 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 180 2 0 {name=l71 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 900 210 0 0 {name=l72 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 940 240 2 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 210 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 390 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on b, sized as the one on a} 960 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 420 2 0 {name=l75 sig_type=std_logic lab=b_b}
C {devices/lab_pin.sym} 900 390 0 0 {name=l76 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 940 360 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 390 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 570 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M15} 960 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 540 2 0 {name=l79 sig_type=std_logic lab=b_b}
C {devices/lab_pin.sym} 900 570 0 0 {name=l80 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 940 600 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 570 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 750 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 780 2 0 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 750 0 0 {name=l84 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 940 720 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 750 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {output inverter} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 930 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 900 2 0 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 930 0 0 {name=l88 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 940 960 2 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 930 2 0 {name=l90 sig_type=std_logic lab=vss}
T {output inverter} 960 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1110 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1140 2 0 {name=l91 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 900 1110 0 0 {name=l92 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 940 1080 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1110 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {balances the latch load} 960 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 30 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l95 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l96 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1380 60 2 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 30 2 0 {name=l98 sig_type=std_logic lab=vss}
T {balances the latch load} 1400 -20 0 0 0.2 0.2 {}
T {Set-reset latch} 1760 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 30 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l99 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l100 sig_type=std_logic lab=b_b}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l102 sig_type=std_logic lab=vdd}
T {hold = nand(b_b, hold_b)} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 210 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum devices: the latch only holds a logic level} 1840 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 240 2 0 {name=l103 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l104 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 210 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 390 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 360 2 0 {name=l107 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l108 sig_type=std_logic lab=b_b}
C {devices/lab_pin.sym} 1820 420 2 0 {name=l109 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1820 390 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 570 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 540 2 0 {name=l111 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l112 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 780 2 0 {name=l115 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l116 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 1820 720 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 750 2 0 {name=l118 sig_type=std_logic lab=vdd}
T {hold_b = nand(a_b, hold)} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 930 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum devices, as the other gate} 1840 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 960 2 0 {name=l119 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l120 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 900 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 930 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1110 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1080 2 0 {name=l123 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1780 1110 0 0 {name=l124 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 1820 1140 2 0 {name=l125 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1820 1110 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 30 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, completes the second gate} 2280 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 0 2 0 {name=l127 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l128 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 60 2 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 30 2 0 {name=l130 sig_type=std_logic lab=vss}

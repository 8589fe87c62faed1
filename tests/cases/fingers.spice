* three fingers of one device, one flipped, and a switch of its own
.subckt pair d g s vss
X1 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2.5u l=0.13u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u
+ w=2.5u l=0.13u pre_layout=0
X4 d e s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2.5u l=0.13u pre_layout=0
X5 d g s vss cap_cmim l=5u w=5u
Cw0 d g 1e-15
.ends

v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tank dir=inout}
T {tank} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=b0 dir=in}
T {b0} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=b1 dir=in}
T {b1} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=b2 dir=in}
T {b2} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdd dir=inout}
T {vdd} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
T {vss} -75 104 0 0 0.2 0.2 {}
T {@symname} -75 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}

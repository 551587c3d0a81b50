v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
T {va} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=va dir=inout}
L 4 -100 -100 -80 -100 {}
T {vb} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vb dir=inout}
L 4 -100 -80 -80 -80 {}
T {b0} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=b0 dir=in}
L 4 -100 -60 -80 -60 {}
T {b1} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b1 dir=in}
L 4 -100 -40 -80 -40 {}
T {b2} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b2 dir=in}
L 4 -100 -20 -80 -20 {}
T {b3} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b3 dir=in}
L 4 -100 0 -80 0 {}
T {b0_b} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=b0_b dir=in}
L 4 -100 20 -80 20 {}
T {b1_b} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b1_b dir=in}
L 4 -100 40 -80 40 {}
T {b2_b} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b2_b dir=in}
L 4 -100 60 -80 60 {}
T {b3_b} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b3_b dir=in}
L 4 -100 80 -80 80 {}
T {prech_b} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=prech_b dir=in}
L 4 -100 100 -80 100 {}
T {vdd} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vdd dir=inout}
L 4 -100 120 -80 120 {}
T {vss} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
T {@symname} -60 145 0 0 0.2 0.2 {}
T {@name} -60 -165 0 0 0.2 0.2 {}

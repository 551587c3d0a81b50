v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 97.5 -172.5 102.5 -167.5 {name=va dir=inout}
L 4 100 -170 80 -170 {}
T {va} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vb dir=inout}
L 4 100 -150 80 -150 {}
T {vb} 75 -156 0 1 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vtune dir=in}
L 4 -100 -130 -80 -130 {}
T {vtune} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=s0 dir=in}
L 4 -100 -110 -80 -110 {}
T {s0} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=s1 dir=in}
L 4 -100 -90 -80 -90 {}
T {s1} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=s2 dir=in}
L 4 -100 -70 -80 -70 {}
T {s2} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=s3 dir=in}
L 4 -100 -50 -80 -50 {}
T {s3} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=s4 dir=in}
L 4 -100 -30 -80 -30 {}
T {s4} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=s0_b dir=in}
L 4 -100 -10 -80 -10 {}
T {s0_b} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=s1_b dir=in}
L 4 -100 10 -80 10 {}
T {s1_b} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=s2_b dir=in}
L 4 -100 30 -80 30 {}
T {s2_b} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=s3_b dir=in}
L 4 -100 50 -80 50 {}
T {s3_b} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=s4_b dir=in}
L 4 -100 70 -80 70 {}
T {s4_b} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbt dir=in}
L 4 -100 90 -80 90 {}
T {vbt} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbc dir=in}
L 4 -100 110 -80 110 {}
T {vbc} -75 104 0 0 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=vddc dir=inout}
L 4 100 130 80 130 {}
T {vddc} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vss dir=inout}
L 4 100 150 80 150 {}
T {vss} 75 144 0 1 0.2 0.2 {}
T {@symname} -60 -205 0 0 0.25 0.25 {}
T {@name} -60 185 0 0 0.25 0.25 {}

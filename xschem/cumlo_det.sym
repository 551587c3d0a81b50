v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 130 80 130 {}
L 4 -80 -90 -80 130 {}
L 4 80 -90 80 130 {}
L 4 -100 -70 -80 -70 {}
T {va} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=va dir=in}
L 4 -100 -50 -80 -50 {}
T {vb} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vb dir=in}
L 4 -100 -30 -80 -30 {}
T {det_rst} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=det_rst dir=in}
L 4 -100 -10 -80 -10 {}
T {det_rst_b} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=det_rst_b dir=in}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
L 4 -100 30 -80 30 {}
T {en_b} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=en_b dir=in}
L 4 -100 50 -80 50 {}
T {vbp} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbp dir=in}
L 4 -100 70 -80 70 {}
T {vbc} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbc dir=in}
L 4 -100 90 -80 90 {}
T {thr} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=thr dir=in}
L 4 -100 110 -80 110 {}
T {thr_b} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=thr_b dir=in}
L 4 80 -70 100 -70 {}
T {cmp} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=cmp dir=out}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 135 0 0 0.2 0.2 {}

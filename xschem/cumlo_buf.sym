v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
T {va} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=va dir=in}
L 4 -100 -10 -80 -10 {}
T {vb} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb dir=in}
L 4 80 -30 100 -30 {}
T {outp} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
L 4 80 -10 100 -10 {}
T {outn} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=out}
L 4 -100 10 -80 10 {}
T {vbp} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 30 -80 30 {}
T {vbc} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbc dir=in}
L 4 80 10 100 10 {}
T {vdd} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 4 80 30 100 30 {}
T {vss} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}

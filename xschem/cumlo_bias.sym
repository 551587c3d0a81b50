v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 97.5 -92.5 102.5 -87.5 {name=iref dir=inout}
L 4 100 -90 80 -90 {}
T {iref} 75 -96 0 1 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=in}
L 4 -100 -70 -80 -70 {}
T {en} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=en_b dir=in}
L 4 -100 -50 -80 -50 {}
T {en_b} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=band3 dir=in}
L 4 -100 -30 -80 -30 {}
T {band3} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbp dir=out}
L 4 100 -10 80 -10 {}
T {vbp} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbc dir=out}
L 4 100 10 80 10 {}
T {vbc} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbt dir=out}
L 4 100 30 80 30 {}
T {vbt} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
L 4 100 50 80 50 {}
T {vdd} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 4 100 70 80 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}

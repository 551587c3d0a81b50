v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 97.5 -102.5 102.5 -97.5 {name=iref dir=inout}
L 4 100 -100 80 -100 {}
T {iref} 75 -106 0 1 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
L 4 -100 -100 -80 -100 {}
T {en} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en_b dir=in}
L 4 -100 -80 -80 -80 {}
T {en_b} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=band1 dir=in}
L 4 -100 -60 -80 -60 {}
T {band1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=band2 dir=in}
L 4 -100 -40 -80 -40 {}
T {band2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band3 dir=in}
L 4 -100 -20 -80 -20 {}
T {band3} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
L 4 100 0 80 0 {}
T {vbp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbc dir=out}
L 4 100 20 80 20 {}
T {vbc} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbt dir=out}
L 4 100 40 80 40 {}
T {vbt} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 100 60 80 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vddc dir=inout}
L 4 100 80 80 80 {}
T {vddc} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 100 100 80 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.25 0.25 {}
T {@name} -60 115 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_lsdn: 3.3 V to 1.2 V, two inverters on vddl. The first has hv gates, which take the 3.3 V
input; with vddl absent it carries nothing, and with vdd absent its input sits at 0 V and out is low.
The second is lv.} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=in}
C {opin.sym} -240 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=vddl}
C {iopin.sym} -300 -280 0 1 {name=p5 lab=vss}

T {in at vdd: vgs +2.1 V on
M1p, off; the hv oxide takes it.
2/0.4 against 1/0.45: 0.2 to 0.7 ns
either way (shifters bench, every
corner and crossing)} -190 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
N -20 -200 -20 0 {lab=in}
N -80 -100 -20 -100 {lab=in}
C {lab_pin.sym} -80 -100 0 0 {name=l5 lab=in}
N 20 -170 20 -30 {lab=in_b}

T {output on vddl: lv and small;
it drives one kit-cell input,
the search's comparator pin} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l6 lab=vddl}
C {lab_pin.sym} 320 -200 0 1 {name=l7 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=vss}
N 20 -100 260 -100 {lab=in_b}
N 260 -200 260 0 {lab=in_b}
N 260 -200 280 -200 {lab=in_b}
N 260 0 280 0 {lab=in_b}
N 320 -170 320 -30 {lab=out}
N 320 -100 420 -100 {lab=out}
C {lab_pin.sym} 420 -100 0 1 {name=l10 lab=out}
C {lab_pin.sym} 60 -100 1 0 {name=l11 lab=in_b}

T {wire estimate} -60 120 0 0 0.25 0.25 {}
C {capa.sym} 0 200 0 0 {name=Cw_in_b m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 170 0 1 {name=l12 lab=in_b}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=vss}

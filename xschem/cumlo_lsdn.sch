v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hv gates take the 3.3 V input} -60 -320 0 0 0.25 0.25 {}
T {in at vdd: vgs +2.1 V, off
hv oxide takes it} 40 -250 0 0 0.2 0.2 {}
T {output on vddl} 240 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=in_b}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=in_b}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=out}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=in_b}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {capa.sym} 0 300 0 0 {name=Cw_in_b m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=in_b}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vddl}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vss}

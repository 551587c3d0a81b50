v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_lsup: 1.2 V to 3.3 V, seven devices and a clamp. The outputs are the latch's own nodes, out
and out_b. With vddl absent both input devices are off; M3n then pulls out low as soon as out_b passes
its threshold, so the cell powers up, and stays, with out low: a state of its own, with no current.
clr (the en shifter's out_b) holds the input low in power-down; tied to vss on the band and en shifters.} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=clr}
C {opin.sym} -240 -400 0 0 {name=p3 lab=out}
C {opin.sym} -240 -380 0 0 {name=p4 lab=out_b}
C {iopin.sym} -300 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -320 0 1 {name=p6 lab=vddl}
C {iopin.sym} -300 -300 0 1 {name=p7 lab=vss}

T {in_b on vddl, hv devices: with lv
ones the whole circuit's operating
point would not converge} -170 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
N -20 -200 -20 0 {lab=in}
N -80 -100 -20 -100 {lab=in}
C {lab_pin.sym} -80 -100 0 0 {name=l5 lab=in}
N 20 -170 20 -30 {lab=in_b}
N 20 -60 60 -60 {lab=in_b}
C {lab_pin.sym} 60 -60 0 1 {name=l27 lab=in_b}

T {clamp: in to vss while en is
low; 3.3 V gate, so it holds
against a collapsing vddl_sw} -290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 160 0 0 {name=Mc l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 160 0 0 {name=l6 lab=clr}
C {lab_pin.sym} -100 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -100 160 0 1 {name=l8 lab=vss}
N -100 130 -100 60 {lab=in}
N -100 60 -20 60 {lab=in}
N -20 0 -20 60 {lab=in}

T {pull-downs win the latch at 1.08 V
gate, -40 C: M1n 8u (250 uA) against
M1p's 66 uA, M2n 3u (95 uA) against
M2p's 14 uA (ss, -40 C)} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1n l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vss}
N -20 60 260 60 {lab=in}
N 260 60 260 0 {lab=in}
N 260 0 280 0 {lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
N 20 -100 120 -100 {lab=in_b}
N 120 -100 120 120 {lab=in_b}
N 120 120 540 120 {lab=in_b}
N 540 120 540 0 {lab=in_b}
N 540 0 580 0 {lab=in_b}

T {cross-coupled pair; it alone drives the outputs. M2p weak (0.3/2) on
out; M1p 1/1 on out_b, which feeds the bank's holders: it charges the
bank's off drains after power-up (about 20 uA a bit) near the rail} 300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M1p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M2p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
N 320 -170 320 -30 {lab=out_b}
N 620 -170 620 -30 {lab=out}
N 620 -130 260 -130 {lab=out}
N 260 -130 260 -200 {lab=out}
N 260 -200 280 -200 {lab=out}
N 320 -100 560 -100 {lab=out_b}
N 560 -100 560 -200 {lab=out_b}
N 560 -200 580 -200 {lab=out_b}

T {the state with vddl absent: on
while out_b is high, so it holds
out low with no current; off before
out must rise, so it never fights M2p} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vss}
N 560 -100 760 -100 {lab=out_b}
N 760 -100 760 0 {lab=out_b}
N 760 0 780 0 {lab=out_b}
N 820 -30 820 -60 {lab=out}
N 820 -60 620 -60 {lab=out}

N 620 -150 960 -150 {lab=out}
C {lab_pin.sym} 960 -150 0 1 {name=l19 lab=out}
N 440 -100 440 -270 {lab=out_b}
N 440 -270 960 -270 {lab=out_b}
C {lab_pin.sym} 960 -270 0 1 {name=l20 lab=out_b}

T {wire estimates} -60 300 0 0 0.25 0.25 {}
C {capa.sym} 0 380 0 0 {name=Cw_in_b m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 350 0 1 {name=l21 lab=in_b}
C {lab_pin.sym} 0 410 0 1 {name=l22 lab=vss}
C {capa.sym} 300 380 0 0 {name=Cw_a m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 350 0 1 {name=l23 lab=out_b}
C {lab_pin.sym} 300 410 0 1 {name=l24 lab=vss}
C {capa.sym} 600 380 0 0 {name=Cw_b m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 350 0 1 {name=l25 lab=out}
C {lab_pin.sym} 600 410 0 1 {name=l26 lab=vss}

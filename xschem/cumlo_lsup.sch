v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_b on vddl, hv devices: with lv ones the whole circuit's operating point would not converge} -60 -300 0 0 0.25 0.25 {}
T {pull-downs win the latch
at 1.08 V gate, -40 C} 240 -320 0 0 0.25 0.25 {}
T {weak latch: l=2u} 340 -250 0 0 0.2 0.2 {}
T {weak latch: l=2u} 640 -250 0 0 0.2 0.2 {}
T {buffers: about 4 ns
into 1 pF at slow} 1140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=in_b}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M1p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=b}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=a}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M2p l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=a}
C {lab_pin.sym} 620 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=b}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=in_b}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=b}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M3p l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=b}
C {lab_pin.sym} 920 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=c}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=b}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=c}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M4p l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=c}
C {lab_pin.sym} 1220 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4n l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=c}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M5p l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 lab=a}
C {lab_pin.sym} 1520 -230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=d}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M5n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1520 -30 0 1 {name=l46 lab=d}
C {lab_pin.sym} 1520 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M6p l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=d}
C {lab_pin.sym} 1820 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 lab=out_b}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M6n l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l53 lab=d}
C {lab_pin.sym} 1820 -30 0 1 {name=l54 lab=out_b}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
T {wire estimates} -60 220 0 0 0.25 0.25 {}
C {capa.sym} 0 300 0 0 {name=Cw_in_b m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 270 0 1 {name=l57 lab=in_b}
C {lab_pin.sym} 0 330 0 1 {name=l58 lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw_a m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 270 0 1 {name=l59 lab=a}
C {lab_pin.sym} 300 330 0 1 {name=l60 lab=vss}
C {capa.sym} 600 300 0 0 {name=Cw_b m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 270 0 1 {name=l61 lab=b}
C {lab_pin.sym} 600 330 0 1 {name=l62 lab=vss}
C {capa.sym} 900 300 0 0 {name=Cw_c m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 270 0 1 {name=l63 lab=c}
C {lab_pin.sym} 900 330 0 1 {name=l64 lab=vss}
C {capa.sym} 1500 300 0 0 {name=Cw_d m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 270 0 1 {name=l65 lab=d}
C {lab_pin.sym} 1500 330 0 1 {name=l66 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -380 0 0 {name=p2 lab=out}
C {opin.sym} -300 -360 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vddl}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}

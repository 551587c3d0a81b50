v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cumlo_bias.py from its device list; edit that, not this file} -300 -480 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=en_b}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=band2}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=band3}
C {opin.sym} -300 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -300 -280 0 0 {name=p7 lab=vbc}
C {opin.sym} -300 -260 0 0 {name=p8 lab=vbt}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mr l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vr}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reference: 10 uA from iref; only small gates on vr, so it settles fast at a wake} 45 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=Sr l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {opens iref in power-down} 45 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mn1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=vn}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {4 uA into the nMOS reference} 345 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=Mnd l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=vn}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=Mcs l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l17 lab=vbc}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 620 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mcd l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=vbc}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vbc}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vdd}
T {cascode gate: weak diode, 0.5 V below vbp; 10 uA slews every cascode gate down within 0.5 us of a wake} 645 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=Mt1 l=2u w=42.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l25 lab=vbtr}
C {lab_pin.sym} 880 150 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 920 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l28 lab=vss}
T {21.2 uA: a 2.65 uA tail unit in bands 0-3 puts the highest bands at codes 12 to 28} 945 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=Mt3 l=2u w=21.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l29 lab=xt3}
C {lab_pin.sym} 1180 600 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 1220 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l32 lab=vss}
T {+10.8 uA: 4 uA a unit from band 4} 1245 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=St3a l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l33 lab=vbtr}
C {lab_pin.sym} 1180 750 0 0 {name=l34 lab=band2}
C {lab_pin.sym} 1220 780 0 1 {name=l35 lab=xt3}
C {lab_pin.sym} 1220 750 0 1 {name=l36 lab=vss}
T {on for band2 or band3} 1245 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=St3b l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l37 lab=vbtr}
C {lab_pin.sym} 1480 750 0 0 {name=l38 lab=band3}
C {lab_pin.sym} 1520 780 0 1 {name=l39 lab=xt3}
C {lab_pin.sym} 1520 750 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Mt2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=xt2}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vss}
T {+16 uA: 6 uA a unit in bands 8-15} 1245 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=St2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l45 lab=vbtr}
C {lab_pin.sym} 1180 150 0 0 {name=l46 lab=band3}
C {lab_pin.sym} 1220 180 0 1 {name=l47 lab=xt2}
C {lab_pin.sym} 1220 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mtd l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l49 lab=vbtr}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=vbtr}
C {lab_pin.sym} 920 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vdd}
T {tail reference: eight 4/2 units} 945 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rt w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l53 lab=vbtr}
C {lab_pin.sym} 1500 30 0 1 {name=l54 lab=vbt}
T {tail gate filter: 5 kohm} 1545 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=Ct model=cap_cmim w=60.0e-6 l=60.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l55 lab=vbt}
C {lab_pin.sym} 1700 30 0 1 {name=l56 lab=vdd}
T {10.8 pF to vdd: a segment switching on takes its gate charge from here} 1745 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=Pp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} -20 450 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 420 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l60 lab=vdd}
T {power-down: gates to rails} 45 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 450 0 0 {name=Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 480 0 1 {name=l61 lab=vr}
C {lab_pin.sym} 1180 450 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 420 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 450 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=Mpd l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1480 300 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1520 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l68 lab=vdd}
T {vbp for the detector and buffer: 10 uA, 0.5 uA/um like every 2/2 unit} 1545 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 450 0 0 {name=Mps l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 1480 450 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 1520 480 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l72 lab=vss}
T {10 uA} 1545 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=Pc l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l73 lab=vbc}
C {lab_pin.sym} 280 450 0 0 {name=l74 lab=en}
C {lab_pin.sym} 320 420 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 320 450 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=Pt l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l77 lab=vbtr}
C {lab_pin.sym} 580 450 0 0 {name=l78 lab=en}
C {lab_pin.sym} 620 420 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 450 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=Pn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l81 lab=vn}
C {lab_pin.sym} 880 450 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 920 480 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l84 lab=vss}

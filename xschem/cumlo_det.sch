v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=va}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=vb}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=det_rst}
C {ipin.sym} -300 -260 0 0 {name=p4 lab=det_rst_b}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=en_b}
C {ipin.sym} -300 -200 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 -180 0 0 {name=p8 lab=vbc}
C {opin.sym} -300 -160 0 0 {name=p9 lab=cmp}
C {iopin.sym} -300 -140 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p11 lab=vss}
T {I0 6 uA: the hold settles within a trial; four units in series for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ia1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MI3 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=ia1}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=ia2}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MI4 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=ia2}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ia3}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MI5 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=ia3}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=ih}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MI2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vbc}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=ih}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=th}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {threshold I0 R = 0.1 V: the reading at 0.54 Vpp} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 lab=th}
C {lab_pin.sym} 1300 30 0 1 {name=l22 lab=r1}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l23 lab=r1}
C {lab_pin.sym} 0 250 0 1 {name=l24 lab=r2}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R3 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l25 lab=r2}
C {lab_pin.sym} 260 250 0 1 {name=l26 lab=r3}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R4 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 1 {name=l27 lab=r3}
C {lab_pin.sym} 520 250 0 1 {name=l28 lab=hold}
T {follower: weak inversion at I0, 40 um2} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MF1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l29 lab=va}
C {lab_pin.sym} 800 190 0 1 {name=l30 lab=hold}
C {lab_pin.sym} 800 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l32 lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MF2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l33 lab=vb}
C {lab_pin.sym} 1060 190 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 1060 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l36 lab=hold}
T {12.7 pF: droop 12 mV a cycle at 40 MHz, 5 mV on the mean} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=C1 model=cap_cmim w=46u l=46u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l37 lab=hold}
C {lab_pin.sym} 1300 250 0 1 {name=l38 lab=vss}
T {reset: 60 uA against the followers} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} 20 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=sh}
C {lab_pin.sym} 20 440 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l43 lab=det_rst_b}
C {lab_pin.sym} 280 410 0 1 {name=l44 lab=sh}
C {lab_pin.sym} 280 470 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 280 440 0 1 {name=l46 lab=vdd}
T {replica I0, 6 uA} 560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MJ1 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 540 410 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=ja1}
C {lab_pin.sym} 540 440 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MJ3 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 800 410 0 1 {name=l52 lab=ja1}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=ja2}
C {lab_pin.sym} 800 440 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MJ4 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1060 410 0 1 {name=l56 lab=ja2}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=ja3}
C {lab_pin.sym} 1060 440 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MJ5 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 1320 410 0 1 {name=l60 lab=ja3}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=ir}
C {lab_pin.sym} 1320 440 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MJ2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l63 lab=vbc}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=ir}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=rep}
C {lab_pin.sym} 20 660 0 1 {name=l66 lab=vdd}
T {replica at the tank DC level} 300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MF3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 630 0 1 {name=l68 lab=rep}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l70 lab=rep}
T {as C1; the replica is never reset, so it stays settled} 560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=C2 model=cap_cmim w=46u l=46u m=4 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l71 lab=rep}
C {lab_pin.sym} 520 690 0 1 {name=l72 lab=vss}
T {tail 4 uA} 820 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MT1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 800 630 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 800 690 0 1 {name=l75 lab=it}
C {lab_pin.sym} 800 660 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MT2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l77 lab=vbc}
C {lab_pin.sym} 1060 630 0 1 {name=l78 lab=it}
C {lab_pin.sym} 1060 690 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1060 660 0 1 {name=l80 lab=vdd}
T {pair: 160 um2, gm/Id 13 at 2 uA} 1340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l81 lab=th}
C {lab_pin.sym} 1320 630 0 1 {name=l82 lab=tail}
C {lab_pin.sym} 1320 690 0 1 {name=l83 lab=d1}
C {lab_pin.sym} 1320 660 0 1 {name=l84 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MP2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 20 850 0 1 {name=l86 lab=tail}
C {lab_pin.sym} 20 910 0 1 {name=l87 lab=d2}
C {lab_pin.sym} 20 880 0 1 {name=l88 lab=tail}
T {diode loads: gm/Id 8, no slow node} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MN1 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l89 lab=d1}
C {lab_pin.sym} 280 850 0 1 {name=l90 lab=d1}
C {lab_pin.sym} 280 910 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MN2 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 540 850 0 1 {name=l94 lab=d2}
C {lab_pin.sym} 540 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l96 lab=vss}
T {4x mirrors: 8 uA a side} 820 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=MN3 l=10u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l97 lab=d2}
C {lab_pin.sym} 800 850 0 1 {name=l98 lab=x}
C {lab_pin.sym} 800 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MN5 l=10u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l101 lab=d1}
C {lab_pin.sym} 1060 850 0 1 {name=l102 lab=s2}
C {lab_pin.sym} 1060 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l104 lab=vss}
T {output mirror} 1340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MQ1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 0 {name=l105 lab=x}
C {lab_pin.sym} 1320 850 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1320 910 0 1 {name=l107 lab=x}
C {lab_pin.sym} 1320 880 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MQ2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l109 lab=x}
C {lab_pin.sym} 20 1070 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l111 lab=s2}
C {lab_pin.sym} 20 1100 0 1 {name=l112 lab=vdd}
T {s2 low when off} 300 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 280 1070 0 1 {name=l114 lab=s2}
C {lab_pin.sym} 280 1130 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l116 lab=vss}
T {nor: cmp low when off} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MO1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l117 lab=en_b}
C {lab_pin.sym} 540 1070 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 540 1130 0 1 {name=l119 lab=o1}
C {lab_pin.sym} 540 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=MO2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l121 lab=s2}
C {lab_pin.sym} 800 1070 0 1 {name=l122 lab=o1}
C {lab_pin.sym} 800 1130 0 1 {name=l123 lab=cmp}
C {lab_pin.sym} 800 1100 0 1 {name=l124 lab=vdd}
T {long L: crowbar at threshold} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=MO3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l125 lab=s2}
C {lab_pin.sym} 1060 1070 0 1 {name=l126 lab=cmp}
C {lab_pin.sym} 1060 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 1100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MO4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 0 {name=l129 lab=en_b}
C {lab_pin.sym} 1320 1070 0 1 {name=l130 lab=cmp}
C {lab_pin.sym} 1320 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1320 1100 0 1 {name=l132 lab=vss}
C {capa.sym} 0 1320 0 0 {name=Cw_va m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1290 0 1 {name=l133 lab=va}
C {lab_pin.sym} 0 1350 0 1 {name=l134 lab=vss}
C {capa.sym} 260 1320 0 0 {name=Cw_vb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1290 0 1 {name=l135 lab=vb}
C {lab_pin.sym} 260 1350 0 1 {name=l136 lab=vss}
C {capa.sym} 520 1320 0 0 {name=Cw_hold m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1290 0 1 {name=l137 lab=hold}
C {lab_pin.sym} 520 1350 0 1 {name=l138 lab=vss}
C {capa.sym} 780 1320 0 0 {name=Cw_rep m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 1290 0 1 {name=l139 lab=rep}
C {lab_pin.sym} 780 1350 0 1 {name=l140 lab=vss}
C {capa.sym} 1040 1320 0 0 {name=Cw_th m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1290 0 1 {name=l141 lab=th}
C {lab_pin.sym} 1040 1350 0 1 {name=l142 lab=vss}
C {capa.sym} 1300 1320 0 0 {name=Cw_s2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 1290 0 1 {name=l143 lab=s2}
C {lab_pin.sym} 1300 1350 0 1 {name=l144 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw_cmp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1510 0 1 {name=l145 lab=cmp}
C {lab_pin.sym} 0 1570 0 1 {name=l146 lab=vss}
T {en, det_rst not needed here} -300 -60 0 0 0.25 0.25 {}
T {typed out by cumlo_det.py from its device list; edit that, not this file} -300 -520 0 0 0.25 0.25 {}

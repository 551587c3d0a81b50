v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cumlo_bank.py from its device list; edit that, not this file} -400 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=va}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vb}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=b0_b}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=b1_b}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=b2_b}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=b3_b}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=prech_b}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vss}
C {capa.sym} -300 -300 0 0 {name=Cw_va m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=va}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=vss}
C {capa.sym} -300 -150 0 0 {name=Cw_vb m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 -180 0 1 {name=l3 lab=vb}
C {lab_pin.sym} -300 -120 0 1 {name=l4 lab=vss}
T {top metal bus, wire estimate} -270 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rg0 w=0.5e-6 l=345e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l5 lab=b0}
C {lab_pin.sym} 0 -470 0 1 {name=l6 lab=g0}
T {gate rc: 50 ns edges} 30 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -380 0 0 {name=Mbr0 l=0.45u w=55u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -380 0 0 {name=l7 lab=g0}
C {lab_pin.sym} 80 -410 0 1 {name=l8 lab=da0}
C {lab_pin.sym} 80 -350 0 1 {name=l9 lab=db0}
C {lab_pin.sym} 80 -380 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -260 0 0 {name=Mga0 l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -260 0 0 {name=l11 lab=g0}
C {lab_pin.sym} 80 -290 0 1 {name=l12 lab=da0}
C {lab_pin.sym} 80 -230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 80 -260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -140 0 0 {name=Mgb0 l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -140 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 80 -170 0 1 {name=l16 lab=db0}
C {lab_pin.sym} 80 -110 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 80 -140 0 1 {name=l18 lab=vss}
T {long l: slow drain fall, no kick} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mpca0 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l19 lab=g0}
C {lab_pin.sym} 80 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 80 30 0 1 {name=l21 lab=xa0}
C {lab_pin.sym} 80 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 90 0 0 {name=Mpsa0 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 90 0 0 {name=l23 lab=prech_b}
C {lab_pin.sym} 80 60 0 1 {name=l24 lab=xa0}
C {lab_pin.sym} 80 120 0 1 {name=l25 lab=da0}
C {lab_pin.sym} 80 90 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 90 0 0 {name=Mha0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 90 0 0 {name=l27 lab=da0}
C {lab_pin.sym} 200 60 0 1 {name=l28 lab=b0_b}
C {lab_pin.sym} 200 120 0 1 {name=l29 lab=da0}
C {lab_pin.sym} 200 90 0 1 {name=l30 lab=vdd}
C {capa.sym} 260 90 0 0 {name=Cw_da0 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 60 0 1 {name=l31 lab=da0}
C {lab_pin.sym} 260 120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 300 0 0 {name=Mpcb0 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 300 0 0 {name=l33 lab=g0}
C {lab_pin.sym} 80 270 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 80 330 0 1 {name=l35 lab=xb0}
C {lab_pin.sym} 80 300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 390 0 0 {name=Mpsb0 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l37 lab=prech_b}
C {lab_pin.sym} 80 360 0 1 {name=l38 lab=xb0}
C {lab_pin.sym} 80 420 0 1 {name=l39 lab=db0}
C {lab_pin.sym} 80 390 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 390 0 0 {name=Mhb0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 390 0 0 {name=l41 lab=db0}
C {lab_pin.sym} 200 360 0 1 {name=l42 lab=b0_b}
C {lab_pin.sym} 200 420 0 1 {name=l43 lab=db0}
C {lab_pin.sym} 200 390 0 1 {name=l44 lab=vdd}
C {capa.sym} 260 390 0 0 {name=Cw_db0 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 360 0 1 {name=l45 lab=db0}
C {lab_pin.sym} 260 420 0 1 {name=l46 lab=vss}
T {weak diode: off near vdd, no q loss} 200 40 0 0 0.2 0.2 {}
T {plate 16 ff a unit, wire estimate} 290 130 0 0 0.2 0.2 {}
T {precharge: 98% of vdd in 250 ns} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ca0_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=va}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=da0}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cb0_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 lab=vb}
C {lab_pin.sym} 0 830 0 1 {name=l50 lab=db0}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=Rg1 w=0.5e-6 l=172e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 1 {name=l51 lab=b1}
C {lab_pin.sym} 400 -470 0 1 {name=l52 lab=g1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -380 0 0 {name=Mbr1 l=0.45u w=110u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -380 0 0 {name=l53 lab=g1}
C {lab_pin.sym} 480 -410 0 1 {name=l54 lab=da1}
C {lab_pin.sym} 480 -350 0 1 {name=l55 lab=db1}
C {lab_pin.sym} 480 -380 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -260 0 0 {name=Mga1 l=4u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -260 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 480 -290 0 1 {name=l58 lab=da1}
C {lab_pin.sym} 480 -230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 480 -260 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -140 0 0 {name=Mgb1 l=4u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 480 -170 0 1 {name=l62 lab=db1}
C {lab_pin.sym} 480 -110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 480 -140 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=Mpca1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l65 lab=g1}
C {lab_pin.sym} 480 -30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l67 lab=xa1}
C {lab_pin.sym} 480 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 90 0 0 {name=Mpsa1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l69 lab=prech_b}
C {lab_pin.sym} 480 60 0 1 {name=l70 lab=xa1}
C {lab_pin.sym} 480 120 0 1 {name=l71 lab=da1}
C {lab_pin.sym} 480 90 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 90 0 0 {name=Mha1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 90 0 0 {name=l73 lab=da1}
C {lab_pin.sym} 600 60 0 1 {name=l74 lab=b1_b}
C {lab_pin.sym} 600 120 0 1 {name=l75 lab=da1}
C {lab_pin.sym} 600 90 0 1 {name=l76 lab=vdd}
C {capa.sym} 660 90 0 0 {name=Cw_da1 m=1 value=36f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 60 0 1 {name=l77 lab=da1}
C {lab_pin.sym} 660 120 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 300 0 0 {name=Mpcb1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l79 lab=g1}
C {lab_pin.sym} 480 270 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 480 330 0 1 {name=l81 lab=xb1}
C {lab_pin.sym} 480 300 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 390 0 0 {name=Mpsb1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l83 lab=prech_b}
C {lab_pin.sym} 480 360 0 1 {name=l84 lab=xb1}
C {lab_pin.sym} 480 420 0 1 {name=l85 lab=db1}
C {lab_pin.sym} 480 390 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 390 0 0 {name=Mhb1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 390 0 0 {name=l87 lab=db1}
C {lab_pin.sym} 600 360 0 1 {name=l88 lab=b1_b}
C {lab_pin.sym} 600 420 0 1 {name=l89 lab=db1}
C {lab_pin.sym} 600 390 0 1 {name=l90 lab=vdd}
C {capa.sym} 660 390 0 0 {name=Cw_db1 m=1 value=36f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 360 0 1 {name=l91 lab=db1}
C {lab_pin.sym} 660 420 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=Ca1_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l93 lab=va}
C {lab_pin.sym} 400 630 0 1 {name=l94 lab=da1}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=Ca1_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l95 lab=va}
C {lab_pin.sym} 460 630 0 1 {name=l96 lab=da1}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cb1_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l97 lab=vb}
C {lab_pin.sym} 400 830 0 1 {name=l98 lab=db1}
C {sg13g2_pr/cap_cmim.sym} 460 800 0 0 {name=Cb1_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l99 lab=vb}
C {lab_pin.sym} 460 830 0 1 {name=l100 lab=db1}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=Rg2 w=1e-6 l=172e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 1 {name=l101 lab=b2}
C {lab_pin.sym} 800 -470 0 1 {name=l102 lab=g2}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -380 0 0 {name=Mbr2 l=0.45u w=220u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -380 0 0 {name=l103 lab=g2}
C {lab_pin.sym} 880 -410 0 1 {name=l104 lab=da2}
C {lab_pin.sym} 880 -350 0 1 {name=l105 lab=db2}
C {lab_pin.sym} 880 -380 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -260 0 0 {name=Mga2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -260 0 0 {name=l107 lab=g2}
C {lab_pin.sym} 880 -290 0 1 {name=l108 lab=da2}
C {lab_pin.sym} 880 -230 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 880 -260 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -140 0 0 {name=Mgb2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -140 0 0 {name=l111 lab=g2}
C {lab_pin.sym} 880 -170 0 1 {name=l112 lab=db2}
C {lab_pin.sym} 880 -110 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 880 -140 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 0 0 0 {name=Mpca2 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 880 -30 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 880 30 0 1 {name=l117 lab=xa2}
C {lab_pin.sym} 880 0 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 90 0 0 {name=Mpsa2 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 90 0 0 {name=l119 lab=prech_b}
C {lab_pin.sym} 880 60 0 1 {name=l120 lab=xa2}
C {lab_pin.sym} 880 120 0 1 {name=l121 lab=da2}
C {lab_pin.sym} 880 90 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 90 0 0 {name=Mha2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 90 0 0 {name=l123 lab=da2}
C {lab_pin.sym} 1000 60 0 1 {name=l124 lab=b2_b}
C {lab_pin.sym} 1000 120 0 1 {name=l125 lab=da2}
C {lab_pin.sym} 1000 90 0 1 {name=l126 lab=vdd}
C {capa.sym} 1060 90 0 0 {name=Cw_da2 m=1 value=68f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 60 0 1 {name=l127 lab=da2}
C {lab_pin.sym} 1060 120 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 300 0 0 {name=Mpcb2 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 300 0 0 {name=l129 lab=g2}
C {lab_pin.sym} 880 270 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 880 330 0 1 {name=l131 lab=xb2}
C {lab_pin.sym} 880 300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 390 0 0 {name=Mpsb2 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l133 lab=prech_b}
C {lab_pin.sym} 880 360 0 1 {name=l134 lab=xb2}
C {lab_pin.sym} 880 420 0 1 {name=l135 lab=db2}
C {lab_pin.sym} 880 390 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 390 0 0 {name=Mhb2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 390 0 0 {name=l137 lab=db2}
C {lab_pin.sym} 1000 360 0 1 {name=l138 lab=b2_b}
C {lab_pin.sym} 1000 420 0 1 {name=l139 lab=db2}
C {lab_pin.sym} 1000 390 0 1 {name=l140 lab=vdd}
C {capa.sym} 1060 390 0 0 {name=Cw_db2 m=1 value=68f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 360 0 1 {name=l141 lab=db2}
C {lab_pin.sym} 1060 420 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Ca2_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l143 lab=va}
C {lab_pin.sym} 800 630 0 1 {name=l144 lab=da2}
C {sg13g2_pr/cap_cmim.sym} 860 600 0 0 {name=Ca2_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l145 lab=va}
C {lab_pin.sym} 860 630 0 1 {name=l146 lab=da2}
C {sg13g2_pr/cap_cmim.sym} 920 600 0 0 {name=Ca2_2 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l147 lab=va}
C {lab_pin.sym} 920 630 0 1 {name=l148 lab=da2}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=Ca2_3 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l149 lab=va}
C {lab_pin.sym} 980 630 0 1 {name=l150 lab=da2}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=Cb2_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l151 lab=vb}
C {lab_pin.sym} 800 830 0 1 {name=l152 lab=db2}
C {sg13g2_pr/cap_cmim.sym} 860 800 0 0 {name=Cb2_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l153 lab=vb}
C {lab_pin.sym} 860 830 0 1 {name=l154 lab=db2}
C {sg13g2_pr/cap_cmim.sym} 920 800 0 0 {name=Cb2_2 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l155 lab=vb}
C {lab_pin.sym} 920 830 0 1 {name=l156 lab=db2}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=Cb2_3 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l157 lab=vb}
C {lab_pin.sym} 980 830 0 1 {name=l158 lab=db2}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=Rg3 w=1e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l159 lab=b3}
C {lab_pin.sym} 1200 -470 0 1 {name=l160 lab=g3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -380 0 0 {name=Mbr3 l=0.45u w=440u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -380 0 0 {name=l161 lab=g3}
C {lab_pin.sym} 1280 -410 0 1 {name=l162 lab=da3}
C {lab_pin.sym} 1280 -350 0 1 {name=l163 lab=db3}
C {lab_pin.sym} 1280 -380 0 1 {name=l164 lab=vss}
T {bridge: half the off cap of grounded switches at equal q} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -260 0 0 {name=Mga3 l=4u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -260 0 0 {name=l165 lab=g3}
C {lab_pin.sym} 1280 -290 0 1 {name=l166 lab=da3}
C {lab_pin.sym} 1280 -230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1280 -260 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -140 0 0 {name=Mgb3 l=4u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -140 0 0 {name=l169 lab=g3}
C {lab_pin.sym} 1280 -170 0 1 {name=l170 lab=db3}
C {lab_pin.sym} 1280 -110 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1280 -140 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=Mpca3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l173 lab=g3}
C {lab_pin.sym} 1280 -30 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l175 lab=xa3}
C {lab_pin.sym} 1280 0 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 90 0 0 {name=Mpsa3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 90 0 0 {name=l177 lab=prech_b}
C {lab_pin.sym} 1280 60 0 1 {name=l178 lab=xa3}
C {lab_pin.sym} 1280 120 0 1 {name=l179 lab=da3}
C {lab_pin.sym} 1280 90 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 90 0 0 {name=Mha3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 90 0 0 {name=l181 lab=da3}
C {lab_pin.sym} 1400 60 0 1 {name=l182 lab=b3_b}
C {lab_pin.sym} 1400 120 0 1 {name=l183 lab=da3}
C {lab_pin.sym} 1400 90 0 1 {name=l184 lab=vdd}
C {capa.sym} 1460 90 0 0 {name=Cw_da3 m=1 value=132f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1460 60 0 1 {name=l185 lab=da3}
C {lab_pin.sym} 1460 120 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=Mpcb3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 0 {name=l187 lab=g3}
C {lab_pin.sym} 1280 270 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1280 330 0 1 {name=l189 lab=xb3}
C {lab_pin.sym} 1280 300 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 390 0 0 {name=Mpsb3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l191 lab=prech_b}
C {lab_pin.sym} 1280 360 0 1 {name=l192 lab=xb3}
C {lab_pin.sym} 1280 420 0 1 {name=l193 lab=db3}
C {lab_pin.sym} 1280 390 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 390 0 0 {name=Mhb3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 390 0 0 {name=l195 lab=db3}
C {lab_pin.sym} 1400 360 0 1 {name=l196 lab=b3_b}
C {lab_pin.sym} 1400 420 0 1 {name=l197 lab=db3}
C {lab_pin.sym} 1400 390 0 1 {name=l198 lab=vdd}
C {capa.sym} 1460 390 0 0 {name=Cw_db3 m=1 value=132f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1460 360 0 1 {name=l199 lab=db3}
C {lab_pin.sym} 1460 420 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Ca3_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l201 lab=va}
C {lab_pin.sym} 1200 630 0 1 {name=l202 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=Ca3_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l203 lab=va}
C {lab_pin.sym} 1260 630 0 1 {name=l204 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1320 600 0 0 {name=Ca3_2 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l205 lab=va}
C {lab_pin.sym} 1320 630 0 1 {name=l206 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1380 600 0 0 {name=Ca3_3 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l207 lab=va}
C {lab_pin.sym} 1380 630 0 1 {name=l208 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=Ca3_4 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 1 {name=l209 lab=va}
C {lab_pin.sym} 1440 630 0 1 {name=l210 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=Ca3_5 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l211 lab=va}
C {lab_pin.sym} 1500 630 0 1 {name=l212 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=Ca3_6 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l213 lab=va}
C {lab_pin.sym} 1560 630 0 1 {name=l214 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1620 600 0 0 {name=Ca3_7 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l215 lab=va}
C {lab_pin.sym} 1620 630 0 1 {name=l216 lab=da3}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=Cb3_0 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l217 lab=vb}
C {lab_pin.sym} 1200 830 0 1 {name=l218 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1260 800 0 0 {name=Cb3_1 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l219 lab=vb}
C {lab_pin.sym} 1260 830 0 1 {name=l220 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1320 800 0 0 {name=Cb3_2 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l221 lab=vb}
C {lab_pin.sym} 1320 830 0 1 {name=l222 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1380 800 0 0 {name=Cb3_3 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l223 lab=vb}
C {lab_pin.sym} 1380 830 0 1 {name=l224 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=Cb3_4 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 1 {name=l225 lab=vb}
C {lab_pin.sym} 1440 830 0 1 {name=l226 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=Cb3_5 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l227 lab=vb}
C {lab_pin.sym} 1500 830 0 1 {name=l228 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=Cb3_6 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 1 {name=l229 lab=vb}
C {lab_pin.sym} 1560 830 0 1 {name=l230 lab=db3}
C {sg13g2_pr/cap_cmim.sym} 1620 800 0 0 {name=Cb3_7 model=cap_cmim w=39.9e-6 l=39.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l231 lab=vb}
C {lab_pin.sym} 1620 830 0 1 {name=l232 lab=db3}
T {unit 2.39 pf, repeated for the binary ratio} 0 660 0 0 0.2 0.2 {}

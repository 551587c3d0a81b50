v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cumlo_core.py from its device list; edit that, not this file} -300 -480 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=va}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vb}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vtune}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=s0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=s1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=s2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=s3}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=s4}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=s0_b}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=s1_b}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=s2_b}
C {ipin.sym} -300 -180 0 0 {name=p12 lab=s3_b}
C {ipin.sym} -300 -160 0 0 {name=p13 lab=s4_b}
C {ipin.sym} -300 -140 0 0 {name=p14 lab=vbt}
C {ipin.sym} -300 -120 0 0 {name=p15 lab=vbc}
C {iopin.sym} -300 -100 0 0 {name=p16 lab=vddc}
C {iopin.sym} -300 -80 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M10 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=va}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=n0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=n0}
T {pair: 2 x 10/0.45, gm/Id 20 at 2 uA a finger; ng=1 keeps gate loss off the tank} 45 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {name=M20 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l5 lab=vb}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=va}
C {lab_pin.sym} 170 -30 0 1 {name=l7 lab=n0}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=n0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=Mc0_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=n0}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=vbc}
C {lab_pin.sym} 20 -180 0 1 {name=l11 lab=t0_0}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vddc}
T {cascode: 1 units 4/1} 45 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mb0_0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=t0_0}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=g0}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=vddc}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vddc}
T {tail: a unit 4/2 on vddc, 2.65, 4 or 6 uA by band; long L for flicker} 45 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=Sa0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l17 lab=g0}
C {lab_pin.sym} -20 -450 0 0 {name=l18 lab=s0_b}
C {lab_pin.sym} 20 -480 0 1 {name=l19 lab=vbt}
C {lab_pin.sym} 20 -450 0 1 {name=l20 lab=vddc}
T {on: tail gate to vbt} 45 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -450 0 0 {name=Sb0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -420 0 1 {name=l21 lab=g0}
C {lab_pin.sym} 130 -450 0 0 {name=l22 lab=s0}
C {lab_pin.sym} 170 -480 0 1 {name=l23 lab=vddc}
C {lab_pin.sym} 170 -450 0 1 {name=l24 lab=vddc}
T {off: tail gate to vddc} 195 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M11 l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=va}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=n1}
T {pair: 4 units} 1245 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=M21 l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 1330 0 0 0 {name=l30 lab=va}
C {lab_pin.sym} 1370 -30 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 1370 0 0 1 {name=l32 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=Mc1_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 1180 -150 0 0 {name=l34 lab=vbc}
C {lab_pin.sym} 1220 -180 0 1 {name=l35 lab=t1_0}
C {lab_pin.sym} 1220 -150 0 1 {name=l36 lab=vddc}
T {cascode: 2 units 4/1} 1245 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Mb1_0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 lab=t1_0}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=g1}
C {lab_pin.sym} 1220 -330 0 1 {name=l39 lab=vddc}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 lab=vddc}
T {tail: 2 units} 1245 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -150 0 0 {name=Mc1_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 1240 -150 0 0 {name=l42 lab=vbc}
C {lab_pin.sym} 1280 -180 0 1 {name=l43 lab=t1_1}
C {lab_pin.sym} 1280 -150 0 1 {name=l44 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -300 0 0 {name=Mb1_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 1 {name=l45 lab=t1_1}
C {lab_pin.sym} 1240 -300 0 0 {name=l46 lab=g1}
C {lab_pin.sym} 1280 -330 0 1 {name=l47 lab=vddc}
C {lab_pin.sym} 1280 -300 0 1 {name=l48 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=Sa1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 1 {name=l49 lab=g1}
C {lab_pin.sym} 1180 -450 0 0 {name=l50 lab=s1_b}
C {lab_pin.sym} 1220 -480 0 1 {name=l51 lab=vbt}
C {lab_pin.sym} 1220 -450 0 1 {name=l52 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -450 0 0 {name=Sb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -420 0 1 {name=l53 lab=g1}
C {lab_pin.sym} 1330 -450 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 1370 -480 0 1 {name=l55 lab=vddc}
C {lab_pin.sym} 1370 -450 0 1 {name=l56 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M12 l=0.45u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l57 lab=va}
C {lab_pin.sym} 2380 0 0 0 {name=l58 lab=vb}
C {lab_pin.sym} 2420 -30 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 2420 0 0 1 {name=l60 lab=n2}
T {pair: 8 units} 2445 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 0 0 0 {name=M22 l=0.45u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 30 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 2530 0 0 0 {name=l62 lab=va}
C {lab_pin.sym} 2570 -30 0 1 {name=l63 lab=n2}
C {lab_pin.sym} 2570 0 0 1 {name=l64 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=Mc2_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -120 0 1 {name=l65 lab=n2}
C {lab_pin.sym} 2380 -150 0 0 {name=l66 lab=vbc}
C {lab_pin.sym} 2420 -180 0 1 {name=l67 lab=t2_0}
C {lab_pin.sym} 2420 -150 0 1 {name=l68 lab=vddc}
T {cascode: 4 units 4/1} 2445 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=Mb2_0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l69 lab=t2_0}
C {lab_pin.sym} 2380 -300 0 0 {name=l70 lab=g2}
C {lab_pin.sym} 2420 -330 0 1 {name=l71 lab=vddc}
C {lab_pin.sym} 2420 -300 0 1 {name=l72 lab=vddc}
T {tail: 4 units} 2445 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -150 0 0 {name=Mc2_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -120 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 2440 -150 0 0 {name=l74 lab=vbc}
C {lab_pin.sym} 2480 -180 0 1 {name=l75 lab=t2_1}
C {lab_pin.sym} 2480 -150 0 1 {name=l76 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -300 0 0 {name=Mb2_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -270 0 1 {name=l77 lab=t2_1}
C {lab_pin.sym} 2440 -300 0 0 {name=l78 lab=g2}
C {lab_pin.sym} 2480 -330 0 1 {name=l79 lab=vddc}
C {lab_pin.sym} 2480 -300 0 1 {name=l80 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -150 0 0 {name=Mc2_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -120 0 1 {name=l81 lab=n2}
C {lab_pin.sym} 2500 -150 0 0 {name=l82 lab=vbc}
C {lab_pin.sym} 2540 -180 0 1 {name=l83 lab=t2_2}
C {lab_pin.sym} 2540 -150 0 1 {name=l84 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -300 0 0 {name=Mb2_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -270 0 1 {name=l85 lab=t2_2}
C {lab_pin.sym} 2500 -300 0 0 {name=l86 lab=g2}
C {lab_pin.sym} 2540 -330 0 1 {name=l87 lab=vddc}
C {lab_pin.sym} 2540 -300 0 1 {name=l88 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -150 0 0 {name=Mc2_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -120 0 1 {name=l89 lab=n2}
C {lab_pin.sym} 2560 -150 0 0 {name=l90 lab=vbc}
C {lab_pin.sym} 2600 -180 0 1 {name=l91 lab=t2_3}
C {lab_pin.sym} 2600 -150 0 1 {name=l92 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -300 0 0 {name=Mb2_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -270 0 1 {name=l93 lab=t2_3}
C {lab_pin.sym} 2560 -300 0 0 {name=l94 lab=g2}
C {lab_pin.sym} 2600 -330 0 1 {name=l95 lab=vddc}
C {lab_pin.sym} 2600 -300 0 1 {name=l96 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=Sa2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 1 {name=l97 lab=g2}
C {lab_pin.sym} 2380 -450 0 0 {name=l98 lab=s2_b}
C {lab_pin.sym} 2420 -480 0 1 {name=l99 lab=vbt}
C {lab_pin.sym} 2420 -450 0 1 {name=l100 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -450 0 0 {name=Sb2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -420 0 1 {name=l101 lab=g2}
C {lab_pin.sym} 2530 -450 0 0 {name=l102 lab=s2}
C {lab_pin.sym} 2570 -480 0 1 {name=l103 lab=vddc}
C {lab_pin.sym} 2570 -450 0 1 {name=l104 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M13 l=0.45u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l105 lab=va}
C {lab_pin.sym} 3580 0 0 0 {name=l106 lab=vb}
C {lab_pin.sym} 3620 -30 0 1 {name=l107 lab=n3}
C {lab_pin.sym} 3620 0 0 1 {name=l108 lab=n3}
T {pair: 16 units} 3645 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 0 0 0 {name=M23 l=0.45u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 30 0 1 {name=l109 lab=vb}
C {lab_pin.sym} 3730 0 0 0 {name=l110 lab=va}
C {lab_pin.sym} 3770 -30 0 1 {name=l111 lab=n3}
C {lab_pin.sym} 3770 0 0 1 {name=l112 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -150 0 0 {name=Mc3_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -120 0 1 {name=l113 lab=n3}
C {lab_pin.sym} 3580 -150 0 0 {name=l114 lab=vbc}
C {lab_pin.sym} 3620 -180 0 1 {name=l115 lab=t3_0}
C {lab_pin.sym} 3620 -150 0 1 {name=l116 lab=vddc}
T {cascode: 8 units 4/1} 3645 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -300 0 0 {name=Mb3_0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 1 {name=l117 lab=t3_0}
C {lab_pin.sym} 3580 -300 0 0 {name=l118 lab=g3}
C {lab_pin.sym} 3620 -330 0 1 {name=l119 lab=vddc}
C {lab_pin.sym} 3620 -300 0 1 {name=l120 lab=vddc}
T {tail: 8 units} 3645 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -150 0 0 {name=Mc3_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -120 0 1 {name=l121 lab=n3}
C {lab_pin.sym} 3640 -150 0 0 {name=l122 lab=vbc}
C {lab_pin.sym} 3680 -180 0 1 {name=l123 lab=t3_1}
C {lab_pin.sym} 3680 -150 0 1 {name=l124 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -300 0 0 {name=Mb3_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -270 0 1 {name=l125 lab=t3_1}
C {lab_pin.sym} 3640 -300 0 0 {name=l126 lab=g3}
C {lab_pin.sym} 3680 -330 0 1 {name=l127 lab=vddc}
C {lab_pin.sym} 3680 -300 0 1 {name=l128 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -150 0 0 {name=Mc3_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -120 0 1 {name=l129 lab=n3}
C {lab_pin.sym} 3700 -150 0 0 {name=l130 lab=vbc}
C {lab_pin.sym} 3740 -180 0 1 {name=l131 lab=t3_2}
C {lab_pin.sym} 3740 -150 0 1 {name=l132 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -300 0 0 {name=Mb3_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -270 0 1 {name=l133 lab=t3_2}
C {lab_pin.sym} 3700 -300 0 0 {name=l134 lab=g3}
C {lab_pin.sym} 3740 -330 0 1 {name=l135 lab=vddc}
C {lab_pin.sym} 3740 -300 0 1 {name=l136 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -150 0 0 {name=Mc3_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -120 0 1 {name=l137 lab=n3}
C {lab_pin.sym} 3760 -150 0 0 {name=l138 lab=vbc}
C {lab_pin.sym} 3800 -180 0 1 {name=l139 lab=t3_3}
C {lab_pin.sym} 3800 -150 0 1 {name=l140 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -300 0 0 {name=Mb3_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -270 0 1 {name=l141 lab=t3_3}
C {lab_pin.sym} 3760 -300 0 0 {name=l142 lab=g3}
C {lab_pin.sym} 3800 -330 0 1 {name=l143 lab=vddc}
C {lab_pin.sym} 3800 -300 0 1 {name=l144 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -150 0 0 {name=Mc3_4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -120 0 1 {name=l145 lab=n3}
C {lab_pin.sym} 3820 -150 0 0 {name=l146 lab=vbc}
C {lab_pin.sym} 3860 -180 0 1 {name=l147 lab=t3_4}
C {lab_pin.sym} 3860 -150 0 1 {name=l148 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -300 0 0 {name=Mb3_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -270 0 1 {name=l149 lab=t3_4}
C {lab_pin.sym} 3820 -300 0 0 {name=l150 lab=g3}
C {lab_pin.sym} 3860 -330 0 1 {name=l151 lab=vddc}
C {lab_pin.sym} 3860 -300 0 1 {name=l152 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -150 0 0 {name=Mc3_5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -120 0 1 {name=l153 lab=n3}
C {lab_pin.sym} 3880 -150 0 0 {name=l154 lab=vbc}
C {lab_pin.sym} 3920 -180 0 1 {name=l155 lab=t3_5}
C {lab_pin.sym} 3920 -150 0 1 {name=l156 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -300 0 0 {name=Mb3_5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -270 0 1 {name=l157 lab=t3_5}
C {lab_pin.sym} 3880 -300 0 0 {name=l158 lab=g3}
C {lab_pin.sym} 3920 -330 0 1 {name=l159 lab=vddc}
C {lab_pin.sym} 3920 -300 0 1 {name=l160 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -150 0 0 {name=Mc3_6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -120 0 1 {name=l161 lab=n3}
C {lab_pin.sym} 3940 -150 0 0 {name=l162 lab=vbc}
C {lab_pin.sym} 3980 -180 0 1 {name=l163 lab=t3_6}
C {lab_pin.sym} 3980 -150 0 1 {name=l164 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -300 0 0 {name=Mb3_6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -270 0 1 {name=l165 lab=t3_6}
C {lab_pin.sym} 3940 -300 0 0 {name=l166 lab=g3}
C {lab_pin.sym} 3980 -330 0 1 {name=l167 lab=vddc}
C {lab_pin.sym} 3980 -300 0 1 {name=l168 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -150 0 0 {name=Mc3_7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -120 0 1 {name=l169 lab=n3}
C {lab_pin.sym} 4000 -150 0 0 {name=l170 lab=vbc}
C {lab_pin.sym} 4040 -180 0 1 {name=l171 lab=t3_7}
C {lab_pin.sym} 4040 -150 0 1 {name=l172 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -300 0 0 {name=Mb3_7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -270 0 1 {name=l173 lab=t3_7}
C {lab_pin.sym} 4000 -300 0 0 {name=l174 lab=g3}
C {lab_pin.sym} 4040 -330 0 1 {name=l175 lab=vddc}
C {lab_pin.sym} 4040 -300 0 1 {name=l176 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -450 0 0 {name=Sa3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -420 0 1 {name=l177 lab=g3}
C {lab_pin.sym} 3580 -450 0 0 {name=l178 lab=s3_b}
C {lab_pin.sym} 3620 -480 0 1 {name=l179 lab=vbt}
C {lab_pin.sym} 3620 -450 0 1 {name=l180 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 -450 0 0 {name=Sb3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 -420 0 1 {name=l181 lab=g3}
C {lab_pin.sym} 3730 -450 0 0 {name=l182 lab=s3}
C {lab_pin.sym} 3770 -480 0 1 {name=l183 lab=vddc}
C {lab_pin.sym} 3770 -450 0 1 {name=l184 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=M14 l=0.45u w=10u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l185 lab=va}
C {lab_pin.sym} 4780 0 0 0 {name=l186 lab=vb}
C {lab_pin.sym} 4820 -30 0 1 {name=l187 lab=n4}
C {lab_pin.sym} 4820 0 0 1 {name=l188 lab=n4}
T {pair: 32 units} 4845 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 0 0 0 {name=M24 l=0.45u w=10u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4970 30 0 1 {name=l189 lab=vb}
C {lab_pin.sym} 4930 0 0 0 {name=l190 lab=va}
C {lab_pin.sym} 4970 -30 0 1 {name=l191 lab=n4}
C {lab_pin.sym} 4970 0 0 1 {name=l192 lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -150 0 0 {name=Mc4_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -120 0 1 {name=l193 lab=n4}
C {lab_pin.sym} 4780 -150 0 0 {name=l194 lab=vbc}
C {lab_pin.sym} 4820 -180 0 1 {name=l195 lab=t4_0}
C {lab_pin.sym} 4820 -150 0 1 {name=l196 lab=vddc}
T {cascode: 16 units 4/1} 4845 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -300 0 0 {name=Mb4_0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 1 {name=l197 lab=t4_0}
C {lab_pin.sym} 4780 -300 0 0 {name=l198 lab=g4}
C {lab_pin.sym} 4820 -330 0 1 {name=l199 lab=vddc}
C {lab_pin.sym} 4820 -300 0 1 {name=l200 lab=vddc}
T {tail: 16 units} 4845 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 -150 0 0 {name=Mc4_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -120 0 1 {name=l201 lab=n4}
C {lab_pin.sym} 4840 -150 0 0 {name=l202 lab=vbc}
C {lab_pin.sym} 4880 -180 0 1 {name=l203 lab=t4_1}
C {lab_pin.sym} 4880 -150 0 1 {name=l204 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 -300 0 0 {name=Mb4_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -270 0 1 {name=l205 lab=t4_1}
C {lab_pin.sym} 4840 -300 0 0 {name=l206 lab=g4}
C {lab_pin.sym} 4880 -330 0 1 {name=l207 lab=vddc}
C {lab_pin.sym} 4880 -300 0 1 {name=l208 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 -150 0 0 {name=Mc4_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -120 0 1 {name=l209 lab=n4}
C {lab_pin.sym} 4900 -150 0 0 {name=l210 lab=vbc}
C {lab_pin.sym} 4940 -180 0 1 {name=l211 lab=t4_2}
C {lab_pin.sym} 4940 -150 0 1 {name=l212 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 -300 0 0 {name=Mb4_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -270 0 1 {name=l213 lab=t4_2}
C {lab_pin.sym} 4900 -300 0 0 {name=l214 lab=g4}
C {lab_pin.sym} 4940 -330 0 1 {name=l215 lab=vddc}
C {lab_pin.sym} 4940 -300 0 1 {name=l216 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -150 0 0 {name=Mc4_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 -120 0 1 {name=l217 lab=n4}
C {lab_pin.sym} 4960 -150 0 0 {name=l218 lab=vbc}
C {lab_pin.sym} 5000 -180 0 1 {name=l219 lab=t4_3}
C {lab_pin.sym} 5000 -150 0 1 {name=l220 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -300 0 0 {name=Mb4_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 -270 0 1 {name=l221 lab=t4_3}
C {lab_pin.sym} 4960 -300 0 0 {name=l222 lab=g4}
C {lab_pin.sym} 5000 -330 0 1 {name=l223 lab=vddc}
C {lab_pin.sym} 5000 -300 0 1 {name=l224 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -150 0 0 {name=Mc4_4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -120 0 1 {name=l225 lab=n4}
C {lab_pin.sym} 5020 -150 0 0 {name=l226 lab=vbc}
C {lab_pin.sym} 5060 -180 0 1 {name=l227 lab=t4_4}
C {lab_pin.sym} 5060 -150 0 1 {name=l228 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -300 0 0 {name=Mb4_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -270 0 1 {name=l229 lab=t4_4}
C {lab_pin.sym} 5020 -300 0 0 {name=l230 lab=g4}
C {lab_pin.sym} 5060 -330 0 1 {name=l231 lab=vddc}
C {lab_pin.sym} 5060 -300 0 1 {name=l232 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -150 0 0 {name=Mc4_5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -120 0 1 {name=l233 lab=n4}
C {lab_pin.sym} 5080 -150 0 0 {name=l234 lab=vbc}
C {lab_pin.sym} 5120 -180 0 1 {name=l235 lab=t4_5}
C {lab_pin.sym} 5120 -150 0 1 {name=l236 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -300 0 0 {name=Mb4_5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -270 0 1 {name=l237 lab=t4_5}
C {lab_pin.sym} 5080 -300 0 0 {name=l238 lab=g4}
C {lab_pin.sym} 5120 -330 0 1 {name=l239 lab=vddc}
C {lab_pin.sym} 5120 -300 0 1 {name=l240 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 -150 0 0 {name=Mc4_6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 -120 0 1 {name=l241 lab=n4}
C {lab_pin.sym} 5140 -150 0 0 {name=l242 lab=vbc}
C {lab_pin.sym} 5180 -180 0 1 {name=l243 lab=t4_6}
C {lab_pin.sym} 5180 -150 0 1 {name=l244 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 -300 0 0 {name=Mb4_6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 -270 0 1 {name=l245 lab=t4_6}
C {lab_pin.sym} 5140 -300 0 0 {name=l246 lab=g4}
C {lab_pin.sym} 5180 -330 0 1 {name=l247 lab=vddc}
C {lab_pin.sym} 5180 -300 0 1 {name=l248 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5220 -150 0 0 {name=Mc4_7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5240 -120 0 1 {name=l249 lab=n4}
C {lab_pin.sym} 5200 -150 0 0 {name=l250 lab=vbc}
C {lab_pin.sym} 5240 -180 0 1 {name=l251 lab=t4_7}
C {lab_pin.sym} 5240 -150 0 1 {name=l252 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5220 -300 0 0 {name=Mb4_7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5240 -270 0 1 {name=l253 lab=t4_7}
C {lab_pin.sym} 5200 -300 0 0 {name=l254 lab=g4}
C {lab_pin.sym} 5240 -330 0 1 {name=l255 lab=vddc}
C {lab_pin.sym} 5240 -300 0 1 {name=l256 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 -150 0 0 {name=Mc4_8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -120 0 1 {name=l257 lab=n4}
C {lab_pin.sym} 5260 -150 0 0 {name=l258 lab=vbc}
C {lab_pin.sym} 5300 -180 0 1 {name=l259 lab=t4_8}
C {lab_pin.sym} 5300 -150 0 1 {name=l260 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 -300 0 0 {name=Mb4_8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -270 0 1 {name=l261 lab=t4_8}
C {lab_pin.sym} 5260 -300 0 0 {name=l262 lab=g4}
C {lab_pin.sym} 5300 -330 0 1 {name=l263 lab=vddc}
C {lab_pin.sym} 5300 -300 0 1 {name=l264 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5340 -150 0 0 {name=Mc4_9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5360 -120 0 1 {name=l265 lab=n4}
C {lab_pin.sym} 5320 -150 0 0 {name=l266 lab=vbc}
C {lab_pin.sym} 5360 -180 0 1 {name=l267 lab=t4_9}
C {lab_pin.sym} 5360 -150 0 1 {name=l268 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5340 -300 0 0 {name=Mb4_9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5360 -270 0 1 {name=l269 lab=t4_9}
C {lab_pin.sym} 5320 -300 0 0 {name=l270 lab=g4}
C {lab_pin.sym} 5360 -330 0 1 {name=l271 lab=vddc}
C {lab_pin.sym} 5360 -300 0 1 {name=l272 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -150 0 0 {name=Mc4_10 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -120 0 1 {name=l273 lab=n4}
C {lab_pin.sym} 5380 -150 0 0 {name=l274 lab=vbc}
C {lab_pin.sym} 5420 -180 0 1 {name=l275 lab=t4_10}
C {lab_pin.sym} 5420 -150 0 1 {name=l276 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -300 0 0 {name=Mb4_10 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -270 0 1 {name=l277 lab=t4_10}
C {lab_pin.sym} 5380 -300 0 0 {name=l278 lab=g4}
C {lab_pin.sym} 5420 -330 0 1 {name=l279 lab=vddc}
C {lab_pin.sym} 5420 -300 0 1 {name=l280 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 -150 0 0 {name=Mc4_11 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 -120 0 1 {name=l281 lab=n4}
C {lab_pin.sym} 5440 -150 0 0 {name=l282 lab=vbc}
C {lab_pin.sym} 5480 -180 0 1 {name=l283 lab=t4_11}
C {lab_pin.sym} 5480 -150 0 1 {name=l284 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 -300 0 0 {name=Mb4_11 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 -270 0 1 {name=l285 lab=t4_11}
C {lab_pin.sym} 5440 -300 0 0 {name=l286 lab=g4}
C {lab_pin.sym} 5480 -330 0 1 {name=l287 lab=vddc}
C {lab_pin.sym} 5480 -300 0 1 {name=l288 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 -150 0 0 {name=Mc4_12 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 -120 0 1 {name=l289 lab=n4}
C {lab_pin.sym} 5500 -150 0 0 {name=l290 lab=vbc}
C {lab_pin.sym} 5540 -180 0 1 {name=l291 lab=t4_12}
C {lab_pin.sym} 5540 -150 0 1 {name=l292 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 -300 0 0 {name=Mb4_12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 -270 0 1 {name=l293 lab=t4_12}
C {lab_pin.sym} 5500 -300 0 0 {name=l294 lab=g4}
C {lab_pin.sym} 5540 -330 0 1 {name=l295 lab=vddc}
C {lab_pin.sym} 5540 -300 0 1 {name=l296 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -150 0 0 {name=Mc4_13 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 -120 0 1 {name=l297 lab=n4}
C {lab_pin.sym} 5560 -150 0 0 {name=l298 lab=vbc}
C {lab_pin.sym} 5600 -180 0 1 {name=l299 lab=t4_13}
C {lab_pin.sym} 5600 -150 0 1 {name=l300 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -300 0 0 {name=Mb4_13 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 -270 0 1 {name=l301 lab=t4_13}
C {lab_pin.sym} 5560 -300 0 0 {name=l302 lab=g4}
C {lab_pin.sym} 5600 -330 0 1 {name=l303 lab=vddc}
C {lab_pin.sym} 5600 -300 0 1 {name=l304 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 -150 0 0 {name=Mc4_14 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5660 -120 0 1 {name=l305 lab=n4}
C {lab_pin.sym} 5620 -150 0 0 {name=l306 lab=vbc}
C {lab_pin.sym} 5660 -180 0 1 {name=l307 lab=t4_14}
C {lab_pin.sym} 5660 -150 0 1 {name=l308 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 -300 0 0 {name=Mb4_14 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5660 -270 0 1 {name=l309 lab=t4_14}
C {lab_pin.sym} 5620 -300 0 0 {name=l310 lab=g4}
C {lab_pin.sym} 5660 -330 0 1 {name=l311 lab=vddc}
C {lab_pin.sym} 5660 -300 0 1 {name=l312 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -150 0 0 {name=Mc4_15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -120 0 1 {name=l313 lab=n4}
C {lab_pin.sym} 5680 -150 0 0 {name=l314 lab=vbc}
C {lab_pin.sym} 5720 -180 0 1 {name=l315 lab=t4_15}
C {lab_pin.sym} 5720 -150 0 1 {name=l316 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -300 0 0 {name=Mb4_15 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -270 0 1 {name=l317 lab=t4_15}
C {lab_pin.sym} 5680 -300 0 0 {name=l318 lab=g4}
C {lab_pin.sym} 5720 -330 0 1 {name=l319 lab=vddc}
C {lab_pin.sym} 5720 -300 0 1 {name=l320 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -450 0 0 {name=Sa4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -420 0 1 {name=l321 lab=g4}
C {lab_pin.sym} 4780 -450 0 0 {name=l322 lab=s4_b}
C {lab_pin.sym} 4820 -480 0 1 {name=l323 lab=vbt}
C {lab_pin.sym} 4820 -450 0 1 {name=l324 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 -450 0 0 {name=Sb4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4970 -420 0 1 {name=l325 lab=g4}
C {lab_pin.sym} 4930 -450 0 0 {name=l326 lab=s4}
C {lab_pin.sym} 4970 -480 0 1 {name=l327 lab=vddc}
C {lab_pin.sym} 4970 -450 0 1 {name=l328 lab=vddc}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 0 300 0 0 {name=Mva l=1u w=5u ng=1 m=408 rfmode=\{varactor_rf\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l329 lab=vtune}
C {lab_pin.sym} -20 300 0 0 {name=l330 lab=va}
C {lab_pin.sym} 20 270 0 1 {name=l331 lab=vtune}
C {lab_pin.sym} 20 300 0 1 {name=l332 lab=vddc}
T {i-mos varactor: 2040u x 1u, 2.8 to 9.5 pF; short L keeps channel loss low mid-tuning; rfmode from varactor_rf: 0, the quasi-static model, in every bench but midtune, which sets 1, the kit non-quasi-static model, so that the channel loss near the inversion edge is simulated (Q 18 a unit at 92 MHz at vtune 1.33 V; it doubles the run time in band 0); ng=1 units keep gate and well loss low; well straight on vddc, since a resistor feed puts its noise on the well, which moves C a fifth as much as vtune} 45 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 300 300 0 0 {name=Mvb l=1u w=5u ng=1 m=408 rfmode=\{varactor_rf\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l333 lab=vtune}
C {lab_pin.sym} 280 300 0 0 {name=l334 lab=vb}
C {lab_pin.sym} 320 270 0 1 {name=l335 lab=vtune}
C {lab_pin.sym} 320 300 0 1 {name=l336 lab=vddc}
C {devices/code_shown.sym} 1200 600 0 0 {name=s1 only_toplevel=false place=header value=".param varactor_rf=0"}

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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Md0 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=va}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=n0}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=n0}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=n0}
T {dummy at each row end: drawn beside the end units, gate and outer diffusion on n0, off} 345 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=Mc0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l13 lab=n0}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=vbc}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=t0}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=vddc}
T {cascode: 1 x 4/1, each finger drawn under its tail finger} 45 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mb0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l17 lab=t0}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=g0}
C {lab_pin.sym} 20 -330 0 1 {name=l19 lab=vddc}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=vddc}
T {tail: 1 x 4/2 on vddc, a unit of 2.65, 4 or 6 uA by band; long L for flicker; units common-centroid} 45 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=Sa0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l21 lab=g0}
C {lab_pin.sym} -20 -450 0 0 {name=l22 lab=s0_b}
C {lab_pin.sym} 20 -480 0 1 {name=l23 lab=vbt}
C {lab_pin.sym} 20 -450 0 1 {name=l24 lab=vddc}
T {on: tail gate to vbt} 45 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -450 0 0 {name=Sb0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -420 0 1 {name=l25 lab=g0}
C {lab_pin.sym} 130 -450 0 0 {name=l26 lab=s0}
C {lab_pin.sym} 170 -480 0 1 {name=l27 lab=vddc}
C {lab_pin.sym} 170 -450 0 1 {name=l28 lab=vddc}
T {off: tail gate to vddc} 195 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M11 l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l29 lab=va}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=n1}
T {pair: 4 units} 445 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 0 0 0 {name=M21 l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l33 lab=vb}
C {lab_pin.sym} 530 0 0 0 {name=l34 lab=va}
C {lab_pin.sym} 570 -30 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 570 0 0 1 {name=l36 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Md1 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l37 lab=va}
C {lab_pin.sym} 680 0 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 720 -30 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 720 0 0 1 {name=l40 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=Mc1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 380 -150 0 0 {name=l42 lab=vbc}
C {lab_pin.sym} 420 -180 0 1 {name=l43 lab=t1}
C {lab_pin.sym} 420 -150 0 1 {name=l44 lab=vddc}
T {cascode: 2 x 4/1, each finger drawn under its tail finger} 445 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=Mb1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=g1}
C {lab_pin.sym} 420 -330 0 1 {name=l47 lab=vddc}
C {lab_pin.sym} 420 -300 0 1 {name=l48 lab=vddc}
T {tail: 2 units} 445 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=Sa1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -420 0 1 {name=l49 lab=g1}
C {lab_pin.sym} 380 -450 0 0 {name=l50 lab=s1_b}
C {lab_pin.sym} 420 -480 0 1 {name=l51 lab=vbt}
C {lab_pin.sym} 420 -450 0 1 {name=l52 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -450 0 0 {name=Sb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -420 0 1 {name=l53 lab=g1}
C {lab_pin.sym} 530 -450 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 570 -480 0 1 {name=l55 lab=vddc}
C {lab_pin.sym} 570 -450 0 1 {name=l56 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M12 l=0.45u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l57 lab=va}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=vb}
C {lab_pin.sym} 820 -30 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=n2}
T {pair: 8 units} 845 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 0 0 0 {name=M22 l=0.45u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 30 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 930 0 0 0 {name=l62 lab=va}
C {lab_pin.sym} 970 -30 0 1 {name=l63 lab=n2}
C {lab_pin.sym} 970 0 0 1 {name=l64 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=Md2 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l65 lab=va}
C {lab_pin.sym} 1080 0 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 1120 -30 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 1120 0 0 1 {name=l68 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=Mc2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l69 lab=n2}
C {lab_pin.sym} 780 -150 0 0 {name=l70 lab=vbc}
C {lab_pin.sym} 820 -180 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 820 -150 0 1 {name=l72 lab=vddc}
T {cascode: 4 x 4/1, each finger drawn under its tail finger} 845 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=Mb2 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l73 lab=t2}
C {lab_pin.sym} 780 -300 0 0 {name=l74 lab=g2}
C {lab_pin.sym} 820 -330 0 1 {name=l75 lab=vddc}
C {lab_pin.sym} 820 -300 0 1 {name=l76 lab=vddc}
T {tail: 4 units} 845 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -450 0 0 {name=Sa2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -420 0 1 {name=l77 lab=g2}
C {lab_pin.sym} 780 -450 0 0 {name=l78 lab=s2_b}
C {lab_pin.sym} 820 -480 0 1 {name=l79 lab=vbt}
C {lab_pin.sym} 820 -450 0 1 {name=l80 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -450 0 0 {name=Sb2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -420 0 1 {name=l81 lab=g2}
C {lab_pin.sym} 930 -450 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 970 -480 0 1 {name=l83 lab=vddc}
C {lab_pin.sym} 970 -450 0 1 {name=l84 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M13 l=0.45u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l85 lab=va}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=vb}
C {lab_pin.sym} 1220 -30 0 1 {name=l87 lab=n3}
C {lab_pin.sym} 1220 0 0 1 {name=l88 lab=n3}
T {pair: 16 units} 1245 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=M23 l=0.45u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=l89 lab=vb}
C {lab_pin.sym} 1330 0 0 0 {name=l90 lab=va}
C {lab_pin.sym} 1370 -30 0 1 {name=l91 lab=n3}
C {lab_pin.sym} 1370 0 0 1 {name=l92 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Md3 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l93 lab=va}
C {lab_pin.sym} 1480 0 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 1520 -30 0 1 {name=l95 lab=n3}
C {lab_pin.sym} 1520 0 0 1 {name=l96 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=Mc3 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l97 lab=n3}
C {lab_pin.sym} 1180 -150 0 0 {name=l98 lab=vbc}
C {lab_pin.sym} 1220 -180 0 1 {name=l99 lab=t3}
C {lab_pin.sym} 1220 -150 0 1 {name=l100 lab=vddc}
T {cascode: 8 x 4/1, each finger drawn under its tail finger} 1245 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Mb3 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l101 lab=t3}
C {lab_pin.sym} 1180 -300 0 0 {name=l102 lab=g3}
C {lab_pin.sym} 1220 -330 0 1 {name=l103 lab=vddc}
C {lab_pin.sym} 1220 -300 0 1 {name=l104 lab=vddc}
T {tail: 8 units} 1245 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=Sa3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 1 {name=l105 lab=g3}
C {lab_pin.sym} 1180 -450 0 0 {name=l106 lab=s3_b}
C {lab_pin.sym} 1220 -480 0 1 {name=l107 lab=vbt}
C {lab_pin.sym} 1220 -450 0 1 {name=l108 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -450 0 0 {name=Sb3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -420 0 1 {name=l109 lab=g3}
C {lab_pin.sym} 1330 -450 0 0 {name=l110 lab=s3}
C {lab_pin.sym} 1370 -480 0 1 {name=l111 lab=vddc}
C {lab_pin.sym} 1370 -450 0 1 {name=l112 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M14 l=0.45u w=10u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l113 lab=va}
C {lab_pin.sym} 1580 0 0 0 {name=l114 lab=vb}
C {lab_pin.sym} 1620 -30 0 1 {name=l115 lab=n4}
C {lab_pin.sym} 1620 0 0 1 {name=l116 lab=n4}
T {pair: 32 units} 1645 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=M24 l=0.45u w=10u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l117 lab=vb}
C {lab_pin.sym} 1730 0 0 0 {name=l118 lab=va}
C {lab_pin.sym} 1770 -30 0 1 {name=l119 lab=n4}
C {lab_pin.sym} 1770 0 0 1 {name=l120 lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=Md4 l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l121 lab=va}
C {lab_pin.sym} 1880 0 0 0 {name=l122 lab=n4}
C {lab_pin.sym} 1920 -30 0 1 {name=l123 lab=n4}
C {lab_pin.sym} 1920 0 0 1 {name=l124 lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=Mc4 l=1u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -120 0 1 {name=l125 lab=n4}
C {lab_pin.sym} 1580 -150 0 0 {name=l126 lab=vbc}
C {lab_pin.sym} 1620 -180 0 1 {name=l127 lab=t4}
C {lab_pin.sym} 1620 -150 0 1 {name=l128 lab=vddc}
T {cascode: 16 x 4/1, each finger drawn under its tail finger} 1645 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=Mb4 l=2u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l129 lab=t4}
C {lab_pin.sym} 1580 -300 0 0 {name=l130 lab=g4}
C {lab_pin.sym} 1620 -330 0 1 {name=l131 lab=vddc}
C {lab_pin.sym} 1620 -300 0 1 {name=l132 lab=vddc}
T {tail: 16 units} 1645 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -450 0 0 {name=Sa4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -420 0 1 {name=l133 lab=g4}
C {lab_pin.sym} 1580 -450 0 0 {name=l134 lab=s4_b}
C {lab_pin.sym} 1620 -480 0 1 {name=l135 lab=vbt}
C {lab_pin.sym} 1620 -450 0 1 {name=l136 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -450 0 0 {name=Sb4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -420 0 1 {name=l137 lab=g4}
C {lab_pin.sym} 1730 -450 0 0 {name=l138 lab=s4}
C {lab_pin.sym} 1770 -480 0 1 {name=l139 lab=vddc}
C {lab_pin.sym} 1770 -450 0 1 {name=l140 lab=vddc}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 0 300 0 0 {name=Mva l=1u w=5u ng=1 m=408 rfmode=\{varactor_rf\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l141 lab=vtune}
C {lab_pin.sym} -20 300 0 0 {name=l142 lab=va}
C {lab_pin.sym} 20 270 0 1 {name=l143 lab=vtune}
C {lab_pin.sym} 20 300 0 1 {name=l144 lab=vddc}
T {i-mos varactor: 2040u x 1u, 2.8 to 9.5 pF; short L keeps channel loss low mid-tuning; rfmode from varactor_rf: 0, the quasi-static model, in every bench but midtune, which sets 1, the kit non-quasi-static model, so that the channel loss near the inversion edge is simulated (Q 18 a unit at 92 MHz at vtune 1.33 V; it doubles the run time in band 0); ng=1 units keep gate and well loss low; well straight on vddc, since a resistor feed puts its noise on the well, which moves C a fifth as much as vtune} 45 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 300 300 0 0 {name=Mvb l=1u w=5u ng=1 m=408 rfmode=\{varactor_rf\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l145 lab=vtune}
C {lab_pin.sym} 280 300 0 0 {name=l146 lab=vb}
C {lab_pin.sym} 320 270 0 1 {name=l147 lab=vtune}
C {lab_pin.sym} 320 300 0 1 {name=l148 lab=vddc}
C {devices/code_shown.sym} 1200 600 0 0 {name=s1 only_toplevel=false place=header value=".param varactor_rf=0"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=va}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=vb}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -200 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=vbc}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=vss}
T {first follower: 25 uA, gm/Id 9; keeps the 1 pF driver off the tank} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=va}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ma}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=ma}
T {25 uA source} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MA2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=mac}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MA3 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vbc}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=mac}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ma}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {driver: 150 uA, slew 1 pF at 0.19 V and 100 MHz needs 118 uA} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MA4 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=ma}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=outp}
T {150 uA source} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MA5 l=2u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=outpc}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MA6 l=1u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vbc}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=outpc}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MB1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=mb}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=mb}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MB2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 280 190 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 280 250 0 1 {name=l31 lab=mbc}
C {lab_pin.sym} 280 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MB3 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=vbc}
C {lab_pin.sym} 540 190 0 1 {name=l34 lab=mbc}
C {lab_pin.sym} 540 250 0 1 {name=l35 lab=mb}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MB4 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 800 190 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 800 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l40 lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MB5 l=2u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 1060 190 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 250 0 1 {name=l43 lab=outnc}
C {lab_pin.sym} 1060 220 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MB6 l=1u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l45 lab=vbc}
C {lab_pin.sym} 1320 190 0 1 {name=l46 lab=outnc}
C {lab_pin.sym} 1320 250 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 1320 220 0 1 {name=l48 lab=vdd}
C {capa.sym} 0 440 0 0 {name=Cw_va m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 410 0 1 {name=l49 lab=va}
C {lab_pin.sym} 0 470 0 1 {name=l50 lab=vss}
C {capa.sym} 260 440 0 0 {name=Cw_vb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 410 0 1 {name=l51 lab=vb}
C {lab_pin.sym} 260 470 0 1 {name=l52 lab=vss}
C {capa.sym} 520 440 0 0 {name=Cw_ma m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 410 0 1 {name=l53 lab=ma}
C {lab_pin.sym} 520 470 0 1 {name=l54 lab=vss}
C {capa.sym} 780 440 0 0 {name=Cw_mb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 410 0 1 {name=l55 lab=mb}
C {lab_pin.sym} 780 470 0 1 {name=l56 lab=vss}
C {capa.sym} 1040 440 0 0 {name=Cw_outp m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 410 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1040 470 0 1 {name=l58 lab=vss}
C {capa.sym} 1300 440 0 0 {name=Cw_outn m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1300 470 0 1 {name=l60 lab=vss}
T {typed out by cumlo_buf.py from its device list; edit that, not this file} -300 -520 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_buf: two pMOS source followers a side from the tank to 1 pF.
Both currents mirror vbp, so they track the bias; every body sits on its source.} -300 -620 0 0 0.3 0.3 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=va}
C {ipin.sym} -200 340 0 0 {name=p2 lab=vb}
C {opin.sym} 900 -130 0 0 {name=p3 lab=outp}
C {opin.sym} 900 270 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -520 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -500 0 0 {name=p6 lab=vbc}
C {iopin.sym} -300 -480 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 -460 0 1 {name=p8 lab=vss}

T {side a} -300 -380 0 0 0.3 0.3 {}

T {25 uA: 50/2 against the 20/2 vbp diode
at 10 uA, so 0.5 uA/um like every 2 um source} 70 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MA2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
N 20 -270 20 -230 {lab=mac}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=mac}

T {cascode 50/1: the current stays flat
while ma swings with the tank} 70 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MA3 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=vbc}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=vdd}
N 20 -170 20 -130 {lab=ma}
N 20 -130 20 -90 {lab=ma}

T {first follower 20/0.5: 25 uA, gm/Id 9;
keeps the driver's gate and 1 pF off the tank} -330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MA1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vss}
N -200 -60 -100 -60 {lab=va}
N -100 -60 -20 -60 {lab=va}
N 20 -60 50 -60 {lab=ma}
N 50 -60 50 -90 {lab=ma}
N 50 -90 20 -90 {lab=ma}

N 20 -130 360 -130 {lab=ma}
C {lab_pin.sym} 20 -130 0 0 {name=l35 lab=ma}
N 360 -130 560 -130 {lab=ma}
N 560 -130 560 -60 {lab=ma}
N 560 -60 580 -60 {lab=ma}

T {150 uA: 300/2 at vbp} 670 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MA5 l=2u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l10 lab=vdd}
N 620 -270 620 -230 {lab=outpc}
C {lab_pin.sym} 620 -250 0 0 {name=l11 lab=outpc}

T {cascode 300/1} 670 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MA6 l=1u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l12 lab=vbc}
C {lab_pin.sym} 620 -200 0 1 {name=l13 lab=vdd}
N 620 -170 620 -130 {lab=outp}
N 620 -130 620 -90 {lab=outp}

T {driver 100/0.4: 150 uA; slewing 1 pF at
0.19 V and 100 MHz needs 118 uA} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MA4 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vss}
N 620 -60 650 -60 {lab=outp}
N 650 -60 650 -90 {lab=outp}
N 650 -90 620 -90 {lab=outp}
N 620 -130 800 -130 {lab=outp}
N 800 -130 900 -130 {lab=outp}

T {side b} -300 20 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MB2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l17 lab=vdd}
N 20 130 20 170 {lab=mbc}
C {lab_pin.sym} 20 150 0 0 {name=l18 lab=mbc}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MB3 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=vbc}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
N 20 230 20 270 {lab=mb}
N 20 270 20 310 {lab=mb}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MB1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vss}
N -200 340 -100 340 {lab=vb}
N -100 340 -20 340 {lab=vb}
N 20 340 50 340 {lab=mb}
N 50 340 50 310 {lab=mb}
N 50 310 20 310 {lab=mb}

N 20 270 360 270 {lab=mb}
C {lab_pin.sym} 20 270 0 0 {name=l36 lab=mb}
N 360 270 560 270 {lab=mb}
N 560 270 560 340 {lab=mb}
N 560 340 580 340 {lab=mb}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MB5 l=2u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 620 70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vdd}
N 620 130 620 170 {lab=outnc}
C {lab_pin.sym} 620 150 0 0 {name=l25 lab=outnc}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MB6 l=1u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vdd}
N 620 230 620 270 {lab=outn}
N 620 270 620 310 {lab=outn}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 340 0 0 {name=MB4 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l28 lab=vss}
N 620 340 650 340 {lab=outn}
N 650 340 650 310 {lab=outn}
N 650 310 620 310 {lab=outn}
N 620 270 800 270 {lab=outn}
N 800 270 900 270 {lab=outn}

T {wire estimates} -130 420 0 0 0.2 0.2 {}
C {capa.sym} -100 -30 0 0 {name=Cw_va m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 0 0 1 {name=l29 lab=vss}
C {capa.sym} -100 370 0 0 {name=Cw_vb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 400 0 1 {name=l30 lab=vss}
C {capa.sym} 360 -100 0 0 {name=Cw_ma m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 -70 0 1 {name=l31 lab=vss}
C {capa.sym} 360 300 0 0 {name=Cw_mb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 330 0 1 {name=l32 lab=vss}
C {capa.sym} 800 -100 0 0 {name=Cw_outp m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 -70 0 1 {name=l33 lab=vss}
C {capa.sym} 800 300 0 0 {name=Cw_outn m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 330 0 1 {name=l34 lab=vss}

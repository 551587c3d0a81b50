v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_bias: 10 uA from iref, mirrored by an nMOS reference vn into the cascode gate vbc,
the detector and buffer gate vbp and the core's tail gate vbt, whose unit steps by band.
en low opens iref and pulls every gate to its rail. The tail reference leg (Mtd, Pt, Ct) is on
vddc, the core's supply, beside the tails it mirrors into: only nMOS drains and gates join it to
vdd, so neither supply feeds the other with one of them off (R4-4, R4-8).} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -280 80 0 1 {name=p1 lab=iref}
C {ipin.sym} -280 -400 0 0 {name=p2 lab=en}
C {ipin.sym} -280 -380 0 0 {name=p3 lab=en_b}
C {ipin.sym} -280 -370 0 0 {name=p11 lab=band1}
C {ipin.sym} -280 -360 0 0 {name=p4 lab=band2}
C {ipin.sym} -280 -340 0 0 {name=p5 lab=band3}
C {opin.sym} 980 0 0 0 {name=p6 lab=vbp}
C {opin.sym} 680 0 0 0 {name=p7 lab=vbc}
C {opin.sym} 2350 10 0 0 {name=p8 lab=vbt}
C {iopin.sym} -280 -300 0 1 {name=p9 lab=vdd}
C {iopin.sym} -280 -290 0 1 {name=p12 lab=vddc}
C {iopin.sym} -280 -280 0 1 {name=p10 lab=vss}
N -280 80 20 80 {lab=iref}

T {reference diode: 10 uA in 2 x 10/2;
only small gates on vr, so it
settles fast at a wake} -40 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mr l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vdd}
N -20 -200 -40 -200 {lab=vr}
N -40 -200 -40 -120 {lab=vr}
N -40 -120 20 -120 {lab=vr}
N 20 -170 20 -120 {lab=vr}
N 20 -120 160 -120 {lab=vr}
N 160 -120 160 -200 {lab=vr}
N 160 -200 180 -200 {lab=vr}

T {switch: opens iref in power-down;
short L, wide: little drop at 10 uA} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Sr l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
N 20 -120 20 -30 {lab=vr}
N 20 30 20 80 {lab=iref}

T {power-down:
vr to vdd} -230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -200 0 0 {name=Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -200 0 0 {name=l5 lab=en}
C {lab_pin.sym} -130 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -130 -200 0 1 {name=l7 lab=vdd}
N -130 -170 -130 -120 {lab=vr}
N -130 -120 -40 -120 {lab=vr}

T {8/2 against 20/2:
4 uA into the
nMOS reference} 230 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=Mn1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l9 lab=vdd}
N 220 -170 220 40 {lab=vn}

T {nMOS reference:
8/2 diode at 4 uA} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=Mnd l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l11 lab=vss}
N 220 40 220 70 {lab=vn}
N 220 40 160 40 {lab=vn}
N 160 40 160 100 {lab=vn}
N 160 100 180 100 {lab=vn}
N 160 100 160 180 {lab=vn}

T {power-down:
vn to vss} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=Pn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l14 lab=vss}
N 120 70 120 40 {lab=vn}
N 120 40 160 40 {lab=vn}

N 160 180 560 180 {lab=vn}
N 560 180 860 180 {lab=vn}
N 860 180 1160 180 {lab=vn}
N 1160 180 1460 180 {lab=vn}
N 1460 180 1760 180 {lab=vn}
N 1760 180 1910 180 {lab=vn}

T {cascode gate: weak 5/4 diode, 0.5 V below vbp;
10 uA slews every cascode gate
down within 0.5 us of a wake} 500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=Mcd l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
N 580 -200 560 -200 {lab=vbc}
N 560 -200 560 -120 {lab=vbc}
N 560 -120 620 -120 {lab=vbc}
N 620 -170 620 -120 {lab=vbc}
N 620 -120 770 -120 {lab=vbc}
N 620 -120 620 0 {lab=vbc}
N 620 0 680 0 {lab=vbc}
N 620 0 620 70 {lab=vbc}

C {sg13g2_pr/sg13_hv_pmos.sym} 750 -200 0 0 {name=Pc l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l17 lab=en}
C {lab_pin.sym} 770 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 770 -200 0 1 {name=l19 lab=vdd}
N 770 -170 770 -120 {lab=vbc}

T {20/2 at 4 uA/(8/2):
10 uA} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=Mcs l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l21 lab=vss}
N 580 100 560 100 {lab=vn}
N 560 100 560 180 {lab=vn}

T {vbp for detector and buffer:
10 uA in 2 x 10/2, 0.5 uA/um
like every 2/2 unit} 880 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Mpd l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l23 lab=vdd}
N 880 -200 860 -200 {lab=vbp}
N 860 -200 860 -120 {lab=vbp}
N 860 -120 920 -120 {lab=vbp}
N 920 -170 920 -120 {lab=vbp}
N 920 -120 1070 -120 {lab=vbp}
N 920 -120 920 0 {lab=vbp}
N 920 0 980 0 {lab=vbp}
N 920 0 920 70 {lab=vbp}

C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -200 0 0 {name=Pp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 -200 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1070 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1070 -200 0 1 {name=l26 lab=vdd}
N 1070 -170 1070 -120 {lab=vbp}

T {20/2: 10 uA} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Mps l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=vss}
N 880 100 860 100 {lab=vn}
N 860 100 860 180 {lab=vn}

T {tail reference: eight 4/2 units,
the core's tail unit; it carries
8 tail units of current. On vddc
as the tails' sources: on vdd, its
off pull-up fed vddc through Sa's
source junction with vddc off (R4-8)} 1180 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=Mtd l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=vddc}
C {lab_pin.sym} 1220 -200 0 1 {name=l30 lab=vddc}
N 1180 -200 1160 -200 {lab=vbtr}
N 1160 -200 1160 -120 {lab=vbtr}
N 1160 -120 1220 -120 {lab=vbtr}
N 1220 -170 1220 -120 {lab=vbtr}
N 1220 -120 1370 -120 {lab=vbtr}
N 1220 -120 1220 -80 {lab=vbtr}
N 1220 -80 1220 70 {lab=vbtr}
N 1220 -80 1520 -80 {lab=vbtr}
N 1520 -80 1820 -80 {lab=vbtr}
N 1820 -80 1970 -80 {lab=vbtr}
N 1970 -80 2100 -80 {lab=vbtr}

T {power-down: vbtr to vddc, the tails
off; its gate from en, a gate alone} 1330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -200 0 0 {name=Pt l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -200 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1370 -230 0 1 {name=l32 lab=vddc}
C {lab_pin.sym} 1370 -200 0 1 {name=l33 lab=vddc}
N 1370 -170 1370 -120 {lab=vbtr}

T {28/2: 14 uA, a 1.75 uA unit in
bands 0-1, so that band 0 at
mid-tuning, with the varactor's
channel loss, is found below
code 31; each band bit adds its
binary weight, so the unit steps
0.44 uA a band pair and the codes
at the tuning ends lie in 12 to 28} 1240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=Mt1 l=2u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l35 lab=vss}
N 1180 100 1160 100 {lab=vn}
N 1160 100 1160 180 {lab=vn}

T {band3: +14 uA,
+1.75 uA a unit in bands 8-15} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -20 0 0 {name=St2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -20 0 0 {name=l36 lab=band3}
C {lab_pin.sym} 1520 -20 0 1 {name=l37 lab=vss}
N 1520 -80 1520 -50 {lab=vbtr}
N 1520 10 1520 40 {lab=xt2}
N 1520 40 1520 70 {lab=xt2}

T {28/2: 14 uA} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=Mt2 l=2u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l39 lab=vss}
N 1480 100 1460 100 {lab=vn}
N 1460 100 1460 180 {lab=vn}

T {band2: +7 uA, +0.88 uA a unit;
band1: +3.5 uA, +0.44 uA a unit} 1700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -20 0 0 {name=St3a l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -20 0 0 {name=l40 lab=band2}
C {lab_pin.sym} 1820 -20 0 1 {name=l41 lab=vss}
N 1820 -80 1820 -50 {lab=vbtr}
N 1820 10 1820 40 {lab=xt3}
N 1820 40 1820 70 {lab=xt3}

C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -20 0 0 {name=St1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 -20 0 0 {name=l42 lab=band1}
C {lab_pin.sym} 1970 -20 0 1 {name=l43 lab=vss}
N 1970 -80 1970 -50 {lab=vbtr}
N 1970 10 1970 40 {lab=xt1}
N 1970 40 1970 70 {lab=xt1}

T {7/2: 3.5 uA} 1990 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 100 0 0 {name=Mt4 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 130 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1970 100 0 1 {name=l53 lab=vss}
N 1930 100 1910 100 {lab=vn}
N 1910 100 1910 180 {lab=vn}

T {14/2: 7 uA} 1840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=Mt3 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l45 lab=vss}
N 1780 100 1760 100 {lab=vn}
N 1760 100 1760 180 {lab=vn}

T {tail gate filter: 5.2 kohm (20 sq)
with 10.8 pF, pole at 2.8 MHz keeps
the mirror's noise off the tails above it} 2130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -50 0 0 {name=Rt w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2100 -20 2100 10 {lab=vbt}
N 2100 10 2250 10 {lab=vbt}
N 2250 10 2350 10 {lab=vbt}

T {2 x 60x60 um2 to vddc, the tails'
sources, so that vddc's ripple moves
the tail gate with it; a segment
switching on takes its gate charge
from here} 2280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 40 0 0 {name=Ct model=cap_cmim w=60.0e-6 l=60.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2250 70 0 1 {name=l46 lab=vddc}

C {lab_pin.sym} 160 -120 0 1 {name=l47 lab=vr}
C {lab_pin.sym} 160 40 0 1 {name=l48 lab=vn}
C {lab_pin.sym} 1220 -80 0 0 {name=l49 lab=vbtr}
C {lab_pin.sym} 1520 40 0 1 {name=l50 lab=xt2}
C {lab_pin.sym} 1820 40 0 1 {name=l51 lab=xt3}
C {lab_pin.sym} 1970 40 0 1 {name=l54 lab=xt1}

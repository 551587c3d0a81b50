v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_det: the tank's two sides drive pMOS followers into one hold node, which sits below the
replica follower (gate at the tank's DC level) by the reading. The comparator trips when the reading
passes I0 R across the threshold resistor (the search's tap or the monitor's, by thr). det_rst is not used
here (its complement is).} -300 -920 0 0 0.3 0.3 {}
C {ipin.sym} -200 160 0 0 {name=p1 lab=va}
C {ipin.sym} -200 260 0 0 {name=p2 lab=vb}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=det_rst}
C {ipin.sym} -300 -800 0 0 {name=p4 lab=det_rst_b}
C {ipin.sym} -300 -780 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -760 0 0 {name=p6 lab=en_b}
C {ipin.sym} -300 -740 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 -720 0 0 {name=p8 lab=vbc}
C {opin.sym} 640 -540 0 0 {name=p9 lab=cmp}
C {iopin.sym} -300 -700 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 -680 0 1 {name=p11 lab=vss}
C {ipin.sym} -300 -640 0 0 {name=p12 lab=thr}
C {ipin.sym} -300 -620 0 0 {name=p13 lab=thr_b}

T {I0 6.7 uA (typical): four 48/2 in series, 48/8 against
the 20/2 vbp diode at 10 uA; long stack for
matching, and the hold settles within a trial} 70 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MI1 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -730 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l3 lab=vdd}
N 20 -670 20 -630 {lab=ia1}
C {lab_pin.sym} 20 -650 0 0 {name=l4 lab=ia1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MI3 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 20 -600 0 1 {name=l6 lab=vdd}
N 20 -570 20 -530 {lab=ia2}
C {lab_pin.sym} 20 -550 0 0 {name=l7 lab=ia2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MI4 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 20 -500 0 1 {name=l9 lab=vdd}
N 20 -470 20 -430 {lab=ia3}
C {lab_pin.sym} 20 -450 0 0 {name=l10 lab=ia3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MI5 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdd}
N 20 -370 20 -330 {lab=ih}
C {lab_pin.sym} 20 -350 0 0 {name=l13 lab=ih}

T {cascode 12/1 at vbc: I0 flat while
hold moves with the amplitude} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MI2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=vbc}
C {lab_pin.sym} 20 -300 0 1 {name=l15 lab=vdd}
N 20 -270 20 -250 {lab=ths}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=ths}
C {lab_pin.sym} 20 -230 0 1 {name=l97 lab=th}

T {monitor threshold: four 0.5/6.55 rppd in series, I0 R
trips at 0.541 Vpp read 0.875 us after a reset (typical,
det_budget), 0.572 slow, 0.495 fast: centred in the window
budget (R4-2), 3.6% under the 0.5/6.8 first drawn; I0 R
follows the rppd corner unless iref is made V/R on rppd} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1 w=0.5u l=6.55u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -170 20 -150 {lab=r1}
C {lab_pin.sym} 20 -160 0 1 {name=l17 lab=r1}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=R2 w=0.5u l=6.55u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -90 20 -70 {lab=r2}
C {lab_pin.sym} 20 -80 0 1 {name=l18 lab=r2}
C {sg13g2_pr/rppd.sym} 20 -40 0 0 {name=R3 w=0.5u l=6.55u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -10 20 10 {lab=r3}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=r3}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=R4 w=0.5u l=6.55u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 70 20 100 {lab=hold}

T {followers 40/1: weak inversion at I0, so hold
tracks the lower side; 40 um2 each for matching;
bodies on hold, no body effect} -330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MF1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=fd}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 160 0 0 {name=MF2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 190 0 1 {name=l21 lab=fd}
N -200 160 -100 160 {lab=va}
N -100 160 -20 160 {lab=va}
N -200 260 -60 260 {lab=vb}
N -60 260 110 260 {lab=vb}
N 110 260 110 160 {lab=vb}
N 110 160 130 160 {lab=vb}
N 20 100 20 130 {lab=hold}
N 20 100 50 100 {lab=hold}
N 50 100 170 100 {lab=hold}
N 170 100 170 130 {lab=hold}
N 170 100 200 100 {lab=hold}
N 200 100 280 100 {lab=hold}
N 280 100 400 100 {lab=hold}
N 20 160 50 160 {lab=hold}
N 50 160 50 100 {lab=hold}
N 170 160 200 160 {lab=hold}
N 200 160 200 100 {lab=hold}
C {lab_pin.sym} 200 100 0 0 {name=l22 lab=hold}

T {hold 12.7 pF (4 x 46x46 um2): droop
12 mV a cycle at 40 MHz, 5 mV on the mean} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 130 0 0 {name=C1 model=cap_cmim w=46u l=46u m=4 spiceprefix=X}
C {lab_pin.sym} 280 160 0 1 {name=l23 lab=vss}

T {reset: 60 uA pulls hold up past
the followers at each trial's start} 430 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -100 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -100 0 0 {name=l24 lab=en_b}
C {lab_pin.sym} 400 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 400 -100 0 1 {name=l26 lab=vdd}
N 400 -70 400 -30 {lab=sh}
C {lab_pin.sym} 400 -50 0 1 {name=l27 lab=sh}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l28 lab=det_rst_b}
C {lab_pin.sym} 400 0 0 1 {name=l29 lab=vdd}
N 400 30 400 100 {lab=hold}

T {nor 1/2 and 0.5/2: cmp low while en is low;
long L limits the crowbar current near threshold} 330 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=MO1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 420 -730 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -700 0 1 {name=l32 lab=vdd}
N 420 -670 420 -630 {lab=o1}
C {lab_pin.sym} 420 -650 0 1 {name=l33 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MO2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -600 0 1 {name=l34 lab=vdd}
N 420 -570 420 -540 {lab=cmp}
N 420 -540 420 -510 {lab=cmp}
N 420 -540 580 -540 {lab=cmp}
N 580 -540 580 -510 {lab=cmp}
N 580 -540 640 -540 {lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 0 {name=MO3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 -480 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -480 0 0 {name=MO4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -480 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 580 -450 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 -480 0 1 {name=l39 lab=vss}
N 750 -420 340 -420 {lab=s2}
N 340 -420 340 -480 {lab=s2}
N 340 -480 380 -480 {lab=s2}
N 340 -480 340 -600 {lab=s2}
N 340 -600 380 -600 {lab=s2}

T {tail 4 uA: 8/2 at vbp, 8/1 cascode} 1050 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MT1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 1020 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l42 lab=vdd}
N 1020 -370 1020 -330 {lab=it}
C {lab_pin.sym} 1020 -350 0 1 {name=l43 lab=it}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MT2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l44 lab=vbc}
C {lab_pin.sym} 1020 -300 0 1 {name=l45 lab=vdd}
N 1020 -270 1020 -220 {lab=tail}
C {lab_pin.sym} 1020 -240 0 1 {name=l46 lab=tail}

T {pair 40/4: 160 um2 each for offset,
gm/Id 13 at 2 uA (typical)} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 890 -150 0 0 {name=MP1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -150 0 0 {name=l47 lab=tc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -150 0 1 {name=MP2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -150 0 1 {name=l48 lab=rep}
N 1020 -220 940 -220 {lab=tail}
N 940 -220 910 -220 {lab=tail}
N 910 -220 910 -180 {lab=tail}
N 910 -150 940 -150 {lab=tail}
N 940 -150 940 -220 {lab=tail}
N 1020 -220 1100 -220 {lab=tail}
N 1100 -220 1130 -220 {lab=tail}
N 1130 -220 1130 -180 {lab=tail}
N 1130 -150 1100 -150 {lab=tail}
N 1100 -150 1100 -220 {lab=tail}

T {diode loads 8/10: gm/Id 8,
so d1 and d2 are fast nodes} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 890 20 0 0 {name=MN1 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 910 50 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 910 20 0 1 {name=l50 lab=vss}
N 910 -120 910 -60 {lab=d1}
N 910 -60 910 -10 {lab=d1}
N 870 20 850 20 {lab=d1}
N 850 20 850 -60 {lab=d1}
N 850 -60 910 -60 {lab=d1}
C {lab_pin.sym} 910 -90 0 1 {name=l51 lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 20 0 1 {name=MN2 l=10u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 50 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1130 20 0 0 {name=l53 lab=vss}
N 1130 -120 1130 -60 {lab=d2}
N 1130 -60 1130 -10 {lab=d2}
N 1170 20 1190 20 {lab=d2}
N 1190 20 1190 -60 {lab=d2}
N 1190 -60 1130 -60 {lab=d2}
C {lab_pin.sym} 1130 -90 0 0 {name=l54 lab=d2}

T {4x mirrors 32/10:
8 uA a side} 600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 20 0 1 {name=MN5 l=10u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 750 50 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 750 20 0 0 {name=l56 lab=vss}
N 790 20 850 20 {lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1270 20 0 0 {name=MN3 l=10u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1290 50 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1290 20 0 1 {name=l58 lab=vss}
N 1190 20 1250 20 {lab=d2}

T {output mirror 16/4} 1320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 -480 0 1 {name=MQ2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 750 -510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 750 -480 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 -480 0 0 {name=MQ1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1290 -510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1290 -480 0 1 {name=l62 lab=vdd}
N 1290 -450 1290 -420 {lab=x}
N 1290 -420 1290 -10 {lab=x}
N 1250 -480 1230 -480 {lab=x}
N 1230 -480 1230 -420 {lab=x}
N 1230 -420 1290 -420 {lab=x}
N 790 -480 1230 -480 {lab=x}
C {lab_pin.sym} 1290 -300 0 1 {name=l63 lab=x}
N 750 -450 750 -420 {lab=s2}
N 750 -420 750 -60 {lab=s2}
N 750 -60 750 -10 {lab=s2}
C {lab_pin.sym} 750 -300 0 0 {name=l64 lab=s2}


T {replica I0: the hold leg's source,
so the reading is free of I0's drift} 1520 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -700 0 0 {name=MJ1 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -700 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1470 -730 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1470 -700 0 1 {name=l70 lab=vdd}
N 1470 -670 1470 -630 {lab=ja1}
C {lab_pin.sym} 1470 -650 0 0 {name=l71 lab=ja1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -600 0 0 {name=MJ3 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -600 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 1470 -600 0 1 {name=l73 lab=vdd}
N 1470 -570 1470 -530 {lab=ja2}
C {lab_pin.sym} 1470 -550 0 0 {name=l74 lab=ja2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -500 0 0 {name=MJ4 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -500 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 1470 -500 0 1 {name=l76 lab=vdd}
N 1470 -470 1470 -430 {lab=ja3}
C {lab_pin.sym} 1470 -450 0 0 {name=l77 lab=ja3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -400 0 0 {name=MJ5 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -400 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1470 -400 0 1 {name=l79 lab=vdd}
N 1470 -370 1470 -330 {lab=ir}
C {lab_pin.sym} 1470 -350 0 0 {name=l80 lab=ir}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -300 0 0 {name=MJ2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -300 0 0 {name=l81 lab=vbc}
C {lab_pin.sym} 1470 -300 0 1 {name=l82 lab=vdd}
N 1470 -270 1470 -250 {lab=rep}
N 1470 -250 1470 100 {lab=rep}
N 1470 100 1470 130 {lab=rep}
C {lab_pin.sym} 1470 -250 0 1 {name=l83 lab=rep}

T {replica follower 40/1 with its gate at the tank's DC level;
C2 as C1; held at vdd in sleep as hold is} 1520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 160 0 0 {name=MF3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 160 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1470 190 0 1 {name=l85 lab=rd}
N 1470 160 1500 160 {lab=rep}
N 1500 160 1500 100 {lab=rep}
N 1470 100 1500 100 {lab=rep}
N 1500 100 1600 100 {lab=rep}
C {sg13g2_pr/cap_cmim.sym} 1600 130 0 0 {name=C2 model=cap_cmim w=46u l=46u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 160 0 1 {name=l86 lab=vss}

T {wire estimates} -200 420 0 0 0.2 0.2 {}
C {capa.sym} -100 190 0 0 {name=Cw_va m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 220 0 1 {name=l87 lab=vss}
C {capa.sym} -60 290 0 0 {name=Cw_vb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -60 320 0 1 {name=l88 lab=vss}
C {capa.sym} 340 130 0 0 {name=Cw_hold m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 340 100 0 0 {name=l89 lab=hold}
C {lab_pin.sym} 340 160 0 1 {name=l90 lab=vss}
C {capa.sym} 1550 130 0 0 {name=Cw_rep m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1550 160 0 1 {name=l91 lab=vss}
C {capa.sym} -60 -200 0 0 {name=Cw_th m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -60 -230 0 0 {name=l92 lab=th}
C {lab_pin.sym} -60 -170 0 1 {name=l93 lab=vss}
C {capa.sym} 690 -330 0 0 {name=Cw_s2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 690 -360 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 690 -300 0 1 {name=l95 lab=vss}
C {capa.sym} 500 -510 0 0 {name=Cw_cmp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 -480 0 1 {name=l96 lab=vss}

T {search threshold (R4-1): R0, five string units in parallel
(5% of the string), above R1 to R4, 4.6 to 5.9% over the
monitor's trip at the corners (det_budget); the comparator reads the
top (thr high, the search's trials) or R1's top (thr low, the
monitor that amp_ok and the restore read). nMOS 1/0.45 taps:
the nodes sit near 1 V, their gates at 3.3 V, and the tap
drives only MP1's gate} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=R0 w=0.5u l=6.55u model=rppd body=vss spiceprefix=X b=0 m=5}
C {lab_pin.sym} 800 530 0 1 {name=l98 lab=ths}
C {lab_pin.sym} 800 590 0 1 {name=l99 lab=th}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 560 0 0 {name=MCs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l100 lab=ths}
C {lab_pin.sym} 980 560 0 0 {name=l101 lab=thr}
C {lab_pin.sym} 1020 590 0 1 {name=l102 lab=tc}
C {lab_pin.sym} 1020 560 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=MCm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l104 lab=th}
C {lab_pin.sym} 1180 560 0 0 {name=l105 lab=thr_b}
C {lab_pin.sym} 1220 590 0 1 {name=l106 lab=tc}
C {lab_pin.sym} 1220 560 0 1 {name=l107 lab=vss}

T {sleep (R4-7, R4-9): with en low the followers' drains open
and hold and rep are held at vdd, the reset's direction, so
that after any sleep the first reading starts from zero;
4/0.45 drain switches drop a few mV at the reset's 60 uA;
1/1 holders against junction leakage only} -200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l108 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l111 lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 560 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 560 0 0 {name=l112 lab=en}
C {lab_pin.sym} 220 530 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 220 560 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 220 590 0 1 {name=l115 lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=MD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l116 lab=fd}
C {lab_pin.sym} 380 560 0 0 {name=l117 lab=en}
C {lab_pin.sym} 420 590 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 560 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l120 lab=rd}
C {lab_pin.sym} 580 560 0 0 {name=l121 lab=en}
C {lab_pin.sym} 620 590 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 620 560 0 1 {name=l123 lab=vss}

T {sleep: s2, the pair's tail and MP1's gate tc held at vdd while
en is low, so that the comparator wakes reading zero (cmp low):
the tail does not follow the falling inputs below ground (it
reached -1.4 V from 0 V at a wake and took 1.3 us to recover on
the 4 uA tail), and MP1 stays off (the nMOS tap leaves tc a
threshold below vdd, where MP1 charged d1 in sleep at slow);
1/1 holders, off when en is high} 1350 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 560 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 560 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1420 530 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 560 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 590 0 1 {name=l124 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 560 0 0 {name=MH3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 560 0 0 {name=l125 lab=en}
C {lab_pin.sym} 1620 530 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1620 560 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 590 0 1 {name=l128 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 560 0 0 {name=MH4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 560 0 0 {name=l129 lab=en}
C {lab_pin.sym} 1820 530 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1820 560 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 590 0 1 {name=l132 lab=tc}

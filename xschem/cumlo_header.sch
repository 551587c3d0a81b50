v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cumlo_header: the search's supply vddl_sw, switched from vddl by en through an always-on inverter.
en low: the gate hg goes to vddl and the header is off (vgs = 0); the search loses its supply and its
leakage. en high: hg at vss, vgs = -vddl.} -300 -460 0 0 0.3 0.3 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=en}
C {iopin.sym} -300 -320 0 1 {name=p2 lab=vddl}
C {iopin.sym} -300 -300 0 1 {name=p3 lab=vddl_sw}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=vss}

T {always-on inverter, hv: leaks
far less than a kit cell; only
the header's gate to drive} -170 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Min l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
N -20 -150 -20 0 {lab=en}
N -80 -75 -20 -75 {lab=en}
C {lab_pin.sym} -80 -75 0 0 {name=l5 lab=en}
N 20 -120 20 -30 {lab=hg}
N 20 -75 200 -75 {lab=hg}
C {lab_pin.sym} 100 -75 0 1 {name=l6 lab=hg}

T {header: hv, 40 um, so that off it leaks
about 0.04 nA; on, vgs = -1.08 V at slow,
it recharges the decap between clock edges} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -75 0 0 {name=Mh l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -105 0 1 {name=l7 lab=vddl}
C {lab_pin.sym} 240 -75 0 1 {name=l8 lab=vddl}
N 240 -45 240 20 {lab=vddl_sw}
N 240 20 460 20 {lab=vddl_sw}
C {lab_pin.sym} 460 20 0 1 {name=l9 lab=vddl_sw}

T {decap, 4 x 40x40 um2 (9.4 pF): a clock edge's charge
into the search's cells (about 0.4 pC) comes from here,
not through the header: 54 mV of droop at
slow at the worst edge, 82 mV with 2 (header bench)} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 80 0 0 {name=Cd model=cap_cmim w=39.9e-6 l=39.9e-6 m=4 spiceprefix=X}
N 360 50 360 20 {lab=vddl_sw}
C {lab_pin.sym} 360 110 0 0 {name=l10 lab=vss}

from schematic import *
ports = [('iopin','iref'),('ipin','en'),('ipin','en_b'),('ipin','band2'),('ipin','band3'),
         ('opin','vbp'),('opin','vbc'),('opin','vbt'),('iopin','vdd'),('iopin','vss')]
pins(ports)
P = 'model=sg13_hv_pmos spiceprefix=X'
N = 'model=sg13_hv_nmos spiceprefix=X'
dev('pmos','Mr', 0, 0, 'l=2u w=10u ng=1 m=2 '+P, {'d':'vr','g':'vr','s':'vdd','b':'vdd'},
    'reference: 10 uA from iref; only small gates on vr, so it settles fast at a wake')
dev('pmos','Sr', 0, 150, 'l=0.45u w=4u ng=1 m=1 '+P, {'d':'iref','g':'en_b','s':'vr','b':'vdd'},
    'opens iref in power-down')
dev('pmos','Mn1', 300, 0, 'l=2u w=8u ng=1 m=1 '+P, {'d':'vn','g':'vr','s':'vdd','b':'vdd'}, '4 uA into the nMOS reference')
dev('nmos','Mnd', 300, 150, 'l=2u w=8u ng=1 m=1 '+N, {'d':'vn','g':'vn','s':'vss','b':'vss'})
dev('nmos','Mcs', 600, 150, 'l=2u w=20u ng=2 m=1 '+N, {'d':'vbc','g':'vn','s':'vss','b':'vss'})
dev('pmos','Mcd', 600, 0, 'l=4u w=5u ng=1 m=1 '+P, {'d':'vbc','g':'vbc','s':'vdd','b':'vdd'},
    'cascode gate: weak diode, 0.5 V below vbp; 10 uA slews every cascode gate down within 0.5 us of a wake')
dev('nmos','Mt1', 900, 150, 'l=2u w=42.4u ng=8 m=1 '+N, {'d':'vbtr','g':'vn','s':'vss','b':'vss'},
    '21.2 uA: a 2.65 uA tail unit in bands 0-3 puts the highest bands at codes 12 to 28')
dev('nmos','Mt3', 1200, 600, 'l=2u w=21.6u ng=4 m=1 '+N, {'d':'xt3','g':'vn','s':'vss','b':'vss'}, '+10.8 uA: 4 uA a unit from band 4')
dev('nmos','St3a', 1200, 750, 'l=0.45u w=8u ng=1 m=1 '+N, {'d':'vbtr','g':'band2','s':'xt3','b':'vss'}, 'on for band2 or band3')
dev('nmos','St3b', 1500, 750, 'l=0.45u w=8u ng=1 m=1 '+N, {'d':'vbtr','g':'band3','s':'xt3','b':'vss'})
dev('nmos','Mt2', 1200, 300, 'l=2u w=32u ng=4 m=1 '+N, {'d':'xt2','g':'vn','s':'vss','b':'vss'}, '+16 uA: 6 uA a unit in bands 8-15')
dev('nmos','St2', 1200, 150, 'l=0.45u w=8u ng=1 m=1 '+N, {'d':'vbtr','g':'band3','s':'xt2','b':'vss'})
dev('pmos','Mtd', 900, 0, 'l=2u w=32u ng=8 m=1 '+P, {'d':'vbtr','g':'vbtr','s':'vdd','b':'vdd'}, 'tail reference: eight 4/2 units')
dev('res','Rt', 1500, 0, 'w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1', {'p':'vbtr','m':'vbt'},
    'tail gate filter: 5 kohm')
dev('cap','Ct', 1700, 0, 'model=cap_cmim w=60.0e-6 l=60.0e-6 m=2 spiceprefix=X', {'p':'vbt','m':'vdd'},
    '10.8 pF to vdd: a segment switching on takes its gate charge from here')
dev('pmos','Pp', 0, 450, 'l=0.45u w=1u ng=1 m=1 '+P, {'d':'vbp','g':'en','s':'vdd','b':'vdd'}, 'power-down: gates to rails')
dev('pmos','Pr', 1200, 450, 'l=0.45u w=1u ng=1 m=1 '+P, {'d':'vr','g':'en','s':'vdd','b':'vdd'})
dev('pmos','Mpd', 1500, 300, 'l=2u w=10u ng=1 m=2 '+P, {'d':'vbp','g':'vbp','s':'vdd','b':'vdd'},
    'vbp for the detector and buffer: 10 uA, 0.5 uA/um like every 2/2 unit')
dev('nmos','Mps', 1500, 450, 'l=2u w=20u ng=2 m=1 '+N, {'d':'vbp','g':'vn','s':'vss','b':'vss'}, '10 uA')
dev('pmos','Pc', 300, 450, 'l=0.45u w=1u ng=1 m=1 '+P, {'d':'vbc','g':'en','s':'vdd','b':'vdd'})
dev('pmos','Pt', 600, 450, 'l=0.45u w=1u ng=1 m=1 '+P, {'d':'vbtr','g':'en','s':'vdd','b':'vdd'})
dev('nmos','Pn', 900, 450, 'l=0.45u w=1u ng=1 m=1 '+N, {'d':'vn','g':'en_b','s':'vss','b':'vss'})
write('cumlo_bias.sch', 'cumlo_bias.py')
symbol('cumlo_bias.sym', ports)

from segments import *
ports = ([('iopin','va'),('iopin','vb'),('ipin','vtune')]
     + [('ipin','s%d'%k) for k in range(5)] + [('ipin','s%d_b'%k) for k in range(5)]
     + [('ipin','vbt'),('ipin','vbc'),('iopin','vddc'),('iopin','vss')])
pins(ports)
for k in range(5):
    x = 400 * k
    n = 2 ** (k + 1)
    dev('pmos','M1%d'%k, x, 0, 'l=0.45u w=10u ng=1 m=%d model=sg13_hv_pmos spiceprefix=X'%n,
        {'d':'va','g':'vb','s':'n%d'%k,'b':'n%d'%k},
        'pair: %d x 10/0.45, gm/Id 20 at 2 uA a finger; ng=1 keeps gate loss off the tank'%n if k == 0 else 'pair: %d units'%n)
    dev('pmos','M2%d'%k, x + 150, 0, 'l=0.45u w=10u ng=1 m=%d model=sg13_hv_pmos spiceprefix=X'%n,
        {'d':'vb','g':'va','s':'n%d'%k,'b':'n%d'%k})
    dev('pmos','Md%d'%k, x + 300, 0, 'l=0.45u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X',
        {'d':'va','g':'n%d'%k,'s':'n%d'%k,'b':'n%d'%k},
        'dummy at each row end: drawn beside the end units, gate and outer diffusion on n%d, off'%k if k == 0 else None)
    u = 2 ** k
    dev('pmos','Mc%d'%k, x, -150, 'l=1u w=%du ng=%d m=1 model=sg13_hv_pmos spiceprefix=X'%(4*u, u),
        {'d':'n%d'%k,'g':'vbc','s':'t%d'%k,'b':'vddc'}, 'cascode: %d x 4/1, each finger drawn under its tail finger'%u)
    dev('pmos','Mb%d'%k, x, -300, 'l=2u w=%du ng=%d m=1 model=sg13_hv_pmos spiceprefix=X'%(4*u, u),
        {'d':'t%d'%k,'g':'g%d'%k,'s':'vddc','b':'vddc'}, 'tail: %d x 4/2 on vddc, a unit of 2.65, 4 or 6 uA by band; long L for flicker; units common-centroid'%u if k == 0 else 'tail: %d units'%u)
    dev('pmos','Sa%d'%k, x, -450, 'l=0.45u w=%su ng=1 m=1 model=sg13_hv_pmos spiceprefix=X'%('1' if k < 3 else str(2*(k-2))),
        {'d':'g%d'%k,'g':'s%d_b'%k,'s':'vbt','b':'vddc'}, 'on: tail gate to vbt' if k == 0 else None)
    dev('pmos','Sb%d'%k, x + 150, -450, 'l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X',
        {'d':'g%d'%k,'g':'s%d'%k,'s':'vddc','b':'vddc'}, 'off: tail gate to vddc' if k == 0 else None)
for side, x in (('va', 0), ('vb', 300)):
    dev('rfpmos','Mv%s'%side[1], x, 300, 'l=1u w=5u ng=1 m=408 rfmode=\\{varactor_rf\\} model=sg13_hv_pmos spiceprefix=X',
        {'d':'vtune','g':side,'s':'vtune','b':'vddc'},
        'i-mos varactor: 2040u x 1u, 2.8 to 9.5 pF; short L keeps channel loss low mid-tuning; rfmode from varactor_rf: 0, the quasi-static model, in every bench but midtune, which sets 1, the kit non-quasi-static model, so that the channel loss near the inversion edge is simulated (Q 18 a unit at 92 MHz at vtune 1.33 V; it doubles the run time in band 0); ng=1 units keep gate and well loss low; well straight on vddc, since a resistor feed puts its noise on the well, which moves C a fifth as much as vtune' if side == 'va' else None)
# the varactors' model: a global parameter in the netlist's header, which a bench may set after it
out.append('C {devices/code_shown.sym} 1200 600 0 0 {name=s1 only_toplevel=false place=header value=".param varactor_rf=0"}')
write('cumlo_core.sch', 'cumlo_core.py')
symbol('cumlo_core.sym', ports)

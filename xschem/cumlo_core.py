from segments import *
ports = ([('iopin','va'),('iopin','vb'),('ipin','vtune')]
     + [('ipin','s%d'%k) for k in range(5)] + [('ipin','s%d_b'%k) for k in range(5)]
     + [('ipin','vbt'),('ipin','vbc'),('iopin','vddc'),('iopin','vss')])
pins(ports)
for k in range(5):
    x = 1200 * k
    n = 2 ** (k + 1)
    dev('pmos','M1%d'%k, x, 0, 'l=0.45u w=10u ng=1 m=%d model=sg13_hv_pmos spiceprefix=X'%n,
        {'d':'va','g':'vb','s':'n%d'%k,'b':'n%d'%k},
        'pair: %d x 10/0.45, gm/Id 20 at 2 uA a finger; ng=1 keeps gate loss off the tank'%n if k == 0 else 'pair: %d units'%n)
    dev('pmos','M2%d'%k, x + 150, 0, 'l=0.45u w=10u ng=1 m=%d model=sg13_hv_pmos spiceprefix=X'%n,
        {'d':'vb','g':'va','s':'n%d'%k,'b':'n%d'%k})
    u = 2 ** k
    # tail and cascode as u unit stacks, each with its own middle node, as drawn (a 4/2 tail under a
    # 4/1 cascode joined by its own link; the units placed common-centroid over the five segments)
    for j in range(u):
        dev('pmos','Mc%d_%d'%(k,j), x + 60 * j, -150, 'l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X',
            {'d':'n%d'%k,'g':'vbc','s':'t%d_%d'%(k,j),'b':'vddc'}, 'cascode: %d units 4/1'%u if j == 0 else None)
        dev('pmos','Mb%d_%d'%(k,j), x + 60 * j, -300, 'l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X',
            {'d':'t%d_%d'%(k,j),'g':'g%d'%k,'s':'vddc','b':'vddc'},
            ('tail: a unit 4/2 on vddc, 2.65, 4 or 6 uA by band; long L for flicker' if k == 0 else 'tail: %d units'%u) if j == 0 else None)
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

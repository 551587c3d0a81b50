import os
import sys
from devicelist import emit, symbol

P = dict(w1='20u', l1='0.5u', ng1=4, n1=25, w2='100u', l2='0.4u', ng2=10, n2=150)
for a in sys.argv[1:]:
    k, v = a.split('=')
    P[k] = type(P[k])(v)

ports = [('i', 'va'), ('i', 'vb'), ('o', 'outp'), ('o', 'outn'), ('i', 'vbp'), ('i', 'vbc'),
         ('io', 'vdd'), ('io', 'vss')]

def um(x):
    return f'{x:g}u'

d = []
def pm(n, w, l, G, S, D, B, note='', ng=1):
    d.append(('pmos', n, dict(w=w, l=l, ng=ng), dict(G=G, S=S, D=D, B=B), note))

n1, n2 = P['n1'], P['n2']
ng1s = max(1, (2 * n1) // 10)
ng2s = max(1, (2 * n2) // 15)
for side, inp, mid, out in (('A', 'va', 'ma', 'outp'), ('B', 'vb', 'mb', 'outn')):
    first = side == 'A'
    pm(f'M{side}1', P['w1'], P['l1'], inp, mid, 'vss', mid,
       f'first follower: {n1} uA, gm/Id 9; keeps the 1 pF driver off the tank' if first else '', ng=P['ng1'])
    pm(f'M{side}2', um(2 * n1), '2u', 'vbp', 'vdd', f'{mid}c', 'vdd',
       f'{n1} uA source' if first else '', ng=ng1s)
    pm(f'M{side}3', um(2 * n1), '1u', 'vbc', f'{mid}c', mid, 'vdd', ng=ng1s)
    pm(f'M{side}4', P['w2'], P['l2'], mid, out, 'vss', out,
       f'driver: {n2} uA, slew 1 pF at 0.19 V and 100 MHz needs 118 uA' if first else '', ng=P['ng2'])
    pm(f'M{side}5', um(2 * n2), '2u', 'vbp', 'vdd', f'{out}c', 'vdd',
       f'{n2} uA source' if first else '', ng=ng2s)
    pm(f'M{side}6', um(2 * n2), '1u', 'vbc', f'{out}c', out, 'vdd', ng=ng2s)
for net, value in (('va', '10f'), ('vb', '10f'), ('ma', '10f'), ('mb', '10f'), ('outp', '20f'), ('outn', '20f')):
    d.append(('capa', f'Cw_{net}', dict(value=value), dict(p=net, m='vss'), ''))

out = P.get('out', os.path.dirname(os.path.abspath(__file__)))
open(f'{out}/cumlo_buf.sch', 'w').write(emit(ports, d, texts=[(-300, -520, 'typed out by cumlo_buf.py from its device list; edit that, not this file')]))
open(f'{out}/cumlo_buf.sym', 'w').write(symbol(ports))

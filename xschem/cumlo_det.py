import os
import sys
from devicelist import emit, symbol

P = dict(rseg_l='8u', rseg_n=4, cw='46u', cm=4)
for a in sys.argv[1:]:
    k, v = a.split('=')
    P[k] = type(P[k])(v)

ports = [('i', 'va'), ('i', 'vb'), ('i', 'det_rst'), ('i', 'det_rst_b'), ('i', 'en'), ('i', 'en_b'),
         ('i', 'vbp'), ('i', 'vbc'), ('o', 'cmp'), ('io', 'vdd'), ('io', 'vss')]

d = []
def pm(n, w, l, G, S, D, B, note='', ng=1):
    d.append(('pmos', n, dict(w=w, l=l, ng=ng), dict(G=G, S=S, D=D, B=B), note))
def nm(n, w, l, G, D, S, B='vss', note='', ng=1):
    d.append(('nmos', n, dict(w=w, l=l, ng=ng), dict(G=G, D=D, S=S, B=B), note))

# hold leg
pm('MI1', '48u', '2u', 'vbp', 'vdd', 'ia1', 'vdd', 'I0 6 uA: the hold settles within a trial; four units in series for matching')
pm('MI3', '48u', '2u', 'vbp', 'ia1', 'ia2', 'vdd')
pm('MI4', '48u', '2u', 'vbp', 'ia2', 'ia3', 'vdd')
pm('MI5', '48u', '2u', 'vbp', 'ia3', 'ih', 'vdd')
pm('MI2', '12u', '1u', 'vbc', 'ih', 'th', 'vdd')
nodes = ['th'] + [f'r{k}' for k in range(1, P['rseg_n'])] + ['hold']
for k in range(P['rseg_n']):
    d.append(('rppd', f'R{k + 1}', dict(w='0.5u', l=P['rseg_l']), dict(P=nodes[k], M=nodes[k + 1]),
              'threshold I0 R = 0.1 V: the reading at 0.54 Vpp' if k == 0 else ''))
pm('MF1', '40u', '1u', 'va', 'hold', 'vss', 'hold', 'follower: weak inversion at I0, 40 um2', ng=4)
pm('MF2', '40u', '1u', 'vb', 'hold', 'vss', 'hold', ng=4)
d.append(('cmim', 'C1', dict(w=P['cw'], l=P['cw'], m=P['cm']), dict(c0='hold', c1='vss'),
          '12.7 pF: droop 12 mV a cycle at 40 MHz, 5 mV on the mean'))
pm('MS1', '1u', '1u', 'en_b', 'vdd', 'sh', 'vdd', 'reset: 60 uA against the followers')
pm('MS2', '1u', '1u', 'det_rst_b', 'sh', 'hold', 'vdd')

# replica leg
pm('MJ1', '48u', '2u', 'vbp', 'vdd', 'ja1', 'vdd', 'replica I0, 6 uA')
pm('MJ3', '48u', '2u', 'vbp', 'ja1', 'ja2', 'vdd')
pm('MJ4', '48u', '2u', 'vbp', 'ja2', 'ja3', 'vdd')
pm('MJ5', '48u', '2u', 'vbp', 'ja3', 'ir', 'vdd')
pm('MJ2', '12u', '1u', 'vbc', 'ir', 'rep', 'vdd')
pm('MF3', '40u', '1u', 'vss', 'rep', 'vss', 'rep', 'replica at the tank DC level', ng=4)
d.append(('cmim', 'C2', dict(w=P['cw'], l=P['cw'], m=P['cm']), dict(c0='rep', c1='vss'),
          'as C1; the replica is never reset, so it stays settled'))

# comparator
pm('MT1', '8u', '2u', 'vbp', 'vdd', 'it', 'vdd', 'tail 4 uA')
pm('MT2', '8u', '1u', 'vbc', 'it', 'tail', 'vdd')
pm('MP1', '40u', '4u', 'th', 'tail', 'd1', 'tail', 'pair: 160 um2, gm/Id 13 at 2 uA', ng=4)
pm('MP2', '40u', '4u', 'rep', 'tail', 'd2', 'tail', ng=4)
nm('MN1', '8u', '10u', 'd1', 'd1', 'vss', note='diode loads: gm/Id 8, no slow node', ng=2)
nm('MN2', '8u', '10u', 'd2', 'd2', 'vss', ng=2)
nm('MN3', '32u', '10u', 'd2', 'x', 'vss', note='4x mirrors: 8 uA a side', ng=8)
nm('MN5', '32u', '10u', 'd1', 's2', 'vss', ng=8)
pm('MQ1', '16u', '4u', 'x', 'vdd', 'x', 'vdd', 'output mirror')
pm('MQ2', '16u', '4u', 'x', 'vdd', 's2', 'vdd')
nm('MN4', '0.5u', '0.5u', 'en_b', 's2', 'vss', note='s2 low when off')
pm('MO1', '1u', '2u', 'en_b', 'vdd', 'o1', 'vdd', 'nor: cmp low when off')
pm('MO2', '1u', '2u', 's2', 'o1', 'cmp', 'vdd')
nm('MO3', '0.5u', '2u', 's2', 'cmp', 'vss', note='long L: crowbar at threshold')
nm('MO4', '0.5u', '2u', 'en_b', 'cmp', 'vss')
d.append(('capa', 'Cw_va', dict(value='10f'), dict(p='va', m='vss'), ''))
d.append(('capa', 'Cw_vb', dict(value='10f'), dict(p='vb', m='vss'), ''))
d.append(('capa', 'Cw_hold', dict(value='20f'), dict(p='hold', m='vss'), ''))
d.append(('capa', 'Cw_rep', dict(value='20f'), dict(p='rep', m='vss'), ''))
d.append(('capa', 'Cw_th', dict(value='10f'), dict(p='th', m='vss'), ''))
d.append(('capa', 'Cw_s2', dict(value='5f'), dict(p='s2', m='vss'), ''))
d.append(('capa', 'Cw_cmp', dict(value='10f'), dict(p='cmp', m='vss'), ''))

out = P.get('out', os.path.dirname(os.path.abspath(__file__)))
open(f'{out}/cumlo_det.sch', 'w').write(emit(ports, d, texts=[(-300, -60, 'en, det_rst not needed here'), (-300, -520, 'typed out by cumlo_det.py from its device list; edit that, not this file')]))
open(f'{out}/cumlo_det.sym', 'w').write(symbol(ports))

from segments import *
P = dict(
    unit_w=39.9, unit_l=39.9,
    br_w=55, br_ng=6,        # bridge nmos per lsb: width, finger width
    gs_w=0.6, gs_l=4,          # grounded nmos per lsb
    pc_w=1.5, pc_l=1,                 # precharge pmos per lsb
    rg=[(0.5, 345), (0.5, 172), (1.0, 172), (1.0, 86)],  # gate rppd w, l (um)
    plate=16, wire=4,         # fF per unit, fF per drain net
    wva=15,
)
def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return s
def nmos(x, y, name, d, g, s, b, w, l, ng):
    dev('nmos', name, x, y, 'l=%su w=%su ng=%d m=1 model=sg13_hv_nmos spiceprefix=X' % (fmt(l), fmt(w), ng),
        {'g': g, 'd': d, 's': s, 'b': b})
def pmos(x, y, name, d, g, s, b, w, l, ng):
    dev('pmos', name, x, y, 'l=%su w=%su ng=%d m=1 model=sg13_hv_pmos spiceprefix=X' % (fmt(l), fmt(w), ng),
        {'g': g, 's': s, 'd': d, 'b': b})
def mim(x, y, name, top, bot, w, l):
    dev('cap', name, x, y, 'model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X' % (fmt(w), fmt(l)), {'p': top, 'm': bot})
def rppd(x, y, name, p, m, w, l):
    dev('res', name, x, y, 'w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1' % (fmt(w), fmt(l)), {'p': p, 'm': m})
def capw(x, y, name, p, m, ff):
    cw(name, x, y, p, m, '%sf' % fmt(ff))
ports = [('iopin', 'va'), ('iopin', 'vb')] + [('ipin', 'b%d' % k) for k in range(4)] + \
        [('ipin', 'b%d_b' % k) for k in range(4)] + [('ipin', 'prech_b'), ('iopin', 'vdd'), ('iopin', 'vss')]
def build(P):
    pins(ports, -400, -600)
    capw(-300, -300, 'Cw_va', 'va', 'vss', P['wva'])
    capw(-300, -150, 'Cw_vb', 'vb', 'vss', P['wva'])
    text(-270, -330, 'top metal bus, wire estimate')
    X0 = 0
    for k in range(4):
        wt = 2**k
        x0 = X0
        g = 'g%d' % k
        # gate slowing
        rw, rl = P['rg'][k]
        rppd(x0, -500, 'Rg%d' % k, 'b%d' % k, g, rw, rl)
        if k == 0:
            text(x0+30, -560, 'gate rc: 50 ns edges')
        # switches
        bw = P['br_w']*wt; bng = P['br_ng']*wt
        nmos(x0+60, -380, 'Mbr%d' % k, 'da%d' % k, g, 'db%d' % k, 'vss', bw, 0.45, bng)
        if k == 3:
            text(x0+100, -420, 'bridge: half the off cap of grounded switches at equal q')
        gw = P['gs_w']*wt
        for s, yy in (('a', -260), ('b', -140)):
            nmos(x0+60, yy, 'Mg%s%d' % (s, k), 'd%s%d' % (s, k), g, 'vss', 'vss', gw, P['gs_l'], 1)
        if k == 0:
            text(x0+100, -300, 'long l: slow drain fall, no kick')
        # precharge and holder per side
        pw = P['pc_w']*wt; png = 1 if pw <= 6 else int(round(pw/6))
        for s, yy in (('a', 0), ('b', 300)):
            pmos(x0+60, yy, 'Mpc%s%d' % (s, k), 'x%s%d' % (s, k), g, 'vdd', 'vdd', pw, P['pc_l'], png)
            pmos(x0+60, yy+90, 'Mps%s%d' % (s, k), 'd%s%d' % (s, k), 'prech_b', 'x%s%d' % (s, k), 'vdd', pw, P['pc_l'], png)
            pmos(x0+180, yy+90, 'Mh%s%d' % (s, k), 'd%s%d' % (s, k), 'd%s%d' % (s, k), 'b%d_b' % k, 'vdd', 0.3, 2, 1)
            capw(x0+260, yy+90, 'Cw_d%s%d' % (s, k), 'd%s%d' % (s, k), 'vss', P['plate']*wt + P['wire'])
        if k == 0:
            text(x0+200, 40, 'weak diode: off near vdd, no q loss')
            text(x0+290, 130, 'plate 16 ff a unit, wire estimate')
            text(x0+100, -40, 'precharge: 98% of vdd in 250 ns')
        # unit capacitors
        for s, yy in (('a', 600), ('b', 800)):
            for u in range(wt):
                mim(x0 + 60*u, yy, 'C%s%d_%d' % (s, k, u), 'v%s' % s, 'd%s%d' % (s, k), P['unit_w'], P['unit_l'])
        X0 += max(400, 60*wt + 100)
    text(0, 660, 'unit 2.39 pf, repeated for the binary ratio')
def symbol():
    left = ['va', 'vb', 'b0', 'b1', 'b2', 'b3', 'b0_b', 'b1_b', 'b2_b', 'b3_b', 'prech_b', 'vdd', 'vss']
    dirs = {'va': 'inout', 'vb': 'inout', 'vdd': 'inout', 'vss': 'inout'}
    h = 20*len(left) + 20
    L = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}']
    top = -h//2
    L += ['L 4 -80 %d 80 %d {}' % (top, top), 'L 4 -80 %d 80 %d {}' % (-top, -top), 'L 4 -80 %d -80 %d {}' % (top, -top), 'L 4 80 %d 80 %d {}' % (top, -top)]
    for i, pin in enumerate(left):
        y = top + 20 + 20*i
        L.append('L 4 -100 %d -80 %d {}' % (y, y))
        L.append('T {%s} -75 %d 0 0 0.15 0.15 {}' % (pin, y-6))
        L.append('B 5 -102.5 %.1f -97.5 %.1f {name=%s dir=%s}' % (y-2.5, y+2.5, pin, dirs.get(pin, 'in')))
    L.append('T {@symname} -60 %d 0 0 0.2 0.2 {}' % (-top+5))
    L.append('T {@name} -60 %d 0 0 0.2 0.2 {}' % (top-25))
    return '\n'.join(L) + '\n'
build(P)
write('cumlo_bank.sch', 'cumlo_bank.py', -400, -700)
open('cumlo_bank.sym', 'w').write(symbol())

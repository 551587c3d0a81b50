PIN = {
    'pmos': {'d': (20, 30), 'g': (-20, 0), 's': (20, -30), 'b': (20, 0)},
    'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'cap': {'p': (0, -30), 'm': (0, 30)},
    'res': {'p': (0, -30), 'm': (0, 30)},
}
PIN['rfpmos'] = PIN['pmos']  # the kit's RF pMOS symbol has the pMOS's pins
SYM = {'pmos': 'sg13g2_pr/sg13_hv_pmos.sym', 'rfpmos': 'sg13g2_pr/sg13_hv_rf_pmos.sym',
       'nmos': 'sg13g2_pr/sg13_hv_nmos.sym',
       'cap': 'sg13g2_pr/cap_cmim.sym', 'res': 'sg13g2_pr/rppd.sym'}

out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
count = [0]


def label(x, y, net, flip):
    count[0] += 1
    out.append('C {lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}' % (x, y, 1 if flip else 0, count[0], net))


def text(x, y, words):
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (words, x, y))


def dev(kind, name, x, y, attrs, nets, note=None):
    out.append('C {%s} %g %g 0 0 {name=%s %s}' % (SYM[kind], x, y, name, attrs))
    for pin, net in nets.items():
        px, py = PIN[kind][pin]
        label(x + px, y + py, net, px >= 0)
    if note:
        text(x + 45, y - 40, note)


def pins(ports, x=-300, y=-400):
    for i, (kind, net) in enumerate(ports):
        out.append('C {%s.sym} %g %d 0 0 {name=p%d lab=%s}' % (kind, x, y + 20 * i, i + 1, net))


def cw(name, x, y, a, b, value):
    out.append('C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s footprint=1206 device="wire estimate"}'
               % (x, y, name, value))
    label(x, y - 30, a, True)
    label(x, y + 30, b, True)


def write(path, script, x=-300, y=-480):
    out.insert(6, 'T {typed out by %s from its device list; edit that, not this file} %g %g 0 0 0.25 0.25 {}'
               % (script, x, y))
    open(path, 'w').write('\n'.join(out) + '\n')


def symbol(path, ports):
    ports = [('inout' if k == 'iopin' else 'in' if k == 'ipin' else 'out', n) for k, n in ports]
    s = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    n = len(ports)
    s.append('L 4 -80 -%d 80 -%d {}' % (10 * n + 10, 10 * n + 10))
    s.append('L 4 -80 %d 80 %d {}' % (10 * n + 10, 10 * n + 10))
    s.append('L 4 -80 -%d -80 %d {}' % (10 * n + 10, 10 * n + 10))
    s.append('L 4 80 -%d 80 %d {}' % (10 * n + 10, 10 * n + 10))
    for i, (d, net) in enumerate(ports):
        y = -10 * n + 20 * i
        x = -100 if d == 'in' else 100
        s.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, net, d))
        s.append('L 4 %g %g %g %g {}' % (x, y, -80 if x < 0 else 80, y))
        s.append('T {%s} %g %g 0 %d 0.2 0.2 {}' % (net, -75 if x < 0 else 75, y - 6, 0 if x < 0 else 1))
    s.append('T {@symname} -60 -%d 0 0 0.25 0.25 {}' % (10 * n + 35))
    s.append('T {@name} -60 %d 0 0 0.25 0.25 {}' % (10 * n + 15))
    open(path, 'w').write('\n'.join(s) + '\n')

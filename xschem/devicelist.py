import sys

PINS = {
    'pmos': {'G': (-20, 0), 'S': (20, -30), 'D': (20, 30), 'B': (20, 0)},
    'nmos': {'G': (-20, 0), 'D': (20, -30), 'S': (20, 30), 'B': (20, 0)},
    'cmim': {'c0': (0, -30), 'c1': (0, 30)},
    'rppd': {'P': (0, -30), 'M': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {
    'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
    'nmos': 'sg13g2_pr/sg13_hv_nmos.sym',
    'cmim': 'sg13g2_pr/cap_cmim.sym',
    'rppd': 'sg13g2_pr/rppd.sym',
    'capa': 'capa.sym',
}


def attrs(kind, name, p):
    if kind in ('pmos', 'nmos'):
        model = 'sg13_hv_' + kind
        return (f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m={p.get('m', 1)} "
                f"model={model} spiceprefix=X")
    if kind == 'cmim':
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m={p.get('m', 1)} spiceprefix=X"
    if kind == 'rppd':
        return (f"name={name} w={p['w']} l={p['l']} model=rppd body={p.get('body', 'vss')} "
                f"spiceprefix=X b=0 m=1")
    if kind == 'capa':
        return f"name={name} m=1 value={p['value']} footprint=1206 device=\"wire estimate\""
    raise ValueError(kind)


def emit(ports, devices, texts=(), columns=6, dx=260, dy=220):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    lab = 0
    y0 = -len(ports) * 20 - 100
    for index, (kind, name) in enumerate(ports):
        sym = {'i': 'ipin.sym', 'o': 'opin.sym', 'io': 'iopin.sym'}[kind]
        out.append(f"C {{{sym}}} -300 {y0 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    for index, (kind, name, p, nets, note) in enumerate(devices):
        x = (index % columns) * dx
        y = (index // columns) * dy
        if note:
            out.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, p)}}}")
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            lab += 1
            flip = 0 if px < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{lab} lab={net}}}")
    for (x, y, t) in texts:
        out.append(f"T {{{t}}} {x} {y} 0 0 0.25 0.25 {{}}")
    return '\n'.join(out) + '\n'


def symbol(ports):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {type=subcircuit',
           'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}']
    n = len(ports)
    left = [p for p in ports if p[0] == 'i']
    right = [p for p in ports if p[0] != 'i']
    h = max(len(left), len(right)) * 20 + 20
    out.append(f"L 4 -80 -{h // 2} 80 -{h // 2} {{}}")
    out.append(f"L 4 -80 {h // 2} 80 {h // 2} {{}}")
    out.append(f"L 4 -80 -{h // 2} -80 {h // 2} {{}}")
    out.append(f"L 4 80 -{h // 2} 80 {h // 2} {{}}")
    yl = -h // 2 + 20
    yr = -h // 2 + 20
    for kind, name in ports:
        d = {'i': 'in', 'o': 'out', 'io': 'inout'}[kind]
        if kind == 'i':
            x, y = -100, yl
            yl += 20
            out.append(f"L 4 -100 {y} -80 {y} {{}}")
            out.append(f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            x, y = 100, yr
            yr += 20
            out.append(f"L 4 80 {y} 100 {y} {{}}")
            out.append(f"T {{{name}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d}}}")
    out.append(f"T {{@symname}} -40 -{h // 2 + 20} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -40 {h // 2 + 5} 0 0 0.2 0.2 {{}}")
    return '\n'.join(out) + '\n'

#!/usr/bin/env python3
"""Merge parallel devices of an extracted netlist into one line each, for simulation.

    python3 scripts/merge_parallel.py build/extracted/cumlo_core_magic.spice build/extracted/cumlo_core_merged.spice

Magic writes the drawn core finger by finger: 1,080 kit MOS devices, where the schematic has 32 lines.
Devices on the same four nets with the same model, w and l are one device with m = their count, as
the schematic writes them (its ng fingers and m units). Each net's diffusion area and perimeter,
which Magic gives whole to one device on the net, is first shared among the sources and drains on
that net by width; the areas are then summed over each group and written per device (the kit's
model multiplies them by m), so no junction is lost or counted twice; a source and drain named the
other way round are swapped with their areas. Devices whose four terminals are one net (the tail
grid's dummies) are left out: they carry no current and no charge. Every other line is copied
unchanged. The varactor units
(source and drain both on vtune) get the schematic's rfmode={varactor_rf}, which Magic cannot know,
so that the midtune bench can still choose the kit's non-quasi-static model; .param varactor_rf=0 is
set before the subcircuit, as the schematic sets it.
"""
import sys
from collections import OrderedDict

AREAS = ('ad', 'as', 'pd', 'ps')
SWAP = {'ad': 'as', 'as': 'ad', 'pd': 'ps', 'ps': 'pd'}


def value(text):
    scale = {'a': 1e-18, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
    text = text.strip()
    if text[-1].isalpha() and text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def is_mos(words):
    return (words and words[0].upper().startswith('X') and len(words) >= 6 and '=' not in words[5]
            and words[5].startswith('sg13_'))


def oriented(d, s, area):
    """One orientation for a device: the lower name first, its areas with it."""
    if s < d:
        return s, d, {k: area[SWAP[k]] for k in AREAS}
    return d, s, area


def distribute(devices):
    """Each net's diffusion shared among the sources and drains on it, by width.

    Magic gives a net's whole diffusion area and perimeter to the first device it meets on the net
    (one varactor unit carries all of vtune's), which would put the whole junction on one line,
    and for va and vb into one segment's well."""
    total, width = {}, {}
    for dev in devices:
        w = value(dict(dev['params'])['w'])
        for term, a, p in (('d', 'ad', 'pd'), ('s', 'as', 'ps')):
            net = dev[term]
            area, perim = total.get(net, (0.0, 0.0))
            total[net] = (area + dev['area'][a], perim + dev['area'][p])
            width[net] = width.get(net, 0.0) + w
    for dev in devices:
        w = value(dict(dev['params'])['w'])
        for term, a, p in (('d', 'ad', 'pd'), ('s', 'as', 'ps')):
            net = dev[term]
            share = w / width[net]
            dev['area'][a] = total[net][0] * share
            dev['area'][p] = total[net][1] * share


def merge_parallel(devices):
    groups = OrderedDict()
    for dev in devices:
        d, s, area = oriented(dev['d'], dev['s'], dev['area'])
        key = (dev['model'], d, dev['g'], s, dev['b'], dev['params'])
        grp = groups.setdefault(key, {'name': dev['name'], 'model': dev['model'], 'd': d, 'g': dev['g'],
                                      's': s, 'b': dev['b'], 'params': dev['params'], 'm': 0,
                                      'area': {k: 0.0 for k in AREAS}})
        grp['m'] += dev['m']
        for k in AREAS:
            grp['area'][k] += area[k] * dev['m']
    for grp in groups.values():
        grp['area'] = {k: v / grp['m'] for k, v in grp['area'].items()}
    return list(groups.values())


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        lines = open(sys.argv[1]).read().splitlines()
    except OSError as err:
        raise SystemExit('merge_parallel: %s' % err)
    heads = [l for l in lines if l.lower().startswith('.subckt')]
    if len(heads) != 1:
        raise SystemExit('merge_parallel: %s holds %d subcircuits, not one' % (sys.argv[1], len(heads)))
    devices, caps, before, after = [], [], [], []
    where = before
    for line in lines:
        words = line.split()
        if is_mos(words):
            name, d, g, s, b, model = words[:6]
            params = dict(w.split('=', 1) for w in words[6:])
            if any(k.lower() in ('m', 'ng') for k in params):
                raise SystemExit('merge_parallel: %s already has m or ng; this script expects one finger a line' % name)
            area = {k: value(params.pop(k, '0')) for k in AREAS}
            devices.append({'name': name, 'model': model, 'd': d, 'g': g, 's': s, 'b': b, 'm': 1,
                            'params': tuple(sorted(params.items())), 'area': area})
            where = after
        elif words and words[0].upper().startswith('C') and len(words) == 4:
            caps.append((words[0], words[1], words[2], words[3]))
            where = after
        else:
            where.append(line)
    if not devices:
        raise SystemExit('merge_parallel: %s holds no kit MOS device' % sys.argv[1])
    fingers = len(devices)
    distribute(devices)
    devices = merge_parallel(devices)
    # a device whose four terminals are one net (a dummy of the tail grid) does nothing
    devices = [d for d in devices if len({d['d'], d['g'], d['s'], d['b']}) > 1]
    header = '* generated by scripts/merge_parallel.py from %s: %d devices as %d lines' % (
        sys.argv[1], fingers, len(devices))
    text = [header]
    for line in before:
        if line.lower().startswith('.subckt'):
            text.append('.param varactor_rf=0')
        text.append(line)
    for dev in devices:
        words = [dev['name'], dev['d'], dev['g'], dev['s'], dev['b'], dev['model']]
        # a net with no diffusion area at all: a trace, not 0, which the kit's model would replace
        # with its own estimate of a finger's junction
        area = dict(dev['area'])
        if area['as'] <= 0:
            area['as'] = 1e-24
        words += ['%s=%.6g' % (k, area[k]) for k in AREAS]
        words += ['%s=%s' % kv for kv in dev['params']]
        if dev['d'] == dev['s'] == 'vtune':
            words.append('rfmode={varactor_rf}')
        words.append('m=%d' % dev['m'])
        text.append(' '.join(words))
    text += [' '.join(c) for c in caps]
    text += after
    open(sys.argv[2], 'w').write('\n'.join(text) + '\n')
    print(header)


if __name__ == '__main__':
    main()

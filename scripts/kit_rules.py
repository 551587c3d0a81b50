"""The project's own measurement of two kit rules on a layout (make kit-rules, printed in CI).

    python3 scripts/kit_rules.py build/layout/cumlo_core.gds cumlo_core

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie (Euclidean).
Spaces beside wide lines: 0.22 um on Metal1 wider than 0.3 um and 0.24 um on Metal2 to 5 wider than
0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2 wider than
5 um over a run above 50 um. Prints its figures; exits 1 on a breach and 2 when it cannot run.
"""
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"kit_rules: {sys.executable} has no klayout module (the EDA interpreter in $PYTHON_EXE has it)")

# layer and datatype from the kit's layer map (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

LUB_UM = 20.0

# name, layer, line wider than (um), run longer than (um), least space (um)
SPACE_RULES = [("m1_e", "m1", 0.3, 1.0, 0.22), ("m1_f", "m1", 10.0, 10.0, 0.6)]
for metal in ("m2", "m3", "m4", "m5"):
    SPACE_RULES += [(f"{metal}_e", metal, 0.39, 1.0, 0.24), (f"{metal}_f", metal, 10.0, 10.0, 0.6)]
SPACE_RULES.append(("tm2_br", "tm2", 5.0, 50.0, 5.0))


class Failure(Exception):
    pass


def load(path, top):
    if not os.path.isfile(path):
        raise Failure(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise Failure(f"{path} has no cell {top} (top cells: {names})")
    if cell.bbox().empty():
        raise Failure(f"{path}: cell {top} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    # The polygon's sagitta radius*(1 - cos(pi/n)) is held under one grid step and its vertices are
    # truncated towards the centre, so it lies inside the circle and short of it by under 2.5 steps.
    sides = max(8, math.ceil(math.pi / math.acos(1 - 1 / radius)))
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                                int(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def latchup(layout, cell, grid):
    # N+ is Activ outside pSD and nSD:block, the p-well is wherever NWell and PWell:block are not,
    # and a substrate tie is pSD Activ in the p-well (the kit's rule text and derivations)
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    outside_wells = nwell + region(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - outside_wells
    ties = (activ & psd) - outside_wells
    # without N+ in the p-well there is nothing to measure, which passes
    if nplus.is_empty():
        return None, 0, 0
    if ties.is_empty():
        return math.inf, nplus.count(), nplus.count()

    def uncovered(distance):
        return nplus - ties.minkowski_sum(circle(distance))

    # Every point of N+ lies within d of a tie exactly when the ties grown by a circle of radius d
    # cover it. Bisection on d to one grid step, with the circle's polygon above, gives the Euclidean
    # worst never below the true one and under 4 nm above it at a 1 nm grid. Any part of an area
    # beyond 20 um makes it count, as the rule's "any portion" says.
    low, high = 0, round(1 / grid)
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if uncovered(middle).is_empty() else (middle, high)
    beyond = nplus.interacting(uncovered(round(LUB_UM / grid))).count()
    return high, beyond, nplus.count()


def facing_places(sides, metal, depth, run):
    # metal within depth straight across a wide line's side over more than run; the two
    # sides of one gap between wide lines make one place. Manhattan sides only
    pieces = db.Region()
    for angle, along in ((0, db.Box.width), (90, db.Box.height)):
        band = sides.with_angle(angle, False).extended_out(depth)
        for piece in (band & metal).each():
            if along(piece.bbox()) > run:
                pieces.insert(piece)
    return list(pieces.sized((depth + 1) // 2).merged().each())


def wide_space(layout, cell, grid, layer, wider, run, space):
    # smallest space beside a wide line and the places under the rule; none when no
    # neighbour runs alongside within five times the rule's value
    metal = region(layout, cell, METALS[layer])
    if layer == "tm2":
        metal -= region(layout, cell, IND)  # TM2.bR is not checked in inductors
    half, run, space = (round(value / grid) for value in (wider / 2, run, space))

    # parts wider than the limit and their sides on the metal's outline
    wide = metal.sized(-half).sized(half)
    sides = wide.edges() & metal.edges()
    under = facing_places(sides, metal, space, run)

    # a neighbour at gap g enters a band deeper than g
    low, high = 0, 5 * space
    if not facing_places(sides, metal, high, run):
        return None, under
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if facing_places(sides, metal, middle, run) else (middle, high)
    return high - 1, under


def main(argv):
    if len(argv) != 3:
        raise Failure("usage: kit_rules.py GDS TOPCELL")
    layout, cell = load(argv[1], argv[2])
    grid = layout.dbu
    breaches = []

    worst, beyond, areas = latchup(layout, cell, grid)
    print(f"kit_rules.lub_nplus_areas = {areas}")
    if worst is None:
        print("kit_rules.lub_worst_um = none")
    elif worst == math.inf:
        print("kit_rules.lub_worst_um = inf")
        breaches.append("LU.b: N+ in the p-well and no substrate tie")
    else:
        print(f"kit_rules.lub_worst_um = {worst * grid:.2f}")
    print(f"kit_rules.lub_beyond_20um = {beyond}")
    if beyond and worst != math.inf:
        breaches.append(f"LU.b: {beyond} N+ areas reach beyond {LUB_UM:g} um of a substrate tie")

    for name, layer, wider, run, space in SPACE_RULES:
        smallest, under = wide_space(layout, cell, grid, layer, wider, run, space)
        print(f"kit_rules.{name}_space_um = " + ("none" if smallest is None else f"{smallest * grid:.3f}"))
        print(f"kit_rules.{name}_under = {len(under)}")
        for place in under:
            centre = place.bbox().center()
            breaches.append(f"{name}: space under {space:g} um beside a line wider than {wider:g} um "
                            f"near ({centre.x * grid:.3f}, {centre.y * grid:.3f})")

    print(f"kit_rules.breaches = {len(breaches)}")
    for breach in breaches:
        print(breach, file=sys.stderr)
    return 1 if breaches else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Failure as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        sys.exit(2)

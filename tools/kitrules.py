"""Kit rules LU.b and wide-line space, measured on a layout.

The rules, as the Bulcom specification gives them (section "Corners closed,
kit rules, design review"): every part of an N+ area outside a well lies
within 20 um of a substrate tie (LU.b). The space beside a wide line is
0.22 um on Metal1 (wider than 0.3 um) and 0.24 um on Metal2 to Metal5 (wider
than 0.39 um) over a run above 1 um, 0.6 um where width and run pass 10 um,
and 5 um on TopMetal2 (wider than 5 um, run above 50 um).

Usage: $PYTHON_EXE tools/kitrules.py LAYOUT.gds [TOPCELL]
Exits 1 on a violation and 2 when a rule cannot be measured.
"""
import math
import os
import sys

import klayout.db as db

# Drawing layers, as the kit's KLayout layer properties number them
ACTIV, CONT, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = [  # name, layer, tiers of (wider than, run above, space) in um
    ("Metal1", (8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]
TIE_REACH = 20.0
SIDES = 256       # the distance disk is a polygon inscribed in the circle
WINDOW = 10       # the smallest space is looked for up to ten rule spaces


class CannotRun(Exception):
    pass


def load(path, name):
    if not os.path.isfile(path):
        raise CannotRun(f"no layout file {path}")
    layout = db.Layout()
    layout.read(path)
    if name:
        cell = layout.cell(name)
        if cell is None:
            tops = ", ".join(c.name for c in layout.top_cells()) or "none"
            raise CannotRun(f"no cell {name} in {path} (top cells: {tops})")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def lu_b(layout, cell):
    um = 1 / layout.dbu
    get = lambda layer: region(layout, cell, layer)
    activ, psd = get(ACTIV), get(PSD)
    for name, layer, shapes in (("Activ", ACTIV, activ), ("pSD", PSD, psd), ("Cont", CONT, get(CONT))):
        if shapes.is_empty():
            raise CannotRun(f"LU.b needs {name} {layer[0]}/{layer[1]}, which the layout lacks")

    # N+ and ties outside the wells
    wells = get(NWELL) + get(PWELL_BLOCK)
    nplus = (activ - psd - get(NSD_BLOCK) - wells).merged()
    ties = (activ & psd).merged() - wells
    ties = ties.interacting(get(CONT))
    print(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")

    def beyond(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    # Count at the rule, then close in on the farthest distance from above
    bad = nplus.interacting(beyond(TIE_REACH * um))
    for p in bad.each():
        c = p.bbox().center()
        print(f"LU.b: N+ area at {c.x / um:.3f}, {c.y / um:.3f} um reaches beyond {TIE_REACH:g} um of a tie")
    if nplus.is_empty():
        farthest = 0.0
    elif ties.is_empty():
        farthest = math.inf
    else:
        lo, hi = 0.0, TIE_REACH * um
        if bad.count():
            span = (nplus + ties).bbox()
            lo, hi = hi, math.hypot(span.width(), span.height()) / math.cos(math.pi / SIDES)
        while hi - lo > 0.005 * um:
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if not beyond(mid).is_empty() else (lo, mid)
        farthest = hi / um
    return bad.count(), farthest


def wide_space(layout, cell):
    um = 1 / layout.dbu
    drawn = [(name, region(layout, cell, layer), tiers) for name, layer, tiers in METALS]
    if drawn[0][1].is_empty():
        raise CannotRun("the wide-line space needs Metal1 8/0, which the layout lacks")
    print("wide space: drawn " + ", ".join(n for n, s, t in drawn if not s.is_empty())
          + "; not drawn " + (", ".join(n for n, s, t in drawn if s.is_empty()) or "none"))

    # Own edges would shield the wide part from its neighbours: no shielding
    def pairs(metal, wider, run, space):
        half = round(wider * um / 2)
        wide = metal.sized(-half).sized(half)
        return metal.separation_check(wide, round(space * um), metrics=db.Region.Projection,
                                      min_projection=round(run * um) + 1, shielded=False)

    violations, smallest = 0, math.inf
    for name, metal, tiers in drawn:
        if metal.is_empty():
            continue
        wider, run, space = tiers[0]
        for pair in pairs(metal, wider, run, WINDOW * space).each():
            smallest = min(smallest, pair.distance() / um)
        markers = db.Region()
        for wider, run, space in tiers:
            markers += pairs(metal, wider, run, space).polygons(1)
        markers.merge()
        for p in markers.each():
            c = p.bbox().center()
            print(f"wide space: {name} at {c.x / um:.3f}, {c.y / um:.3f} um is too narrow")
        violations += markers.count()
    return violations, smallest


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except (CannotRun, RuntimeError) as e:
        print(f"kitrules: cannot run: {e}", file=sys.stderr)
        return 2
    print(f"kitrules: {argv[1]}, cell {cell.name}")

    status = 0
    for prefix, rule, figure in (("lu_b", lu_b, "farthest_um"), ("wide_space", wide_space, "min_um")):
        try:
            count, worst = rule(layout, cell)
        except CannotRun as e:
            print(f"kitrules: cannot run: {e}", file=sys.stderr)
            status = 2
            continue
        print(f"{prefix}_violations = {count}")
        print(f"{prefix}_{figure} = {worst:.3f}")
        if count and not status:
            status = 1
    print("kitrules: " + ("clean" if status == 0 else "violations" if status == 1 else "not measured"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

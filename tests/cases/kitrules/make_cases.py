"""Small layouts for the kit rule checks (tools/kitrules.py).

Usage: $PYTHON_EXE tests/cases/kitrules/make_cases.py OUTDIR
Writes OUTDIR/NAME.gds with top cell NAME for every case below.
"""
import os
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (14, 0), (31, 0), (46, 21)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)


def nplus(x, y, w=2.0, h=2.0):
    return [(ACTIV, x, y, w, h)]


def tie(x, y, w=1.0, h=2.0, contact=True):
    shapes = [(ACTIV, x, y, w, h), (PSD, x - 0.1, y - 0.1, w + 0.2, h + 0.2)]
    return shapes + ([(CONT, x + 0.42, y + 0.42, 0.16, 0.16)] if contact else [])


def ring(x, y, size, width=1.0):
    shapes = [tie(x, y, size, width), tie(x, y + size - width, size, width),
              tie(x, y, width, size, False), tie(x + size - width, y, width, size, False)]
    return [s for part in shapes for s in part]


def lines(layer, width, space, run, width2=None, length2=None, shift=0.0):
    """Two vertical lines side by side; the second one starts shift higher."""
    return [(layer, 0, 0, width, run), (layer, width + space, shift, width2 or width, length2 or run)]


# Each side of the other rule, kept far away, so that both rules can run
LU_CLEAN = tie(-1000, 0) + nplus(-997, 0)
M1_CLEAN = [(M1, -1000, -100, 0.2, 2.0)]

CASES = {
    # LU.b: N+ 2x2 um at the origin, tie to its right
    "lu_far": nplus(0, 0) + tie(25, 0) + M1_CLEAN,
    "lu_near": nplus(0, 0) + tie(15, 0) + M1_CLEAN,
    "lu_inside": nplus(0, 0) + tie(19.9, 0) + M1_CLEAN,
    "lu_outside": nplus(0, 0) + tie(20.1, 0) + M1_CLEAN,
    "lu_diagonal_in": nplus(0, 0) + tie(13.5, 13.5) + M1_CLEAN,
    "lu_diagonal_out": nplus(0, 0) + tie(14.5, 14.5) + M1_CLEAN,
    "lu_long_strip": nplus(0, 0, 30.0, 1.0) + tie(-2, 0) + M1_CLEAN,
    "lu_ring_wide": ring(0, 0, 80) + nplus(39, 39) + M1_CLEAN,
    "lu_ring_narrow": ring(0, 0, 36) + nplus(17, 17) + M1_CLEAN,
    "lu_in_nwell": nplus(0, 0) + [(NWELL, -1, -1, 4, 4)] + tie(40, 0) + M1_CLEAN,
    "lu_in_pwell_block": nplus(0, 0) + [(PWELL_BLOCK, -1, -1, 4, 4)] + tie(40, 0) + M1_CLEAN,
    "lu_pplus_in_nwell": nplus(0, 0) + tie(5, 0) + [(NWELL, 4, -1, 3, 4)] + tie(25, 0) + M1_CLEAN,
    "lu_tie_without_contact": nplus(0, 0) + tie(5, 0, contact=False) + tie(25, 0) + M1_CLEAN,
    "lu_no_activ": M1_CLEAN,

    # Wide-line space, Metal1 to Metal5, first tier
    "m1_close": lines(M1, 0.31, 0.20, 2.0) + LU_CLEAN,
    "m1_below_space": lines(M1, 0.31, 0.21, 2.0) + LU_CLEAN,
    "m1_at_space": lines(M1, 0.31, 0.22, 2.0) + LU_CLEAN,
    "m1_at_width": lines(M1, 0.30, 0.20, 2.0) + LU_CLEAN,
    "m2_close": lines(M2, 0.5, 0.20, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_apart": lines(M2, 0.5, 0.25, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_below_space": lines(M2, 0.5, 0.23, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_at_space": lines(M2, 0.5, 0.24, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_at_width": lines(M2, 0.39, 0.22, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_above_width": lines(M2, 0.40, 0.22, 2.0) + M1_CLEAN + LU_CLEAN,
    "m2_one_wide": lines(M2, 0.5, 0.22, 2.0, width2=0.2) + M1_CLEAN + LU_CLEAN,
    "m2_at_run": lines(M2, 0.5, 0.22, 3.0, shift=2.0) + M1_CLEAN + LU_CLEAN,
    "m2_above_run": lines(M2, 0.5, 0.22, 3.0, shift=1.9) + M1_CLEAN + LU_CLEAN,
    "m3_close": lines(M3, 0.5, 0.20, 2.0) + M1_CLEAN + LU_CLEAN,
    "m4_close": lines(M4, 0.5, 0.20, 2.0) + M1_CLEAN + LU_CLEAN,
    "m5_close": lines(M5, 0.5, 0.20, 2.0) + M1_CLEAN + LU_CLEAN,
    "tm1_close": lines(TM1, 6.0, 2.0, 60.0) + M1_CLEAN + LU_CLEAN,

    # Second tier: wider than 10 um over a run above 10 um
    "m3_tier_close": lines(M3, 12.0, 0.5, 12.0, width2=0.5) + M1_CLEAN + LU_CLEAN,
    "m3_tier_below_space": lines(M3, 12.0, 0.59, 12.0, width2=0.5) + M1_CLEAN + LU_CLEAN,
    "m3_tier_at_space": lines(M3, 12.0, 0.6, 12.0, width2=0.5) + M1_CLEAN + LU_CLEAN,
    "m3_tier_at_run": lines(M3, 12.0, 0.5, 12.0, width2=0.5, length2=10.0) + M1_CLEAN + LU_CLEAN,
    "m3_tier_above_run": lines(M3, 12.0, 0.5, 12.0, width2=0.5, length2=10.1) + M1_CLEAN + LU_CLEAN,
    "m3_tier_at_width": lines(M3, 10.0, 0.5, 12.0, width2=0.5) + M1_CLEAN + LU_CLEAN,
    "m3_tier_above_width": lines(M3, 10.1, 0.5, 12.0, width2=0.5) + M1_CLEAN + LU_CLEAN,
    "m1_tier_close": lines(M1, 12.0, 0.5, 12.0, width2=0.5) + LU_CLEAN,

    # TopMetal2: wider than 5 um over a run above 50 um
    "tm2_close": lines(TM2, 6.0, 4.0, 60.0) + M1_CLEAN + LU_CLEAN,
    "tm2_below_space": lines(TM2, 6.0, 4.9, 60.0) + M1_CLEAN + LU_CLEAN,
    "tm2_at_space": lines(TM2, 6.0, 5.0, 60.0) + M1_CLEAN + LU_CLEAN,
    "tm2_at_run": lines(TM2, 6.0, 4.0, 60.0, shift=10.0) + M1_CLEAN + LU_CLEAN,
    "tm2_above_run": lines(TM2, 6.0, 4.0, 60.0, shift=9.9) + M1_CLEAN + LU_CLEAN,
    "tm2_at_width": lines(TM2, 5.0, 4.0, 60.0) + M1_CLEAN + LU_CLEAN,
    "tm2_above_width": lines(TM2, 5.1, 4.0, 60.0) + M1_CLEAN + LU_CLEAN,

    "no_metal1": LU_CLEAN,
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x, y, w, h in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x, y, x + w, y + h))
    layout.write(os.path.join(folder, name + ".gds"))


def write_hierarchical(folder):
    """m2_close drawn as two instances of one line in a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("m2_close_instances")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*M2)).insert(db.DBox(0, 0, 0.5, 2.0))
    for x in (0.0, 0.7):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0)))
    for layer, x, y, w, h in M1_CLEAN + LU_CLEAN:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x, y, x + w, y + h))
    layout.write(os.path.join(folder, "m2_close_instances.gds"))


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(name, shapes, folder)
    write_hierarchical(folder)
    print(f"make_cases: {len(CASES) + 1} layouts in {folder}")

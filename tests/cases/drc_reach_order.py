"""Test input: layouts whose shapes reach past an outline by unequal amounts, in a given order.

  $PYTHON_EXE drc_reach_order.py --out-gds G --reaches "A B" --height H --kind cells|shapes

--kind cells: top cells c1, c2 (in that order), each 0.48 um x H with an
NWell.drawing (31/0) box reaching A (c1) or B (c2) um past its right side: the
input for tools/kit_outline_extents.py. --kind shapes: one top cell `slice`,
0.48 um x H, with two Activ.drawing (1/0) boxes inserted in that order, reaching
A and B um past its right side: the input for verify/outside. Outlines are
prBoundary.boundary (189/4), layer numbers as the kit's layer properties.
"""
import argparse

import klayout.db as db

p = argparse.ArgumentParser()
p.add_argument("--out-gds", required=True)
p.add_argument("--reaches", required=True)
p.add_argument("--height", type=float, required=True)
p.add_argument("--kind", choices=("cells", "shapes"), required=True)
a = p.parse_args()
ly = db.Layout()
ly.dbu = 0.001
w, h = 480, int(round(a.height / ly.dbu))
outline, nwell, activ = ly.layer(189, 4), ly.layer(31, 0), ly.layer(1, 0)
reaches = [int(round(float(r) / ly.dbu)) for r in a.reaches.split()]
if a.kind == "cells":
    for i, r in enumerate(reaches, 1):
        c = ly.create_cell("c%d" % i)
        c.shapes(outline).insert(db.Box(0, 0, w, h))
        c.shapes(nwell).insert(db.Box(100, 1000, w + r, 2000))
else:
    c = ly.create_cell("slice")
    c.shapes(outline).insert(db.Box(0, 0, w, h))
    for i, r in enumerate(reaches):
        c.shapes(activ).insert(db.Box(100, 1000 + 500 * i, w + r, 1300 + 500 * i))
ly.write(a.out_gds)
print("OK kind=%s reaches=%s" % (a.kind, a.reaches))

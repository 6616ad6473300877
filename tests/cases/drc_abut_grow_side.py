"""Deliberate test bug for the abutment gate: a slice whose ring reaches past its side.

  $PYTHON_EXE drc_abut_grow_side.py --gds F --top CELL --grid G --out-gds OUT

Copies CELL (flattened) and grows every Activ shape that touches the right edge
of its prBoundary outline by one grid step G (um, spec kit.grid) past that edge,
as a tap ring drawn one grid step too wide would. Writes OUT; prints the pieces grown.
"""
import argparse

import klayout.db as db

p = argparse.ArgumentParser()
p.add_argument("--gds", required=True)
p.add_argument("--top", required=True)
p.add_argument("--grid", type=float, required=True)
p.add_argument("--out-gds", required=True)
a = p.parse_args()
ly = db.Layout()
ly.read(a.gds)
top = ly.cell(a.top)
top.flatten(True)
activ = ly.layer(1, 0)           # Activ.drawing (kit layer properties)
outline = top.bbox_per_layer(ly.layer(189, 4))  # prBoundary.boundary
step = int(round(a.grid / ly.dbu))
region = db.Region(top.shapes(activ))
edge = region & db.Region(db.Box(outline.right - 1, outline.bottom - 10**6, outline.right, outline.top + 10**6))
# One grid step outside the edge, over the edge's length touched by each shape.
for strip in edge.each():
    b = strip.bbox()
    top.shapes(activ).insert(db.Box(outline.right, b.bottom, outline.right + step, b.top))
opts = db.SaveLayoutOptions()
opts.gds2_write_timestamps = False
ly.write(a.out_gds, opts)
print("OK grown=%d step_um=%g right_edge_um=%g" % (edge.count(), step * ly.dbu, outline.right * ly.dbu))

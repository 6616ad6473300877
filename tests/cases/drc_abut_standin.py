"""Test input for the abutment gate: a stand-in slice made of kit cells only.

  $PYTHON_EXE drc_abut_standin.py --kit-gds K --cell C --out-gds G --top T --row-height H

Writes G with top cell T: kit cell C upright at the origin (bottom row, N) and
C mirrored above it (top row, FS, H = spec slice.row_height), sharing the VDD
rail: a double-height block that the kit's own cells should abut with no DRC error, so the
abutment gate's pass path can be tried before the slice template is redrawn.
"""
import argparse

import klayout.db as db

p = argparse.ArgumentParser()
p.add_argument("--kit-gds", required=True)
p.add_argument("--cell", required=True)
p.add_argument("--out-gds", required=True)
p.add_argument("--top", required=True)
p.add_argument("--row-height", type=float, required=True)
a = p.parse_args()
kit = db.Layout()
kit.read(a.kit_gds)
ly = db.Layout()
ly.dbu = kit.dbu
c = ly.create_cell(a.cell)
c.copy_tree(kit.cell(a.cell))
row = int(round(a.row_height / ly.dbu))
top = ly.create_cell(a.top)
top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, 0, 0)))
top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, True, 0, 2 * row)))
opts = db.SaveLayoutOptions()
opts.gds2_write_timestamps = False
opts.select_cell(top.cell_index())
ly.write(a.out_gds, opts)
print("OK standin=%s cell=%s bbox=%s" % (a.top, a.cell, top.dbbox()))

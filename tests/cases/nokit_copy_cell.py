"""Copies one kit cell into a new GDS under another name, for the nokit gate's tests.

Run at test time into the case's run folder (kit files are never committed).
  --kit-gds F --cell KITCELL --as NAME --out F.gds
  --move DX DY      shift every shape by DX, DY um
  --orient O        transform first by KLayout orientation O (r0 r90 r180 r270 m0 m45 m90 m135)
  --nudge-one LAYER DX DY  then move only the first shape on LAYER (a gate name from
                    verify/geom/layers.py) by DX, DY um: one layer differs, its area stays
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "verify", "geom"))
import layers  # noqa: E402
import klayout.db as db  # noqa: E402

ORIENT = {"r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270,
          "m0": db.Trans.M0, "m45": db.Trans.M45, "m90": db.Trans.M90, "m135": db.Trans.M135}


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--kit-gds", required=True)
    p.add_argument("--cell", required=True)
    p.add_argument("--as", dest="name", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--move", nargs=2, type=float, default=(0.0, 0.0))
    p.add_argument("--orient", choices=sorted(ORIENT), default="r0")
    p.add_argument("--nudge-one", dest="nudge_one", nargs=3, metavar=("LAYER", "DX", "DY"))
    a = p.parse_args()

    kit = db.Layout()
    kit.read(a.kit_gds)
    src = kit.cell(a.cell)
    if src is None:
        sys.exit("no cell %s in %s" % (a.cell, a.kit_gds))
    out = db.Layout()
    out.dbu = kit.dbu
    dst = out.create_cell(a.name)
    dst.copy_tree(src)
    dst.flatten(True)
    dst.transform(ORIENT[a.orient])
    dst.transform(db.DTrans(a.move[0], a.move[1]).to_itype(out.dbu))
    if a.nudge_one:
        name, dx, dy = a.nudge_one[0], float(a.nudge_one[1]), float(a.nudge_one[2])
        li = out.find_layer(*layers.gds(name))
        shapes = [s for s in dst.shapes(li).each()] if li is not None else []
        if not shapes:
            sys.exit("%s has no shape on %s to move" % (a.cell, name))
        shapes[0].transform(db.DTrans(dx, dy).to_itype(out.dbu))
    out.write(a.out)


if __name__ == "__main__":
    main()

# deliberate test bug: writes a damaged GDS copy with one Metal1 spacing one grid step below the kit's M1.b.
"""Damage a GDS for the DRC gate's must-fail case (run with $PYTHON_EXE).

  drc_m1_space_cut.py --gds F --top CELL --out-gds G

Reads F, flattens CELL, and moves one Metal1 polygon (all Metal1.drawing shapes
that make it up, nothing on other layers) towards its nearest neighbour so that
the gap between them is M1.b minus one grid step (M1_b from the kit's DRC rule
values, spec kit.drc_rules; the grid from spec kit.grid). It takes the first
candidate, in a fixed order, whose move leaves exactly one Metal1 space below
M1.b, keeps how Metal1 encloses Cont and Via1 (M1_c1 from the same rule values)
and moves its Metal1 pin shapes with it. Writes G (top cell CELL) and prints
`OK moved=... gap_um=...`; prints `ERROR: ...` and exits 1 when no candidate fits.
"""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "lib", "py"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "verify", "lib"))


def main():
    import klayout.db as db
    import ucrux
    import gds as gdslib

    p = argparse.ArgumentParser()
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--out-gds", required=True)
    a = p.parse_args()

    with open(ucrux.kit_path("drc_rules")) as f:
        rules = json.load(f)["drc_rules"]
    ly = gdslib.read_layout(a.gds)
    cell = gdslib.top_cell(ly, a.top, a.gds)
    dbu = ly.dbu
    m1_b = int(round(rules["M1_b"] / dbu))
    grid = int(round(float(ucrux.get("kit.grid")) / dbu))
    target = m1_b - grid

    cell.flatten(True)
    m1 = ly.layer(*gdslib.kit_layer("Metal1.drawing"))
    pin = ly.layer(*gdslib.kit_layer("Metal1.pin"))
    # Cuts under Metal1: the move must not change how Metal1 encloses them,
    # so that M1.b is the only rule the damage breaks.
    cuts = db.Region()
    for name in ("Cont.drawing", "Via1.drawing"):
        cuts += db.Region(cell.begin_shapes_rec(ly.layer(*gdslib.kit_layer(name))))
    m1_c1 = int(round(rules["M1_c1"] / dbu))

    def enclosure_state(region):
        return (region.enclosing_check(cuts, m1_c1).count(), cuts.not_inside(region).count())
    merged = list(db.Region(cell.begin_shapes_rec(m1)).merged().each())
    merged.sort(key=lambda q: (q.bbox().left, q.bbox().bottom, q.bbox().right, q.bbox().top))

    # Shift each polygon in grid steps along x and y until its first space
    # violation; keep the first one that is a single space of exactly M1.b - grid.
    limit = 2 * m1_b
    for i, poly in enumerate(merged):
        others = db.Region([q for j, q in enumerate(merged) if j != i])
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            shift = 0
            while shift < limit:
                shift += grid
                trial = others + db.Region(poly.moved(dx * shift, dy * shift))
                if trial.merged().count() != len(merged):
                    break
                found = trial.space_check(m1_b)
                if found.count():
                    break
            else:
                continue
            if found.count() != 1 or trial.merged().count() != len(merged):
                continue
            pair = next(iter(found.each()))
            if pair.distance() != target:
                continue
            if enclosure_state(trial) != enclosure_state(others + db.Region(poly)):
                continue
            # Move the Metal1 drawing and pin shapes that make up this polygon.
            region = db.Region(poly)
            picked = []
            for layer in (m1, pin):
                for s in cell.shapes(layer).each():
                    if not db.Region(s.polygon).interacting(region).is_empty():
                        picked.append(s)
            for s in picked:
                s.transform(db.Trans(db.Vector(dx * shift, dy * shift)))
            after = db.Region(cell.begin_shapes_rec(m1))
            if after.space_check(m1_b).count() != 1:
                print("ERROR: moving %d shapes did not give exactly one M1.b space" % len(picked))
                sys.exit(1)
            opts = db.SaveLayoutOptions()
            opts.gds2_write_timestamps = False
            opts.select_cell(cell.cell_index())
            ly.write(a.out_gds, opts)
            print("OK moved=%s by=%.3f,%.3f gap_um=%.3f m1_b_um=%.3f shapes=%d"
                  % (str(poly.bbox()).replace(" ", ""), dx * shift * dbu, dy * shift * dbu,
                     pair.distance() * dbu, m1_b * dbu, len(picked)))
            return
    print("ERROR: no Metal1 polygon in %s could be moved to give exactly one M1.b space" % a.top)
    sys.exit(1)


if __name__ == "__main__":
    main()

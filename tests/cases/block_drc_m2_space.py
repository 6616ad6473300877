# deliberate test bug: writes a copy of a routed block's GDS with one routing Metal2 wire moved towards its neighbour.
"""Damage a routed block's merged GDS for verify/block drc (run with $PYTHON_EXE).

  block_drc_m2_space.py --gds F --top BLOCK --out-gds G --gap below|at

Reads F and takes the routing wires of BLOCK: the Metal2 shapes of the top cell
itself (not inside a cell) that are straight two-point paths. A candidate is a
pair of parallel wires facing each other over a run of at least the parallel
run of the kit's wide-metal space rule (Mn_e_cr) with only space between them; candidates are taken in
sorted order (orientation, then the boxes of both wires, in dbu). The first
wire of the pair moves straight towards the second until the gap between them
is the kit's Metal2 space (Mn_b, the rule the deck names M2.b; both values from
the kit's DRC rule values, spec kit.drc_rules) minus one grid step (spec
kit.grid) with --gap below, or exactly Mn_b with --gap at (the control).

The first candidate is kept for which, checked on the whole block's Metal2
(top cell and every cell in it, flattened): the block as routed has no Metal2
space below Mn_b; with --gap below every Metal2 space below Mn_b is one of the
moved wire's and measures Mn_b minus one grid step, and with --gap at there is
none; in both positions the moved wire overlaps the same Metal2 shapes as
before (the via pads at its ends stay connected, nothing new is touched); no
Metal2 pin shape of the top cell touches it; and no Metal2 wider than the
kit's wide-metal width (Mn_e_w, rule M2.e) lies within Mn_e of it. Everything
else is written as it was. Writes G (top cell BLOCK) and prints `OK moved=...`
with the wire, the shift, the gap and the number of space pairs below Mn_b;
prints `ERROR: ...` and exits 1 when no candidate fits.
"""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "lib", "py"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "verify", "lib"))


def wires(cell, layer):
    """(orientation, box, shape) of each straight two-point path of CELL on LAYER."""
    out = []
    for s in cell.shapes(layer).each():
        if not s.is_path():
            continue
        pts = list(s.path.each_point())
        if len(pts) != 2:
            continue
        if pts[0].x == pts[1].x:
            orient = "V"
        elif pts[0].y == pts[1].y:
            orient = "H"
        else:
            continue
        out.append((orient, s.path.polygon().bbox(), s))
    out.sort(key=lambda w: (w[0], w[1].left, w[1].bottom, w[1].right, w[1].top))
    return out


def facing(a, b, orient, run):
    """Gap and direction (+1/-1 across the wires) from wire box A to wire box B when they
    face each other over a run of at least RUN, else None."""
    if orient == "V":
        lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
        if b.left >= a.right:
            gap, sign = b.left - a.right, 1
        elif a.left >= b.right:
            gap, sign = a.left - b.right, -1
        else:
            return None
    else:
        lo, hi = max(a.left, b.left), min(a.right, b.right)
        if b.bottom >= a.top:
            gap, sign = b.bottom - a.top, 1
        elif a.bottom >= b.top:
            gap, sign = a.bottom - b.top, -1
        else:
            return None
    if hi - lo < run:
        return None
    return gap, sign


def main():
    import klayout.db as db
    import ucrux
    import gds as gdslib

    p = argparse.ArgumentParser()
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--out-gds", required=True)
    p.add_argument("--gap", required=True, choices=("below", "at"))
    a = p.parse_args()

    with open(ucrux.kit_path("drc_rules")) as f:
        rules = json.load(f)["drc_rules"]
    ly = gdslib.read_layout(a.gds)
    top = gdslib.top_cell(ly, a.top, a.gds)
    dbu = ly.dbu

    def to_dbu(um):
        return int(round(um / dbu))
    mn_b = to_dbu(rules["Mn_b"])
    mn_e, mn_e_w, mn_e_cr = to_dbu(rules["Mn_e"]), to_dbu(rules["Mn_e_w"]), to_dbu(rules["Mn_e_cr"])
    grid = to_dbu(float(ucrux.get("kit.grid")))
    below = mn_b - grid
    m2 = ly.layer(*gdslib.kit_layer("Metal2.drawing"))
    pins = db.Region(top.shapes(ly.layer(*gdslib.kit_layer("Metal2.pin"))))

    # Metal2 inside the cells (vias, standard cells, slices), flattened.
    it = top.begin_shapes_rec(m2)
    it.min_depth = 1
    inside = db.Region(it)
    every = inside + db.Region(top.shapes(m2))
    if not every.space_check(mn_b).is_empty():
        print("ERROR: %s already has Metal2 spaces below Mn_b as routed" % a.top)
        sys.exit(1)
    # Metal2 wider than Mn_e_w anywhere in the block (the deck's M2.e opening).
    wide = every.sized(-mn_e_w // 2).sized(mn_e_w // 2)

    ws = wires(top, m2)
    for i, (orient, box, shape) in enumerate(ws):
        for j, (orient_b, box_b, _) in enumerate(ws):
            if j == i or orient_b != orient:
                continue
            f = facing(box, box_b, orient, mn_e_cr)
            if f is None or f[0] <= below:
                continue
            gap, sign = f
            # Only space between the two: the box spanning the gap holds no Metal2.
            if orient == "V":
                lo, hi = max(box.bottom, box_b.bottom), min(box.top, box_b.top)
                x0 = box.right if sign > 0 else box_b.right
                between = db.Box(x0, lo, x0 + gap, hi)
                shift = {g: db.Vector(sign * (gap - g), 0) for g in (below, mn_b)}
            else:
                lo, hi = max(box.left, box_b.left), min(box.right, box_b.right)
                y0 = box.top if sign > 0 else box_b.top
                between = db.Box(lo, y0, hi, y0 + gap)
                shift = {g: db.Vector(0, sign * (gap - g)) for g in (below, mn_b)}
            if not (every & db.Region(between)).is_empty():
                continue
            poly = shape.polygon
            if not pins.interacting(db.Region(poly)).is_empty():
                continue
            pairs = _check(db, poly, shape, top, m2, inside, wide, shift, below, mn_b, mn_e)
            if pairs is None:
                continue
            vec = shift[below if a.gap == "below" else mn_b]
            shape.transform(db.Trans(vec))
            gdslib.write_gds(ly, top, a.out_gds)
            print("OK moved=%s to=%s by=%.3f,%.3f neighbour=%s gap_um=%.3f rule=M2.b mn_b_um=%.3f pairs_below=%d"
                  % (_um(box, dbu), _um(box.moved(vec), dbu), vec.x * dbu, vec.y * dbu, _um(box_b, dbu),
                     (below if a.gap == "below" else mn_b) * dbu, mn_b * dbu,
                     pairs if a.gap == "below" else 0))
            return
    print("ERROR: no pair of facing top-cell Metal2 wires in %s could be moved to a gap below Mn_b" % a.top)
    sys.exit(1)


def _check(db, poly, shape, top, m2, inside, wide, shift, below, mn_b, mn_e):
    """Number of Metal2 space pairs below MN_B with the wire at gap BELOW, when the
    candidate holds in both positions (see the module text); None otherwise."""
    rest = inside + db.Region([s.polygon for s in top.shapes(m2).each() if s != shape])
    rest_merged = rest.merged()
    before = rest_merged.overlapping(db.Region(poly))
    pairs = None
    for g in (below, mn_b):
        moved = db.Region(poly.moved(shift[g]))
        # the same via pads and nothing else
        if not (rest_merged.overlapping(moved) ^ before).is_empty():
            return None
        if not wide.interacting(moved.sized(mn_e)).is_empty():
            return None
        found = (rest + moved).space_check(mn_b)
        if g == mn_b:
            if not found.is_empty():
                return None
            continue
        if found.is_empty():
            return None
        near = moved.sized(1)
        for ep in found.each():
            if ep.distance() != below:
                return None
            if near.interacting(db.Region(ep.first.bbox().enlarged(1, 1))).is_empty() and \
                    near.interacting(db.Region(ep.second.bbox().enlarged(1, 1))).is_empty():
                return None
        pairs = found.count()
    return pairs


def _um(box, dbu):
    return "(%.3f,%.3f;%.3f,%.3f)" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


if __name__ == "__main__":
    main()

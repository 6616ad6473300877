"""GDS helpers for the verify gates (KLayout Python; run with $PYTHON_EXE).

  gds.py info  --gds F --top CELL
      reads F; fails if it cannot be read (truncated, corrupt), if CELL is not
      in it or if CELL holds no shapes. Prints `OK cells=N shapes=N outline=...`.
  gds.py array --gds F --top CELL --cols C --rows R --out-gds G --out-top T
      writes G with top cell T holding C x R copies of CELL, abutted at the
      pitch of CELL's prBoundary outline (kit layer prBoundary.boundary).
  gds.py abut --gds F --top CELL --kit-gds K --neighbours "A B ..." --filler FILL
              --orients "R0 MX" --row-height H --gap G --out-gds G --out-top T
              (--plan-out P | --plan-in P)
      writes G with top cell T holding, per slice orientation and neighbour
      cell, one arrangement: CELL (a double-height slice) with the kit cell
      (read from K) abutted directly on its left and right in both rows of its
      row pair (bottom row N, top row FS, as placers do) and rows of that cell,
      padded with FILL, directly below (FS, VSS on its top edge) and above (N).
      Arrangements lie G um apart. --plan-out writes the placements made as a
      JSON plan; --plan-in takes the placements from such a plan instead. Each
      placement puts the lower-left corner of the placed outline at (x, y), as
      a DEF placement does. Prints a `MEET ...` line for each kit cell whose
      outline overlaps the slice's, and an `OPEN ...` line for each stretch of
      a slice edge that no kit cell abuts.

Layers are named as in the kit's KLayout layer properties (spec kit.layer_props).
Every failure prints `ERROR: ...` and exits 1; success ends with an `OK` line.
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "lib", "py"))


from helper import GateError, run


def kit_layer(name):
    """(layer, datatype) of a kit layer NAME such as 'Metal1.drawing'."""
    import ucrux
    try:
        lyp = ucrux.kit_path("layer_props")
    except (KeyError, RuntimeError) as e:
        raise GateError(str(e))
    for props in ET.parse(lyp).getroot().iter("properties"):
        if (props.findtext("name") or "").strip() == name:
            m = re.match(r"\s*(\d+)/(\d+)", props.findtext("source") or "")
            if m:
                return int(m.group(1)), int(m.group(2))
    raise GateError("layer %s not found in the kit layer properties %s" % (name, lyp))


def read_layout(path):
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # KLayout raises RuntimeError with the reader's message
        raise GateError("cannot read GDS %s (truncated or corrupt?): %s" % (path, str(e).strip()))
    return ly


def write_gds(ly, top, path):
    """Writes cell TOP of LY and its children to PATH as GDS, without timestamps
    (two runs give the same bytes)."""
    import klayout.db as db
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.select_cell(top.cell_index())
    ly.write(path, opts)


def top_cell(ly, name, path):
    c = ly.cell(name)
    if c is None:
        names = sorted(x.name for x in ly.each_cell())
        raise GateError("no cell %s in %s (cells: %s)" % (name, path, " ".join(names[:12])))
    return c


def shape_count(ly, cell):
    n = 0
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            n += 1
            it.next()
    return n


def outline_box(ly, cell):
    """Bounding box of CELL's prBoundary shapes (with its children), in dbu; None if none."""
    l, d = kit_layer("prBoundary.boundary")
    li = ly.find_layer(l, d)
    if li is None:
        return None
    box = cell.bbox_per_layer(li)
    return None if box.empty() else box


def cmd_info(a):
    ly = read_layout(a.gds)
    c = top_cell(ly, a.top, a.gds)
    n = shape_count(ly, c)
    if n == 0:
        raise GateError("cell %s in %s holds no shapes" % (a.top, a.gds))
    print("OK cells=%d shapes=%d dbu=%g" % (ly.cells(), n, ly.dbu))


def cmd_array(a):
    import klayout.db as db
    if a.cols < 1 or a.rows < 1:
        raise GateError("array size must be at least 1x1, got %dx%d" % (a.cols, a.rows))
    ly = read_layout(a.gds)
    c = top_cell(ly, a.top, a.gds)
    if shape_count(ly, c) == 0:
        raise GateError("cell %s in %s holds no shapes" % (a.top, a.gds))
    if ly.cell(a.out_top) is not None:
        raise GateError("%s already holds a cell named %s" % (a.gds, a.out_top))
    box = outline_box(ly, c)
    if box is None:
        raise GateError("cell %s has no prBoundary.boundary %s outline to set the pitch"
                        % (a.top, "/".join(map(str, kit_layer("prBoundary.boundary")))))
    top = ly.create_cell(a.out_top)
    # Copies at the outline pitch, the first one's outline at the origin.
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(-box.left, -box.bottom),
                                db.Vector(box.width(), 0), db.Vector(0, box.height()),
                                a.cols, a.rows))
    write_gds(ly, top, a.out_gds)
    print("OK cols=%d rows=%d pitch_x=%.3f pitch_y=%.3f top=%s gds=%s"
          % (a.cols, a.rows, box.width() * ly.dbu, box.height() * ly.dbu, a.out_top, a.out_gds))


# DEF orientations -> KLayout transformations (about the origin).
# (quarter turns, mirrored at the x axis first), as db.Trans takes them.
ORIENTS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def _placed_box(box, orient, x, y):
    """The outline BOX placed with ORIENT and its lower-left corner at (x, y): (transformation, box)."""
    import klayout.db as db
    t = db.Trans(ORIENTS[orient][0], ORIENTS[orient][1], 0, 0)
    b = t * box
    t = db.Trans(x - b.left, y - b.bottom) * t
    return t, t * box


def _dbu_of(value_um, dbu, what):
    v = value_um / dbu
    if abs(v - round(v)) > 1e-6:
        raise GateError("%s %g um is off the %g um database grid" % (what, value_um, dbu))
    return int(round(v))


def _plan(a, slice_box, widths, dbu):
    """Placements (dicts: site, cell, source, orient, x, y in um) of every arrangement."""
    R = a.row_height
    W = slice_box.width() * dbu
    plan, y0, fill_w = [], 0.0, widths[a.filler]
    for orient in a.orients.split():
        if orient not in ("R0", "MX"):
            raise GateError("slice orientation %s: a double-height slice is placed R0 or MX" % orient)
        for nb in a.neighbours.split():
            site = "%s/%s" % (orient, nb)
            w = widths[nb]
            plan.append(dict(site=site, cell=a.top, source="slice", orient=orient, x=0.0, y=y0))
            for y, row_orient in ((y0, "R0"), (y0 + R, "MX")):
                plan.append(dict(site=site, cell=nb, source="kit", orient=row_orient, x=-w, y=y))
                plan.append(dict(site=site, cell=nb, source="kit", orient=row_orient, x=W, y=y))
            # Rows below (FS: VSS on its top edge, the slice's bottom) and above (N).
            for y, row_orient in ((y0 - R, "MX"), (y0 + 2 * R, "R0")):
                x = -w
                while x + w <= W + w + 1e-9:
                    plan.append(dict(site=site, cell=nb, source="kit", orient=row_orient, x=round(x, 6), y=y))
                    x += w
                while x + fill_w <= W + w + 1e-9:
                    plan.append(dict(site=site, cell=a.filler, source="kit", orient=row_orient,
                                     x=round(x, 6), y=y))
                    x += fill_w
                if abs(x - (W + w)) > 1e-6:
                    raise GateError("row of %s and %s does not end at the slice's right neighbour (%g um, not %g)"
                                    % (nb, a.filler, x, W + w))
            y0 = round(y0 + 4 * R + a.gap, 6)
    for p in plan:
        p["x"], p["y"] = round(p["x"], 6), round(p["y"], 6)
    return plan


def cmd_abut(a):
    import json
    import klayout.db as db
    if bool(a.plan_out) == bool(a.plan_in):
        raise GateError("give one of --plan-out and --plan-in")
    src = read_layout(a.gds)
    sc = top_cell(src, a.top, a.gds)
    if shape_count(src, sc) == 0:
        raise GateError("cell %s in %s holds no shapes" % (a.top, a.gds))
    kit = read_layout(a.kit_gds)
    if abs(kit.dbu - src.dbu) > 1e-12:
        raise GateError("database units differ: %s %g, %s %g" % (a.gds, src.dbu, a.kit_gds, kit.dbu))
    ly = db.Layout()
    ly.dbu = kit.dbu
    dbu = ly.dbu
    cells = {("slice", a.top): ly.create_cell(a.top)}
    cells[("slice", a.top)].copy_tree(sc)
    boxes = {("slice", a.top): outline_box(ly, cells[("slice", a.top)])}
    if boxes[("slice", a.top)] is None:
        raise GateError("cell %s has no prBoundary.boundary outline" % a.top)
    widths = {}
    for name in a.neighbours.split() + [a.filler]:
        kc = top_cell(kit, name, a.kit_gds)
        c = ly.create_cell(name)
        c.copy_tree(kc)
        cells[("kit", name)] = c
        box = outline_box(ly, c)
        if box is None:
            raise GateError("kit cell %s has no prBoundary.boundary outline" % name)
        boxes[("kit", name)] = box
        widths[name] = box.width() * dbu
        if abs(box.height() * dbu - a.row_height) > dbu / 2:
            raise GateError("kit cell %s is %g um high, not one row (%g um)" % (name, box.height() * dbu, a.row_height))
    slice_box = boxes[("slice", a.top)]
    if abs(slice_box.height() * dbu - 2 * a.row_height) > dbu / 2:
        raise GateError("%s is %g um high, not two rows (%g um)" % (a.top, slice_box.height() * dbu, 2 * a.row_height))

    if a.plan_in:
        try:
            with open(a.plan_in) as f:
                plan = json.load(f)["placements"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise GateError("cannot read the arrangement plan %s: %s" % (a.plan_in, e))
    else:
        plan = _plan(a, slice_box, widths, dbu)
        with open(a.plan_out, "w") as f:
            json.dump({"slice": a.top, "placements": plan}, f, indent=1)
    if ly.cell(a.out_top) is not None:
        raise GateError("a cell named %s is already in the layout" % a.out_top)
    top = ly.create_cell(a.out_top)
    placed = []
    for i, p in enumerate(plan):
        try:
            key = (p["source"], p["cell"])
            orient, x, y, site = p["orient"], float(p["x"]), float(p["y"]), p["site"]
        except (KeyError, TypeError, ValueError) as e:
            raise GateError("arrangement placement %d is malformed (%s): %r" % (i, e, p))
        if key not in cells:
            raise GateError("arrangement placement %d names %s cell %s, which is not the slice or a neighbour"
                            % (i, key[0], key[1]))
        if orient not in ORIENTS:
            raise GateError("arrangement placement %d: orientation %s is not one of %s"
                            % (i, orient, " ".join(ORIENTS)))
        t, box = _placed_box(boxes[key], orient, _dbu_of(x, dbu, "x"), _dbu_of(y, dbu, "y"))
        top.insert(db.CellInstArray(cells[key].cell_index(), t))
        placed.append((site, key, orient, box))
    # How each kit cell meets the slice of its arrangement: abutting (edges touch),
    # overlapping, or apart (by the gap, for the side neighbours).
    slices = {s: b for s, k, o, b in placed if k[0] == "slice"}
    nmeet = 0
    for site, key, orient, box in placed:
        sb = slices.get(site)
        if key[0] != "kit" or sb is None:
            continue
        ov = box & sb
        if not ov.empty() and ov.width() > 0 and ov.height() > 0:
            print("MEET %s %s %s at %s overlaps the slice by %s um"
                  % (site, key[1], orient, _um_box(box, dbu), "%.3f x %.3f" % (ov.width() * dbu, ov.height() * dbu)))
            nmeet += 1
        elif box.touches(sb):
            nmeet += 1
    if len(slices) == 0:
        raise GateError("the arrangement places no slice")
    # Every edge of every slice abutted by kit cells along its whole length.
    for site, sb in sorted(slices.items()):
        kits = [b for s, k, o, b in placed if s == site and k[0] == "kit"]
        for side in ("left", "right", "bottom", "top"):
            gaps = _uncovered(sb, side, kits)
            if gaps:
                print("OPEN %s %s edge of the slice has no kit cell abutting it over %s um"
                      % (site, side, ", ".join("%.3f..%.3f" % (a * dbu, b * dbu) for a, b in gaps)))
    write_gds(ly, top, a.out_gds)
    print("OK arrangements=%d placements=%d kit_cells_meeting_slice=%d top=%s gds=%s"
          % (len(slices), len(placed), nmeet, a.out_top, a.out_gds))


def _uncovered(sb, side, kits):
    """Stretches of the slice box SB's SIDE edge that no kit box in KITS abuts (touches from outside)."""
    if side in ("left", "right"):
        line = sb.left if side == "left" else sb.right
        spans = [(b.bottom, b.top) for b in kits if (b.right if side == "left" else b.left) == line]
        lo, hi = sb.bottom, sb.top
    else:
        line = sb.bottom if side == "bottom" else sb.top
        spans = [(b.left, b.right) for b in kits if (b.top if side == "bottom" else b.bottom) == line]
        lo, hi = sb.left, sb.right
    gaps, at = [], lo
    for a, b in sorted(spans):
        if a > at:
            gaps.append((at, min(a, hi)))
        at = max(at, b)
        if at >= hi:
            break
    if at < hi:
        gaps.append((at, hi))
    return [(a, b) for a, b in gaps if b > a]


def _um_box(box, dbu):
    return "(%.3f %.3f %.3f %.3f)" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    # Every command reads --gds/--top; array and abut write --out-gds/--out-top.
    pi, pa, pb = (sub.add_parser(name) for name in ("info", "array", "abut"))
    for q in (pi, pa, pb):
        q.add_argument("--gds", required=True)
        q.add_argument("--top", required=True)
    for q in (pa, pb):
        q.add_argument("--out-gds", required=True)
        q.add_argument("--out-top", required=True)
    pa.add_argument("--cols", type=int, required=True)
    pa.add_argument("--rows", type=int, required=True)
    pb.add_argument("--kit-gds", required=True)
    pb.add_argument("--neighbours", required=True)
    pb.add_argument("--filler", required=True)
    pb.add_argument("--orients", required=True)
    pb.add_argument("--row-height", type=float, required=True)
    pb.add_argument("--gap", type=float, required=True)
    pb.add_argument("--plan-out")
    pb.add_argument("--plan-in")
    a = p.parse_args()
    run({"info": cmd_info, "array": cmd_array, "abut": cmd_abut}[a.cmd], a)


if __name__ == "__main__":
    main()

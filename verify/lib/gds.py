"""GDS helpers for the verify gates (KLayout Python; run with $PYTHON_EXE).

  gds.py info  --gds F --top CELL
      reads F; fails if it cannot be read (truncated, corrupt), if CELL is not
      in it or if CELL holds no shapes. Prints `OK cells=N shapes=N outline=...`.
  gds.py array --gds F --top CELL --cols C --rows R --out-gds G --out-top T
      writes G with top cell T holding C x R copies of CELL, abutted at the
      pitch of CELL's prBoundary outline (kit layer prBoundary.boundary).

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
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.select_cell(top.cell_index())
    ly.write(a.out_gds, opts)
    print("OK cols=%d rows=%d pitch_x=%.3f pitch_y=%.3f top=%s gds=%s"
          % (a.cols, a.rows, box.width() * ly.dbu, box.height() * ly.dbu, a.out_top, a.out_gds))


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    pi = sub.add_parser("info")
    pi.add_argument("--gds", required=True)
    pi.add_argument("--top", required=True)
    pa = sub.add_parser("array")
    pa.add_argument("--gds", required=True)
    pa.add_argument("--top", required=True)
    pa.add_argument("--cols", type=int, required=True)
    pa.add_argument("--rows", type=int, required=True)
    pa.add_argument("--out-gds", required=True)
    pa.add_argument("--out-top", required=True)
    a = p.parse_args()
    run({"info": cmd_info, "array": cmd_array}[a.cmd], a)


if __name__ == "__main__":
    main()

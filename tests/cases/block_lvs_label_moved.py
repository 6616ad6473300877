# deliberate test bug: writes a copy of a merged GDS in which one pin label of a cell lies on another net's metal.
"""Damage a routed block's merged GDS for verify/block lvs (run with $PYTHON_EXE).

  block_lvs_label_moved.py --gds F --cell CELL --pin P --onto Q --out-gds G

Reads F and, in the definition of CELL (so in every placement of it), moves the
label text P to the centre of the metal shape under the label Q (the drawing
polygon of Q's label layer, merged within CELL, that holds Q's label point; the
centre when it lies inside that polygon, else Q's label point). Nothing else
changes: the devices and wires are as they were, only the name P now sits on
Q's net and P's net has no name. Writes G with every cell of F (no timestamps)
and prints `OK moved=P ...`; prints `ERROR: ...` and exits 1 when CELL, P or Q
is missing or ambiguous.
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "lib", "py"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "verify", "lib"))


def layer_name(gdslib, ucrux, ld):
    """Kit layer name ('Metal2.text') of GDS layer/datatype LD."""
    for props in ET.parse(ucrux.kit_path("layer_props")).getroot().iter("properties"):
        m = re.match(r"\s*(\d+)/(\d+)", props.findtext("source") or "")
        if m and (int(m.group(1)), int(m.group(2))) == ld:
            return (props.findtext("name") or "").strip()
    return None


def main():
    import klayout.db as db
    import ucrux
    import gds as gdslib

    p = argparse.ArgumentParser()
    p.add_argument("--gds", required=True)
    p.add_argument("--cell", required=True)
    p.add_argument("--pin", required=True)
    p.add_argument("--onto", required=True)
    p.add_argument("--out-gds", required=True)
    a = p.parse_args()

    ly = gdslib.read_layout(a.gds)
    cell = gdslib.top_cell(ly, a.cell, a.gds)
    texts = {}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text.string in (a.pin, a.onto):
                texts.setdefault(s.text.string, []).append((li, s))
    for name in (a.pin, a.onto):
        if len(texts.get(name, [])) != 1:
            print("ERROR: %s has %d labels %s (want one)" % (a.cell, len(texts.get(name, [])), name))
            sys.exit(1)
    (li_p, label_p), = texts[a.pin]
    (li_q, label_q), = texts[a.onto]
    info = ly.get_info(li_q)
    name = layer_name(gdslib, ucrux, (info.layer, info.datatype))
    if not name or not name.endswith(".text"):
        print("ERROR: label %s lies on %s/%s, not a kit .text layer" % (a.onto, info.layer, info.datatype))
        sys.exit(1)
    drawing = ly.layer(*gdslib.kit_layer(name[:-len(".text")] + ".drawing"))
    at = label_q.text.trans.disp
    under = [q for q in db.Region(cell.begin_shapes_rec(drawing)).merged().each()
             if q.inside(db.Point(at.x, at.y))]
    if len(under) != 1:
        print("ERROR: %d %s polygons under label %s" % (len(under), name, a.onto))
        sys.exit(1)
    c = under[0].bbox().center()
    spot = c if under[0].inside(c) else db.Point(at.x, at.y)
    old = label_p.text.trans.disp
    t = label_p.text
    t.trans = db.Trans(t.trans.rot, t.trans.is_mirror(), db.Vector(spot.x, spot.y))
    label_p.text = t
    if li_p != li_q:
        label_p.layer = li_q
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(a.out_gds, opts)
    print("OK moved=%s cell=%s from=%.3f,%.3f to=%.3f,%.3f onto=%s layer=%s"
          % (a.pin, a.cell, old.x * ly.dbu, old.y * ly.dbu, spot.x * ly.dbu, spot.y * ly.dbu, a.onto, name))


if __name__ == "__main__":
    main()

"""How far past their outline the kit's standard cells draw each layer.

  $PYTHON_EXE tools/kit_outline_extents.py [--gds F]

Reads every cell of the kit's sg13g2_stdcell GDS (spec kit.stdcell_gds, where it
lies; --gds for another file) and, per layer (named as in the kit's layer
properties, spec kit.layer_props) and per side of the upright cell (left, right,
bottom = the VSS edge, top = the VDD edge), the largest distance any cell draws
a shape past its prBoundary outline. Texts are left out (a text is a point, not
a shape). Prints one line per layer that some cell draws outside its outline:

  LAYER Metal1.drawing left 0 right 0.005 bottom 0.22 top 0.22 cells left=- right=sg13g2_nor3_2 ...

then `OK cells=N layers=N`. The spec key slice.outside_allowance holds these
figures (tests/drc.test.tcl re-reads the kit and compares).
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib", "py"))
sys.dont_write_bytecode = True

SIDES = ("left", "right", "bottom", "top")


def layer_names(lyp):
    """(layer, datatype) -> kit layer-property name such as 'NWell.drawing'."""
    names = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        m = re.match(r"\s*(\d+)/(\d+)", props.findtext("source") or "")
        name = (props.findtext("name") or "").strip()
        if m and name:
            names.setdefault((int(m.group(1)), int(m.group(2))), name)
    return names


def extents(gds, lyp):
    """{layer name: {side: (um, cell)}} for layers drawn past some cell's outline, and the cell count."""
    import klayout.db as db
    names = layer_names(lyp)
    boundary = next((k for k, v in names.items() if v == "prBoundary.boundary"), None)
    if boundary is None:
        raise SystemExit("ERROR: no prBoundary.boundary in %s" % lyp)
    ly = db.Layout()
    ly.read(gds)
    pb = ly.find_layer(*boundary)
    if pb is None:
        raise SystemExit("ERROR: %s has no prBoundary.boundary layer" % gds)
    found, ncells = {}, 0
    for cell in sorted(ly.each_cell(), key=lambda c: c.name):
        if not cell.is_top():
            continue
        outline = cell.bbox_per_layer(pb)
        if outline.empty():
            continue
        ncells += 1
        for li in ly.layer_indexes():
            if li == pb:
                continue
            info = ly.get_info(li)
            shapes = db.Region(cell.begin_shapes_rec(li))  # polygons, boxes, paths: no texts
            if shapes.is_empty():
                continue
            box = shapes.bbox()
            past = {"left": outline.left - box.left, "right": box.right - outline.right,
                    "bottom": outline.bottom - box.bottom, "top": box.top - outline.top}
            name = names.get((info.layer, info.datatype), "%d/%d" % (info.layer, info.datatype))
            for side, d in past.items():
                if d > 0 and d > found.setdefault(name, {}).get(side, (0, None))[0]:
                    found[name][side] = (d, cell.name)
    dbu = ly.dbu
    return {n: {s: (round(v * dbu, 6), c) for s, (v, c) in sides.items()} for n, sides in found.items()}, ncells


def main():
    import ucrux
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--gds")
    a = p.parse_args()
    try:
        gds = a.gds or ucrux.kit_path("stdcell_gds")
        lyp = ucrux.kit_path("layer_props")
    except (KeyError, RuntimeError) as e:
        print("ERROR: %s" % e)
        sys.exit(1)
    try:
        import klayout.db  # noqa: F401
    except ImportError as e:
        print("ERROR: the klayout Python module is missing (%s); set PYTHON_EXE" % e)
        sys.exit(1)
    table, ncells = extents(gds, lyp)
    if ncells == 0:
        print("ERROR: no cell with a prBoundary outline in %s" % gds)
        sys.exit(1)
    for name in sorted(table):
        sides = table[name]
        print("LAYER %s %s cells %s" % (
            name, " ".join("%s %g" % (s, sides.get(s, (0, None))[0]) for s in SIDES),
            " ".join("%s=%s" % (s, sides[s][1] if s in sides else "-") for s in SIDES)))
    print("OK cells=%d layers=%d gds=%s" % (ncells, len(table), gds))


if __name__ == "__main__":
    main()

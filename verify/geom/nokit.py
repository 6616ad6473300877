"""verify/nokit --gds F --top CELL --out DIR [--kit-gds F]

No kit cell: XOR of Activ, GatPoly and Metal1 of CELL (flattened) against every
cell of the kit's sg13g2_stdcell GDS (spec kit.stdcell_gds, or --kit-gds F).
Each kit cell is compared aligned at the origins, and aligned at the lower-left
corners of the bounding boxes of the three layers in each of the 8 orientations
(so a shifted, mirrored or rotated copy is caught too). A kit cell whose XOR is
empty on all three layers in any of these alignments equals CELL: FAIL naming
it. Kit cells whose area on a layer differs from CELL's cannot be equal in any
alignment and are not XORed. Writes DIR/nokit.rpt.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import layers  # noqa: E402
from common import Fail  # noqa: E402

GATE = "nokit"


def layer_regions(db, layout, cell):
    """{layer name: merged flat Region} of CELL on the XOR layers."""
    out = {}
    for name in layers.XOR_LAYERS:
        li = layout.find_layer(*layers.gds(name))
        r = db.Region() if li is None else db.Region(db.RecursiveShapeIterator(layout, cell, li))
        out[name] = r.merged()
    return out


def bbox_of(db, regions):
    b = db.Box()
    for r in regions.values():
        b += r.bbox()
    return b


def equal_alignment(db, mine, theirs):
    """Name of the first alignment in which THEIRS equals MINE on every XOR layer, or None."""
    if all((mine[n] ^ theirs[n]).is_empty() for n in layers.XOR_LAYERS):
        return "origins aligned"
    mine_ll = bbox_of(db, mine).p1
    for rot in (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270,
                db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135):
        turned = {n: theirs[n].transformed(rot) for n in layers.XOR_LAYERS}
        ll = bbox_of(db, turned).p1
        shift = db.Trans(mine_ll.x - ll.x, mine_ll.y - ll.y)
        if all((mine[n] ^ turned[n].transformed(shift)).is_empty() for n in layers.XOR_LAYERS):
            return "bounding boxes aligned, kit cell %s, moved by (%d, %d) dbu" % (
                rot.to_s().split()[0], shift.disp.x, shift.disp.y)
    return None


def run(argv):
    p = common.parser(GATE, __doc__)
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--kit-gds", dest="kit_gds")
    args = common.parse_args(p, argv)
    kit_gds = args.kit_gds if args.kit_gds is not None else common.kit_path("stdcell_gds")
    common.input_file(kit_gds, "kit GDS")

    import klayout.db as db
    layout, top = common.load_gds(args.gds, args.top)
    mine = layer_regions(db, layout, top)
    if all(r.is_empty() for r in mine.values()):
        raise Fail("cell %s has no shapes on %s" % (args.top, ", ".join(layers.XOR_LAYERS)))

    kit = db.Layout()
    try:
        kit.read(kit_gds)
    except Exception as e:
        raise Fail("cannot read kit GDS %s: %s" % (kit_gds, (str(e).splitlines() or [""])[0]))
    if abs(kit.dbu - layout.dbu) > 1e-12:
        raise Fail("kit GDS database unit %g um differs from the cell's %g um" % (kit.dbu, layout.dbu))
    kit_cells = [c for c in kit.each_cell() if not c.bbox().empty()]
    if not kit_cells:
        raise Fail("kit GDS %s holds no cells with shapes" % kit_gds)

    dbu2 = layout.dbu ** 2
    lines = ["# XOR of %s (%s) on %s against each cell of %s" % (
        args.top, os.path.abspath(args.gds), ", ".join(layers.XOR_LAYERS), os.path.abspath(kit_gds)),
        "# cell areas (um2): " + " ".join("%s %.4f" % (n, mine[n].area() * dbu2) for n in layers.XOR_LAYERS)]
    equal = []
    for cell in sorted(kit_cells, key=lambda c: c.name):
        theirs = layer_regions(db, kit, cell)
        area_diff = [n for n in layers.XOR_LAYERS if theirs[n].area() != mine[n].area()]
        if area_diff:
            lines.append("kit %s differs: area on %s" % (cell.name, ",".join(area_diff)))
            continue
        how = equal_alignment(db, mine, theirs)
        if how is None:
            lines.append("kit %s differs: XOR not empty in any alignment" % cell.name)
        else:
            lines.append("kit %s EQUAL: %s" % (cell.name, how))
            equal.append((cell.name, how))

    rpt = common.write_report(args.out, "nokit.rpt", lines)
    if equal:
        raise Fail("%s equals kit cell %s (report %s)" % (
            args.top, "; ".join("%s (%s)" % e for e in equal), rpt))
    return "%s differs from all %d kit cells on %s" % (args.top, len(kit_cells), ", ".join(layers.XOR_LAYERS))


if __name__ == "__main__":
    common.main(GATE, run)

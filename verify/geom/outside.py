"""verify/outside --gds F --top CELL --out DIR

What a slice draws outside its outline. For every layer of CELL (with its
subcells; texts left out), how far its shapes reach past each side of the
prBoundary outline, against spec slice.outside_allowance: the most the kit's
own standard cells draw past theirs (read from the kit GDS by
tools/kit_outline_extents.py). The allowance is given per side of an upright
kit cell (bottom: its VSS edge, top: its VDD edge); both the bottom and the top
edge of a slice are VSS edges (rows N and FS), so both are held to the kit's
bottom figure. A layer the allowance does not name may not reach outside at all.
Fails on any layer past its allowance, on a cell without an outline, and on an
outline whose height is not spec slice.height. Writes DIR/outside.rpt.
"""
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import layers  # noqa: E402
from common import Fail  # noqa: E402

GATE = "outside"
SIDES = ("left", "right", "bottom", "top")
# Side of the slice -> side of the upright kit cell whose figure applies.
KIT_SIDE = {"left": "left", "right": "right", "bottom": "bottom", "top": "bottom"}


def allowance():
    """spec slice.outside_allowance as {layer name: {side: um}}."""
    table = {}
    words = common.tcl_list(common.spec("slice.outside_allowance"))
    if len(words) % 2:
        raise Fail("spec slice.outside_allowance is not a list of layer {side value ...} pairs")
    for name, sides in zip(words[0::2], words[1::2]):
        kv = common.tcl_list(sides)
        if len(kv) != 8 or sorted(kv[0::2]) != sorted(SIDES):
            raise Fail("spec slice.outside_allowance: %s wants left, right, bottom, top, got %r" % (name, sides))
        try:
            table[name] = {k: float(v) for k, v in zip(kv[0::2], kv[1::2])}
        except ValueError:
            raise Fail("spec slice.outside_allowance: %s has a value that is not a number: %r" % (name, sides))
    return table


def kit_layer_names():
    """(layer, datatype) -> kit layer-property name (spec kit.layer_props)."""
    names = {}
    for props in ET.parse(common.kit_path("layer_props")).getroot().iter("properties"):
        m = re.match(r"\s*(\d+)/(\d+)", props.findtext("source") or "")
        name = (props.findtext("name") or "").strip()
        if m and name:
            names.setdefault((int(m.group(1)), int(m.group(2))), name)
    return names


def check(layout, top, allowed, names):
    """Report lines and problems for TOP's shapes past its outline."""
    import klayout.db as db
    dbu = layout.dbu
    ol = layout.find_layer(*layers.gds("outline"))
    outline = db.Region(top.begin_shapes_rec(ol)) if ol is not None else db.Region()
    if outline.is_empty():
        raise Fail("cell %s has no outline (%s)" % (top.name, layers.LAYERS["outline"][0]))
    ob = outline.bbox()
    height = common.spec_number("slice.height")
    if abs(ob.height() * dbu - height) > dbu / 2:
        raise Fail("outline of %s is %.3f um high, not spec slice.height %g um"
                   % (top.name, ob.height() * dbu, height))
    lines = ["# %s: outline %s um; layers past it against spec slice.outside_allowance"
             % (top.name, " ".join(common.um(v, dbu) for v in (ob.left, ob.bottom, ob.right, ob.top)))]
    problems = []
    for li in layout.layer_indexes():
        if li == ol:
            continue
        info = layout.get_info(li)
        shapes = db.Region(top.begin_shapes_rec(li))
        if shapes.is_empty():
            continue
        name = names.get((info.layer, info.datatype), "%d/%d" % (info.layer, info.datatype))
        box = shapes.bbox()
        past = {"left": ob.left - box.left, "right": box.right - ob.right,
                "bottom": ob.bottom - box.bottom, "top": box.top - ob.top}
        for side in SIDES:
            d = past[side] * dbu
            if d <= 0:
                continue
            limit = allowed.get(name, {}).get(KIT_SIDE[side], 0.0)
            ok = d <= limit + dbu / 2
            lines.append("layer %s %s %.3f um past the outline, kit cells %.3f um (their %s side): %s"
                         % (name, side, d, limit, KIT_SIDE[side], "within" if ok else "PAST"))
            if not ok:
                problems.append("%s reaches %.3f um past the %s edge of %s's outline; kit cells draw it at most "
                                "%.3f um past their %s side" % (name, d, side, top.name, limit, KIT_SIDE[side]))
    return lines, problems


def run(argv):
    p = common.parser(GATE, __doc__)
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    args = common.parse_args(p, argv)
    layout, top = common.load_gds(args.gds, args.top)
    allowed = allowance()
    lines, problems = check(layout, top, allowed, kit_layer_names())
    common.report_or_fail(args.out, "outside.rpt", lines, problems)
    return "%s: every layer within spec slice.outside_allowance (%d layers reach past the outline)" % (
        args.top, len({ln.split()[1] for ln in lines if ln.startswith("layer ")}))


if __name__ == "__main__":
    common.main(GATE, run)

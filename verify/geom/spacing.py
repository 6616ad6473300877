"""verify/spacing --gds F --top CELL --out DIR

Drain spacing of the storage nodes. For each storage node (the names in spec
spacing.same_value_pairs) it finds the net under the node's text, takes
that net's drain regions (Activ minus GatPoly pieces joined to the net by Cont),
measures the least edge-to-edge distance between the drains of every pair of
nodes, writes all pairs to DIR/spacing.rpt, and fails if a same-value pair is
closer than spec spacing.min_um. A missing label, a label on no metal, a node
without drains, or two nodes on one net are failures too.

Node texts are read from the top cell on Metal1.text/pin and Metal2.text/pin:
Magic writes a label that sits on a Via1 contact as Metal2 text even when the
label was given on Metal1, and either names the same net.
"""
import itertools
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import Fail  # noqa: E402

GATE = "spacing"


def _seg_point(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    ll = dx * dx + dy * dy
    t = 0.0 if ll == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / ll))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def _cross(ox, oy, ax, ay, bx, by):
    return (ax - ox) * (by - oy) - (ay - oy) * (bx - ox)


def _segments_meet(a, b):
    (ax, ay, bx, by), (cx, cy, dx, dy) = a, b
    d1, d2 = _cross(cx, cy, dx, dy, ax, ay), _cross(cx, cy, dx, dy, bx, by)
    d3, d4 = _cross(ax, ay, bx, by, cx, cy), _cross(ax, ay, bx, by, dx, dy)
    return ((d1 > 0) != (d2 > 0) and d1 != 0 and d2 != 0 and
            (d3 > 0) != (d4 > 0) and d3 != 0 and d4 != 0)


def segment_distance(a, b):
    """Least distance between segments A and B, each (x1, y1, x2, y2)."""
    if _segments_meet(a, b):
        return 0.0
    return min(_seg_point(a[0], a[1], *b), _seg_point(a[2], a[3], *b),
               _seg_point(b[0], b[1], *a), _seg_point(b[2], b[3], *a))


def _edges(poly):
    return [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in poly.each_edge()]


def region_distance(a, b):
    """Least edge-to-edge distance (database units) between regions A and B; 0 if they touch or overlap."""
    if not (a & b).is_empty() or a.interacting(b).count() > 0:
        return 0.0
    best = math.inf
    for pa in a.each():
        ea, ba = _edges(pa), pa.bbox()
        for pb in b.each():
            bb = pb.bbox()
            # Boxes apart by more than the best so far cannot hold a closer pair.
            gap = math.hypot(max(0, bb.left - ba.right, ba.left - bb.right),
                             max(0, bb.bottom - ba.top, ba.bottom - bb.top))
            if gap >= best:
                continue
            for e in ea:
                for f in _edges(pb):
                    best = min(best, segment_distance(e, f))
    return best


def run(argv):
    p = common.parser(GATE, __doc__)
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    args = common.parse_args(p, argv)

    min_um = common.spec_number("spacing.min_um")
    if min_um <= 0:
        raise Fail("spec spacing.min_um must be positive, is %g" % min_um)
    pairs = []
    for item in common.tcl_list(common.spec("spacing.same_value_pairs")):
        pair = common.tcl_list(item)
        if len(pair) != 2 or pair[0] == pair[1]:
            raise Fail("spec spacing.same_value_pairs: %r is not a pair of two nodes" % item)
        pairs.append(tuple(pair))
    if not pairs:
        raise Fail("spec spacing.same_value_pairs is empty")
    nodes = sorted({n for pr in pairs for n in pr})
    same_value = {frozenset(pr) for pr in pairs}

    layout, top = common.load_gds(args.gds, args.top)
    dbu = layout.dbu
    conn = common.Connectivity(layout, top)

    # Node -> net -> drains.
    problems, drains, net_of = [], {}, {}
    for node in nodes:
        nets, loose = conn.nets_named(node)
        if loose:
            problems.append("storage label %s lies on no metal shape" % "; ".join(loose))
        if not nets:
            if not loose:
                problems.append("no Metal1 or Metal2 text %s in %s" % (node, args.top))
            continue
        if len(nets) > 1:
            problems.append("storage node %s labels %d separate nets" % (node, len(nets)))
            continue
        net = next(iter(nets.values()))
        net_of[node] = net
        d = conn.shapes(net, "sd")
        if d.is_empty():
            problems.append("storage node %s has no drain (no Activ piece contacted to its net)" % node)
            continue
        drains[node] = d
    for a, b in itertools.combinations(nodes, 2):
        if a in net_of and b in net_of and net_of[a].cluster_id == net_of[b].cluster_id:
            problems.append("storage nodes %s and %s are one net" % (a, b))

    lines = ["# drain spacing of %s in %s" % (args.top, os.path.abspath(args.gds)),
             "# drains: Activ minus GatPoly pieces joined to the node's net through Cont",
             "# limit: same-value pairs %s at least %g um apart (spec spacing.min_um)"
             % (" ".join("%s-%s" % pr for pr in pairs), min_um)]
    for node in nodes:
        if node in drains:
            boxes = " ".join("(%s,%s;%s,%s)" % tuple(common.um(v, dbu) for v in (b.left, b.bottom, b.right, b.top))
                             for b in (poly.bbox() for poly in drains[node].each()))
            lines.append("node %s drains %d %s" % (node, drains[node].count(), boxes))
        else:
            lines.append("node %s drains none" % node)

    results = []
    for a, b in itertools.combinations(nodes, 2):
        if a not in drains or b not in drains:
            continue
        d = region_distance(drains[a], drains[b]) * dbu
        kind = "same-value" if frozenset((a, b)) in same_value else "other"
        below = kind == "same-value" and d < min_um - 1e-9
        results.append((a, b, d, kind, below))
        lines.append("pair %s %s %.3f %s%s" % (a, b, d, kind,
                                                " BELOW" if below else (" ok" if kind == "same-value" else "")))
    same = [r for r in results if r[3] == "same-value"]
    if same:
        least = min(same, key=lambda r: r[2])
        lines.append("least same-value %s %s %.3f" % (least[0], least[1], least[2]))
    for msg in problems:
        lines.append("problem %s" % msg)

    rpt = common.write_report(args.out, "spacing.rpt", lines)

    below = [r for r in results if r[4]]
    if problems or below:
        reasons = problems + ["%s-%s drains %.3f um apart, below spacing.min_um %g um" % (a, b, d, min_um)
                              for a, b, d, _, _ in below]
        raise Fail("; ".join(reasons) + " (report %s)" % rpt)
    if len(same) != len(pairs):
        raise Fail("measured %d of %d same-value pairs" % (len(same), len(pairs)))
    return "least same-value pair %s-%s %.3f um >= %g um (%d pairs measured)" % (
        least[0], least[1], least[2], min_um, len(results))


if __name__ == "__main__":
    common.main(GATE, run)

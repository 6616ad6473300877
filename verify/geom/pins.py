"""verify/pins --gds F --top CELL --out DIR [--lef F] [--landings LIST]

Pin access. For every signal pin of CELL (a text on Metal2.text/pin lying on a
Metal2.pin shape in the top cell; the names of spec pins.supplies are left out)
it places a Via2 with its cut centre on the pin's landing spot (spec
CELL.pin_landings, or --landings with the same form {PIN {x y} ...}), once for
each of the kit's smallest Via2 definitions (tech LEF, spec kit.tech_lef: the
single-cut Via2 vias whose Metal2 and Metal3 pads have the least area, one per
orientation), and passes the pin if its Metal2 lies on a Metal2 track and at
least one of those vias has all of:
  on-pin  the cut centre lies on (or at the edge of) the pin's Metal2.pin shape;
  m2      its Metal2 pad keeps the Metal2 spacing from every other-net Metal2 shape;
  m3      its Metal3 pad keeps the Metal3 spacing from every other-net Metal3 shape;
  out     a way out (spec pins.ways_out): m3-left/m3-right, a Metal3 wire of the
          Metal3 WIDTH centred on the cut, from the cut centre to the cell outline
          (prBoundary) along Metal3's direction; m2-down/m2-up, the same on Metal2
          along Metal2's direction (an open end of the pin toward the outline);
          a way is open when its wire keeps the spacing from every other-net
          shape of its layer.
Other-net shapes come from connectivity (Metal1, Via1, Metal2, Via2, Metal3 and
below) in the GDS. With --lef F they also come from the LEF view a router sees:
the OBS of MACRO CELL and the other pins' ports on Metal2/Metal3; each way must
then hold in both views.
Track: the centre of each of the pin's Metal2.pin shapes across Metal2's direction is
OFFSET + k * PITCH of the tech LEF's Metal2 within spec pins.track_tol_um; spec
slice.m2_pitch and slice.m2_offset must equal the tech LEF's PITCH and OFFSET.
Spacing: the tech LEF's SPACINGTABLE of each metal. A pad takes the column of its
longest side as parallel run length; a way-out wire takes the last column
(its parallel run is unknown), against the shapes wider than each row's WIDTH.
Distances are Euclidean, edge to edge. Writes DIR/pins.rpt, one line per pin
and via with the measured clearances. Fails on a pin that does not pass, a pin
without a landing, a landing for no pin, and anything unread.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import layers  # noqa: E402
import lef  # noqa: E402
from common import Fail  # noqa: E402
from spacing import region_distance  # noqa: E402

GATE = "pins"
WAYS = ("m3-left", "m3-right", "m2-down", "m2-up")
_BLOCKS = {"LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE"}
_KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS"}


# ---------------------------------------------------------------- tech LEF
def read_tech_lef(path):
    """{'layers': {name: [statement words]}, 'vias': {name: [(layer, (x1, y1, x2, y2))]}}."""
    common.input_file(path, "tech LEF")
    with open(path, errors="replace") as f:
        t = lef.Tokens(f.read())
    found = {"layers": {}, "vias": {}}
    while not t.at_end():
        kw = t.next("the tech LEF")
        up = kw.upper()
        if up == "END":
            t.next("END LIBRARY")
            break
        if up in _KEYWORD_BLOCKS:
            t.skip_block(kw, kw)
        elif up in _BLOCKS:
            name = t.next(kw)
            body = []
            while True:
                if t.at_end():
                    raise Fail("tech LEF %s is truncated inside %s %s" % (path, kw, name))
                if t.peek() == "END" and t.i + 1 < len(t.items) and t.items[t.i + 1][0] == name:
                    t.next(name)
                    t.next(name)
                    break
                body.append(t.statement("%s %s" % (kw, name)))
            if up == "LAYER":
                found["layers"][name] = body
            elif up == "VIA":
                shapes, layer = [], None
                for words in body:
                    if words and words[0].upper() == "LAYER":
                        layer = words[1]
                    elif words and words[0].upper() == "RECT" and layer:
                        nums = [float(w) for w in words[1:5]]
                        shapes.append((layer, (min(nums[0], nums[2]), min(nums[1], nums[3]),
                                               max(nums[0], nums[2]), max(nums[1], nums[3]))))
                found["vias"][name] = shapes
        else:
            t.statement(kw)
    return found


def _layer_value(tech, layer, key, path):
    for words in tech["layers"].get(layer, []):
        if words and words[0].upper() == key:
            return words[1:]
    raise Fail("tech LEF %s: LAYER %s has no %s" % (path, layer, key))


def _number(word, what):
    return common.finite_number(word, "tech LEF: %s" % what)


def metal_rules(tech, layer, path):
    """Direction, pitch, offset, width and spacing table of routing LAYER."""
    if layer not in tech["layers"]:
        raise Fail("tech LEF %s has no LAYER %s" % (path, layer))
    direction = _layer_value(tech, layer, "DIRECTION", path)[0].upper()
    if direction not in ("VERTICAL", "HORIZONTAL"):
        raise Fail("tech LEF %s: LAYER %s DIRECTION %s" % (path, layer, direction))
    words = _layer_value(tech, layer, "SPACINGTABLE", path)
    if not words or words[0].upper() != "PARALLELRUNLENGTH":
        raise Fail("tech LEF %s: LAYER %s SPACINGTABLE is not PARALLELRUNLENGTH" % (path, layer))
    i = words.index("WIDTH") if "WIDTH" in words else len(words)
    prls = [_number(w, "%s PARALLELRUNLENGTH" % layer) for w in words[1:i]]
    rows = []
    rest = words[i:]
    while rest:
        if rest[0] != "WIDTH" or len(rest) < 2 + len(prls):
            raise Fail("tech LEF %s: LAYER %s SPACINGTABLE row unparsed: %s" % (path, layer, " ".join(rest)))
        rows.append((_number(rest[1], "%s WIDTH" % layer),
                     [_number(w, "%s spacing" % layer) for w in rest[2:2 + len(prls)]]))
        rest = rest[2 + len(prls):]
    if not prls or not rows or rows[0][0] != 0 or prls[0] != 0:
        raise Fail("tech LEF %s: LAYER %s SPACINGTABLE has no row and column for width and run length 0"
                   % (path, layer))
    return {"name": layer, "direction": direction,
            "pitch": _number(_layer_value(tech, layer, "PITCH", path)[0], "%s PITCH" % layer),
            "offset": _number(_layer_value(tech, layer, "OFFSET", path)[0], "%s OFFSET" % layer),
            "width": _number(_layer_value(tech, layer, "WIDTH", path)[0], "%s WIDTH" % layer),
            "prls": prls, "rows": rows}


def smallest_vias(tech, cut, below, above, path):
    """The single-cut vias from BELOW to ABOVE whose pads on both metals have the least area."""
    width = _number(_layer_value(tech, cut, "WIDTH", path)[0], "%s WIDTH" % cut)
    candidates = []
    for name, shapes in tech["vias"].items():
        cuts = [b for layer, b in shapes if layer == cut]
        lo = [b for layer, b in shapes if layer == below]
        hi = [b for layer, b in shapes if layer == above]
        if len(cuts) != 1 or len(lo) != 1 or len(hi) != 1:
            continue
        c = cuts[0]
        if abs((c[2] - c[0]) - width) > 1e-9 or abs((c[3] - c[1]) - width) > 1e-9:
            raise Fail("tech LEF %s: VIA %s cut is not %s WIDTH %g" % (path, name, cut, width))
        candidates.append((name, c, lo[0], hi[0]))
    if not candidates:
        raise Fail("tech LEF %s: no single-cut %s via from %s to %s" % (path, cut, below, above))

    def area(b):
        return round((b[2] - b[0]) * (b[3] - b[1]), 9)
    least_lo = min(area(v[2]) for v in candidates)
    least_hi = min(area(v[3]) for v in candidates)
    chosen = sorted(v for v in candidates if area(v[2]) == least_lo and area(v[3]) == least_hi)
    if not chosen:
        raise Fail("tech LEF %s: no %s via has both the smallest %s and %s pad" % (path, cut, below, above))
    return chosen


def kit_rules():
    """(tech LEF path, Metal2 rules, Metal3 rules, Via2 vias), all from the tech LEF (spec kit.tech_lef)."""
    path = common.kit_path("tech_lef")
    tech = read_tech_lef(path)
    return (path, metal_rules(tech, "Metal2", path), metal_rules(tech, "Metal3", path),
            smallest_vias(tech, "Via2", "Metal2", "Metal3", path))


# ---------------------------------------------------------------- geometry
class Obstacles:
    """Other-net shapes of one metal in one view, with the spacing table's wide parts."""

    def __init__(self, db, region, rules, dbu):
        self.rules, self.dbu = rules, dbu
        self.by_row = []
        merged = region.merged()
        for w, spacings in rules["rows"]:
            half = int(round(w / dbu)) // 2
            part = merged if half == 0 else merged.sized(-half).sized(half) & merged
            self.by_row.append((w, spacings, part))

    def clearance(self, db, box, prl):
        """(least margin, distance, needed) of BOX against every row; distances in um."""
        col = max(j for j, p in enumerate(self.rules["prls"]) if p == 0 or prl > p + 1e-9)
        probe = db.Region(box)
        best = None
        for w, spacings, part in self.by_row:
            need = spacings[col]
            d = math.inf if part.is_empty() else region_distance(probe, part) * self.dbu
            margin = d - need
            if best is None or margin < best[0]:
                best = (margin, d, need)
        return best


def fmt(d):
    return "none" if d == math.inf else "%.3f" % d


def _dbox(db, dbu, x1, y1, x2, y2):
    return db.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu)))


def parse_landings(text, what):
    out = {}
    words = common.tcl_list(text)
    if len(words) % 2:
        raise Fail("%s: not a list of PIN {x y} pairs: %r" % (what, text))
    for name, xy in zip(words[0::2], words[1::2]):
        v = common.tcl_list(xy)
        if len(v) != 2:
            raise Fail("%s: landing of %s is not {x y}: %r" % (what, name, xy))
        try:
            x, y = float(v[0]), float(v[1])
        except ValueError:
            raise Fail("%s: landing of %s is not two numbers: %r" % (what, name, xy))
        if name in out:
            raise Fail("%s: %s has two landings" % (what, name))
        out[name] = (x, y)
    if not out:
        raise Fail("%s is empty" % what)
    return out


def run(argv):
    p = common.parser(GATE, __doc__)
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--lef")
    p.add_argument("--landings")
    args = common.parse_args(p, argv)
    import klayout.db as db

    # Landings, supplies, ways out, track tolerance.
    if args.landings is not None:
        landings = parse_landings(args.landings, "--landings")
        source = "--landings"
    else:
        key = "%s.pin_landings" % args.top
        landings = parse_landings(common.spec(key), "spec " + key)
        source = "spec " + key
    supplies = set(common.tcl_list(common.spec("pins.supplies")))
    ways = common.tcl_list(common.spec("pins.ways_out"))
    unknown = [w for w in ways if w not in WAYS]
    if unknown or not ways:
        raise Fail("spec pins.ways_out: %r; known ways: %s" % (ways, " ".join(WAYS)))
    tol = common.spec_number("pins.track_tol_um")
    if not 0 <= tol < 0.5:
        raise Fail("spec pins.track_tol_um out of range: %g" % tol)

    tech_path, m2, m3, vias = kit_rules()
    problems = []
    for key, lef_value in (("slice.m2_pitch", m2["pitch"]), ("slice.m2_offset", m2["offset"])):
        if abs(common.spec_number(key) - lef_value) > 1e-9:
            problems.append("spec %s %g differs from the tech LEF's Metal2 %s %g (%s)"
                            % (key, common.spec_number(key), key.split("_")[-1].upper(), lef_value, tech_path))

    if args.lef is not None:
        common.input_file(args.lef, "LEF")
    layout, top = common.load_gds(args.gds, args.top)
    dbu = layout.dbu
    outline = db.Region(top.begin_shapes_rec(layout.layer(*layers.gds("outline")))).merged()
    if outline.is_empty():
        raise Fail("the GDS has no outline (%s) in %s" % (layers.LAYERS["outline"][0], args.top))
    frame = outline.bbox()
    conn = common.Connectivity(layout, top, to_metal3=True)
    pin_shapes = db.Region(top.begin_shapes_rec(layout.layer(*layers.gds("metal2_pin")))).merged()

    # Signal pins: Metal2 texts on Metal2.pin shapes.
    pins = {}
    for string, pt in conn.texts("metal2"):
        if string in supplies:
            continue
        ipt = db.Point(int(round(pt.x / dbu)), int(round(pt.y / dbu)))
        shapes = [poly for poly in pin_shapes.each() if poly.inside(ipt)]
        if not shapes:
            continue
        net = conn.l2n.probe_net(conn.regions["metal2"], pt)
        entry = pins.setdefault(string, {"shapes": db.Region(), "nets": {}})
        for poly in shapes:
            entry["shapes"].insert(poly)
        if net is None:
            problems.append("pin %s text at (%.3f, %.3f) lies on no Metal2 drawing" % (string, pt.x, pt.y))
        else:
            entry["nets"][net.cluster_id] = net
    for name, entry in pins.items():
        entry["shapes"] = entry["shapes"].merged()
        if len(entry["nets"]) > 1:
            problems.append("pin %s labels %d separate nets" % (name, len(entry["nets"])))

    # The spec's pin list (signal pins), when the spec knows the cell.
    lines = ["# pin access of %s in %s" % (args.top, os.path.abspath(args.gds)),
             "# landings from %s; vias %s from %s" % (source, " ".join(v[0] for v in vias), tech_path),
             "# Metal2 %s pitch %g offset %g width %g; Metal3 %s width %g; spacing tables %s / %s"
             % (m2["direction"], m2["pitch"], m2["offset"], m2["width"], m3["direction"], m3["width"],
                m2["rows"], m3["rows"]),
             "# ways out accepted (spec pins.ways_out): %s; views: gds%s"
             % (" ".join(ways), " lef %s" % os.path.abspath(args.lef) if args.lef else "")]
    if args.landings is None:
        try:
            spec_pins = [n for n in common.tcl_list(common.spec("%s.pins" % args.top)) if n not in supplies]
        except Fail:
            spec_pins = None
            problems.append("spec has no %s.pins to compare the landings with" % args.top)
        if spec_pins is not None and sorted(spec_pins) != sorted(landings):
            problems.append("spec %s.pin_landings names %s, spec %s.pins signal pins are %s"
                            % (args.top, " ".join(sorted(landings)), args.top, " ".join(sorted(spec_pins))))
    for name in sorted(set(landings) - set(pins)):
        problems.append("pin %s has a landing (%s) but is no Metal2 pin (text on a Metal2.pin shape) in %s"
                        % (name, source, args.top))
    for name in sorted(set(pins) - set(landings)):
        problems.append("pin %s of the GDS has no landing in %s" % (name, source))

    # Obstacles per view and metal.
    all_m2, all_m3 = conn.regions["metal2"], conn.regions["metal3"]
    lef_obs = None
    if args.lef:
        with open(args.lef, errors="replace") as f:
            macro = lef.parse_macro(f.read(), args.top)
        lef_obs = {"Metal2": [], "Metal3": []}
        for layer, kind, pts, lineno in macro["obs"]:
            if layer in lef_obs:
                lef_obs[layer].append(lef._region(db, kind, pts, dbu, lineno))
        lef_ports = {}
        for pname, shapes in macro["pins"].items():
            for layer, kind, pts, lineno in shapes:
                if layer in lef_obs:
                    lef_ports.setdefault(pname, {"Metal2": [], "Metal3": []})[layer].append(
                        lef._region(db, kind, pts, dbu, lineno))

    failed = []
    for name in sorted(set(pins) & set(landings)):
        entry = pins[name]
        if len(entry["nets"]) != 1:
            failed.append("%s: no single net" % name)
            continue
        net = next(iter(entry["nets"].values()))
        cx, cy = landings[name]
        views = {}
        own2, own3 = conn.shapes(net, "metal2"), conn.shapes(net, "metal3")
        views["gds"] = {"m2": Obstacles(db, all_m2 - own2, m2, dbu), "m3": Obstacles(db, all_m3 - own3, m3, dbu)}
        if lef_obs is not None:
            view = {}
            for key, layer, rules in (("m2", "Metal2", m2), ("m3", "Metal3", m3)):
                r = db.Region()
                for piece in lef_obs[layer]:
                    r += piece
                for other, by_layer in lef_ports.items():
                    if other != name:
                        for piece in by_layer[layer]:
                            r += piece
                view[key] = Obstacles(db, r, rules, dbu)
            views["lef"] = view

        # Track: centre of each pin shape across Metal2's direction; the one farthest off is reported.
        worst = None
        for poly in entry["shapes"].each():
            box = poly.bbox()
            c = (box.center().x if m2["direction"] == "VERTICAL" else box.center().y) * dbu
            kc = round((c - m2["offset"]) / m2["pitch"])
            oc = c - m2["offset"] - kc * m2["pitch"]
            if worst is None or abs(oc) > abs(worst[2]):
                worst = (c, kc, oc)
        across, k, off = worst
        track_ok = abs(off) <= tol + 1e-9
        ipt = db.Point(int(round(cx / dbu)), int(round(cy / dbu)))
        on_pin = any(poly.inside(ipt) for poly in entry["shapes"].each())
        axis = "x" if m2["direction"] == "VERTICAL" else "y"
        lines.append("pin %s landing %.3f %.3f on-pin %s track %s %.3f = %g + %d x %g %+.3f %s"
                     % (name, cx, cy, "yes" if on_pin else "NO", axis, across, m2["offset"], k, m2["pitch"],
                        off, "ok" if track_ok else "OFF"))
        pin_terms = []
        if not track_ok:
            pin_terms.append("track: Metal2 pin centre %s %.3f is %+.3f um off the nearest Metal2 track "
                             "%.3f (tech LEF PITCH %g OFFSET %g, tolerance %g)"
                             % (axis, across, off, m2["offset"] + k * m2["pitch"], m2["pitch"], m2["offset"], tol))
        if not on_pin:
            pin_terms.append("on-pin: landing (%.3f, %.3f) does not lie on the pin's Metal2.pin shape %s"
                             % (cx, cy, " ".join("(%s,%s;%s,%s)" % tuple(common.um(v, dbu) for v in
                                                 (b.left, b.bottom, b.right, b.top))
                                                 for b in (poly.bbox() for poly in entry["shapes"].each()))))
        landed, via_misses = [], []
        for vname, cut, pad2, pad3 in vias:
            b2 = _dbox(db, dbu, cx + pad2[0], cy + pad2[1], cx + pad2[2], cy + pad2[3])
            b3 = _dbox(db, dbu, cx + pad3[0], cy + pad3[1], cx + pad3[2], cy + pad3[3])
            wires = {}
            h2, h3 = m2["width"] / 2, m3["width"] / 2
            fl, fb, fr, ft = (v * dbu for v in (frame.left, frame.bottom, frame.right, frame.top))
            for way, rules in (("m3-left", m3), ("m3-right", m3), ("m2-down", m2), ("m2-up", m2)):
                h = h3 if way.startswith("m3") else h2
                d = rules["direction"]
                lo_side = way.endswith(("left", "down"))
                if d == "HORIZONTAL":
                    x1, x2 = (fl, cx) if lo_side else (cx, fr)
                    wires[way] = _dbox(db, dbu, x1, cy - h, x2, cy + h)
                else:
                    y1, y2 = (fb, cy) if lo_side else (cy, ft)
                    wires[way] = _dbox(db, dbu, cx - h, y1, cx + h, y2)
            terms, misses = [], []
            for vw, obs in views.items():
                for key, pad in (("m2", b2), ("m3", b3)):
                    prl = max(pad.width(), pad.height()) * dbu
                    margin, d, need = obs[key].clearance(db, pad, prl)
                    ok = margin >= -1e-9
                    terms.append("%s %s %s/%.3f%s" % (vw, key, fmt(d), need, "" if ok else " FAIL"))
                    if not ok:
                        misses.append("%s pad %s < %.3f (%s)" % (key, fmt(d), need, vw))
            open_ways = []
            way_terms = []
            for way in ways:
                ok_all = True
                parts = []
                for vw, obs in views.items():
                    margin, d, need = obs[way[:2]].clearance(db, wires[way], math.inf)
                    ok = margin >= -1e-9
                    ok_all = ok_all and ok
                    parts.append("%s %s/%.3f" % (vw, fmt(d), need))
                way_terms.append("%s %s%s" % (way, " ".join(parts), "" if ok_all else " SHUT"))
                if ok_all:
                    open_ways.append(way)
            if not open_ways:
                misses.append("out: no way out (%s)" % "; ".join(way_terms))
            ok_via = on_pin and not misses
            lines.append("  %s %s %s | %s | %s" % (name, vname, " ".join(terms), " ".join(way_terms),
                                                   "LANDS" if ok_via else "no"))
            if ok_via:
                landed.append(vname)
            else:
                via_misses.append("%s %s" % (vname, ", ".join(misses) if misses else "off the pin"))
        if not landed and on_pin:
            pin_terms.append("no Via2 lands at (%.3f, %.3f): %s" % (cx, cy, "; ".join(via_misses)))
        if pin_terms:
            lines.append("pin %s FAIL: %s" % (name, "; ".join(pin_terms)))
            failed.append("pin %s %s" % (name, "; ".join(pin_terms)))
        else:
            lines.append("pin %s PASS: lands with %s" % (name, " ".join(landed)))

    common.report_or_fail(args.out, "pins.rpt", lines, problems, failed)
    if not pins:
        raise Fail("no signal pins in %s" % args.top)
    return "%d signal pins land a Via2 with a way out, on Metal2 tracks (%s)" % (
        len(pins), " ".join(sorted(pins)))


if __name__ == "__main__":
    common.main(GATE, run)

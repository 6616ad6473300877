# Deliberate test bug: writes a damaged copy of a cell's GDS for the pin-access gate's tests.
"""pins_damage.py --gds IN --top CELL --out OUT.gds --pin PIN --landing X Y MODE

Reads IN, changes one thing relative to PIN's landing (X, Y) and writes OUT;
IN is left as it is. Kit values (the smallest Via2 definitions' pads, spacing,
widths, Metal2 direction) are read from the tech LEF through verify/geom/pins.py.
MODE, one of:
  --m2-beside OFFSET   a Metal2 bar beside the landing, spacing+OFFSET from the side of
                       the Metal2 pad that reaches least far sideways, on the side where
                       it touches none of the pin's own net (so it is other-net metal)
  --pin-past OFFSET    the pin's Metal2.pin shape and its text moved along Metal2's
                       direction so that the landing lies OFFSET beyond the shape's end
                       (0: on the end edge)
  --pin-shift DX       the pin's Metal2.pin shape and its text moved DX um across
                       Metal2's direction
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "verify", "geom"))
import common  # noqa: E402
import layers  # noqa: E402
import pins  # noqa: E402
import klayout.db as db  # noqa: E402


def pin_shapes(ly, top, name):
    """The top cell's Metal2.pin shapes under a Metal2 text NAME, and those texts."""
    pin_layer = ly.layer(*layers.gds("metal2_pin"))
    texts = []
    for tname in layers.TEXT_LAYERS["metal2"]:
        li = ly.layer(*layers.gds(tname))
        texts += [s for s in top.shapes(li).each() if s.is_text() and s.text.string == name]
    shapes = [s for s in top.shapes(pin_layer).each() if not s.is_text()
              and any(s.polygon.inside(t.text.trans.disp.to_p()) for t in texts)]
    if not texts or not shapes:
        sys.exit("pins_damage: no Metal2 pin %s in %s" % (name, top.name))
    return shapes, texts


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--pin", required=True)
    p.add_argument("--landing", nargs=2, type=float, required=True)
    mode = p.add_mutually_exclusive_group(required=True)
    mode.add_argument("--m2-beside", type=float)
    mode.add_argument("--pin-past", type=float)
    mode.add_argument("--pin-shift", type=float)
    a = p.parse_args()
    _, m2, _, vias = pins.kit_rules()
    vertical = m2["direction"] == "VERTICAL"
    cx, cy = a.landing

    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.top)
    dbu = ly.dbu

    if a.m2_beside is not None:
        # The pin's own net, from a second, flattened reading.
        ly2 = db.Layout()
        ly2.read(a.gds)
        conn = common.Connectivity(ly2, ly2.cell(a.top), to_metal3=True)
        net = conn.l2n.probe_net(conn.regions["metal2"], db.DPoint(cx, cy))
        if net is None:
            sys.exit("pins_damage: landing (%g, %g) lies on no Metal2" % (cx, cy))
        own = conn.shapes(net, "metal2")
        side = min(max(-v[2][0], v[2][2]) if vertical else max(-v[2][1], v[2][3]) for v in vias)
        gap = m2["rows"][0][1][0] + a.m2_beside
        w, reach = m2["width"], 0.3
        candidates = []
        for sign in (1, -1):
            near = side + gap
            if vertical:
                x1, x2 = sorted((cx + sign * near, cx + sign * (near + w)))
                bar = db.DBox(x1, cy - reach, x2, cy + reach)
            else:
                y1, y2 = sorted((cy + sign * near, cy + sign * (near + w)))
                bar = db.DBox(cx - reach, y1, cx + reach, y2)
            touch = db.Region(bar.to_itype(dbu)).sized(1)
            if own.interacting(touch).is_empty():
                candidates.append(bar)
        if not candidates:
            sys.exit("pins_damage: both sides of the landing touch the pin's own Metal2")
        top.shapes(ly.layer(*layers.gds("metal2"))).insert(candidates[0])
    else:
        shapes, texts = pin_shapes(ly, top, a.pin)
        box = shapes[0].bbox()
        for s in shapes[1:]:
            box += s.bbox()
        if a.pin_shift is not None:
            d = int(round(a.pin_shift / dbu))
            move = db.Trans(d, 0) if vertical else db.Trans(0, d)
        else:
            off = int(round(a.pin_past / dbu))
            lo, hi = (box.bottom, box.top) if vertical else (box.left, box.right)
            c = int(round((cy if vertical else cx) / dbu))
            # Move toward the longer part, so the moved shape still overlaps most of the pin.
            d = (c + off - lo) if hi - c >= c - lo else (c - off - hi)
            move = db.Trans(0, d) if vertical else db.Trans(d, 0)
        for s in shapes:
            s.transform(move)
        moved = shapes[0].bbox()
        if a.pin_past is not None:
            # The text goes to the middle of what the moved shape still shares with the old one,
            # so it still names the pin's net.
            common_part = moved & box
            if common_part.empty():
                sys.exit("pins_damage: the moved pin shares nothing with the old one")
            at = common_part.center()
        for t in texts:
            if a.pin_shift is not None:
                t.transform(move)
            else:
                t.text = db.Text(t.text.string, db.Trans(db.Vector(at.x, at.y)))
    ly.write(a.out)


if __name__ == "__main__":
    main()

"""Draws a small synthetic cell for the pin-access gate's tests (not a real circuit).

Cell: an outline 4.80 x 7.56 um, pins as vertical Metal2 wires of the tech LEF's
Metal2 WIDTH from y 1.0 to 6.0 on Metal2 tracks (tech LEF PITCH/OFFSET), each on
Metal2 and Metal2.pin with its text on Metal2.text. Prints one line per pin:
  PIN NAME x1 y1 x2 y2        its Metal2.pin rectangle
  LANDING NAME x y            a landing on its track at y 3.78
Kit values (pads of the smallest Via2 definitions, spacing, widths) are read from
the tech LEF through verify/geom/pins.py; distances below are given as offsets
from the kit's spacing so that no kit number is typed here.
  --pin NAME TRACK [SHIFT]      pin on Metal2 track TRACK, moved SHIFT um across it
  --m2-beside PIN OFFSET        an other-net Metal2 bar right of PIN's landing, spacing+OFFSET
                                from the Metal2 pad that reaches least far right
  --m3-above PIN OFFSET         an other-net Metal3 bar above PIN's landing, spacing+OFFSET from
                                the Metal3 pad that reaches least far up
  --block-m3 PIN                other-net Metal3 bars 1 um left and right of PIN across the cell
                                (shuts m3-left and m3-right, leaves the pads clear)
  --block-m2 PIN                other-net Metal2 bars 0.5 um beyond both ends of PIN (shuts
                                m2-down and m2-up)
  --wide-m3 PIN OFFSET          a Metal3 bar wider than the spacing table's second WIDTH across
                                the cell above PIN's landing, its wide-metal spacing+OFFSET from
                                a Metal3 wire of minimum width on the landing
  --lef-obs PIN FROM OFFSET     also write OUT.lef (MACRO with the pins as ports) whose Metal2 OBS
                                surrounds PIN at spacing+OFFSET from the pin's edges (FROM pin, as
                                Magic's `lef write -hide` draws it) or from the sides of the pad that reaches least far sideways (FROM pad)
Usage: pins_synth.py --out F.gds --top CELL --pin A 2 --pin B 5 ...
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "verify", "geom"))
import layers  # noqa: E402
import pins  # noqa: E402
import klayout.db as db  # noqa: E402

WIDTH, HEIGHT = 4.80, 7.56
PIN_Y = (1.0, 6.0)
LANDING_Y = 3.78


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--out", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--pin", nargs="+", action="append", required=True)
    p.add_argument("--m2-beside", nargs=2, action="append", default=[])
    p.add_argument("--m3-above", nargs=2, action="append", default=[])
    p.add_argument("--block-m3", action="append", default=[])
    p.add_argument("--block-m2", action="append", default=[])
    p.add_argument("--wide-m3", nargs=2, action="append", default=[])
    p.add_argument("--lef-obs", nargs=3, action="append", default=[])
    a = p.parse_args()
    _, m2, m3, vias = pins.kit_rules()
    s2, s3 = m2["rows"][0][1][0], m3["rows"][0][1][0]

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(a.top)
    L = {n: ly.layer(*layers.gds(n)) for n in ("metal2", "metal2_pin", "metal2_text", "metal3", "outline")}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    box("outline", 0, 0, WIDTH, HEIGHT)
    where = {}
    for spec in a.pin:
        name, track = spec[0], int(spec[1])
        shift = float(spec[2]) if len(spec) > 2 else 0.0
        x = m2["offset"] + track * m2["pitch"] + shift
        track_x = m2["offset"] + track * m2["pitch"]
        h = m2["width"] / 2
        rect = (x - h, PIN_Y[0], x + h, PIN_Y[1])
        box("metal2", *rect)
        box("metal2_pin", *rect)
        top.shapes(L["metal2_text"]).insert(db.DText(name, db.DTrans(x, 2.0)))
        where[name] = (track_x, LANDING_Y, rect)
        print("PIN %s %.3f %.3f %.3f %.3f" % ((name,) + rect))
        print("LANDING %s %.3f %.3f" % (name, track_x, LANDING_Y))

    for name, off in a.m2_beside:
        cx, cy, _ = where[name]
        right = min(v[2][2] for v in vias)
        x1 = cx + right + s2 + float(off)
        box("metal2", x1, cy - 0.5, x1 + m2["width"], cy + 0.5)
    for name, off in a.m3_above:
        cx, cy, _ = where[name]
        up = min(v[3][3] for v in vias)
        y1 = cy + up + s3 + float(off)
        box("metal3", cx - 0.5, y1, cx + 0.5, y1 + m3["width"])
    for name in a.block_m3:
        cx, cy, _ = where[name]
        for x in (cx - 1.0, cx + 1.0):
            box("metal3", x - m3["width"] / 2, 0, x + m3["width"] / 2, HEIGHT)
    for name in a.block_m2:
        cx, cy, rect = where[name]
        box("metal2", cx - 0.3, rect[3] + 0.5, cx + 0.3, rect[3] + 0.5 + m2["width"])
        box("metal2", cx - 0.3, rect[1] - 0.5 - m2["width"], cx + 0.3, rect[1] - 0.5)
    for name, off in a.wide_m3:
        cx, cy, _ = where[name]
        wide_w, wide_s = m3["rows"][1][0], m3["rows"][1][1][-1]
        y1 = cy + m3["width"] / 2 + wide_s + float(off)
        box("metal3", 0, y1, WIDTH, y1 + wide_w + 0.11)
    ly.write(a.out)

    if a.lef_obs:
        lines = ["VERSION 5.7 ;", "MACRO %s" % a.top, "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                 "  SIZE %.3f BY %.3f ;" % (WIDTH, HEIGHT)]
        for name, (cx, cy, rect) in where.items():
            lines += ["  PIN %s" % name, "    PORT", "      LAYER Metal2 ;",
                      "        RECT %.3f %.3f %.3f %.3f ;" % rect, "    END", "  END %s" % name]
        lines += ["  OBS", "    LAYER Metal2 ;"]
        for name, frm, off in a.lef_obs:
            cx, cy, rect = where[name]
            if frm == "pin":
                half = m2["width"] / 2
            else:
                half = min(max(-v[2][0], v[2][2]) for v in vias)
            gap = s2 + float(off)
            x1, x2 = cx - half - gap, cx + half + gap
            y1, y2 = rect[1] - gap, rect[3] + gap
            ring = 0.3  # a frame around the pin only, so that the other pins stay free
            for r in ((x1 - ring, y1 - ring, x1, y2 + ring), (x2, y1 - ring, x2 + ring, y2 + ring),
                      (x1, y1 - ring, x2, y1), (x1, y2, x2, y2 + ring)):
                lines.append("      RECT %.3f %.3f %.3f %.3f ;" % r)
        lines += ["  END", "END %s" % a.top, "END LIBRARY", ""]
        with open(os.path.splitext(a.out)[0] + ".lef", "w") as f:
            f.write("\n".join(lines))


if __name__ == "__main__":
    main()

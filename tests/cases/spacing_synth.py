"""Draws a small synthetic GDS for the spacing gate's tests (not a real circuit).

Each --row A B D places two one-gate 'devices' side by side: an Activ strip cut
by a GatPoly stripe, one Cont on the drain piece, a Metal1 patch over it with
the text A (left device) or B (right device) on Metal1.text. With --facing
drain (default) the two drain pieces face each other D um apart; with --facing
source the undrained pieces face each other D um apart and the drains lie
farther apart. Rows are stacked 10 um apart, far beyond any spacing limit.
  --omit NODE     draw NODE's device without its text
  --nodrain NODE  keep NODE's text and Metal1 but leave out its Cont
  --on-via NODE   put a Via1 and a Metal2 patch over NODE's Metal1 and its text on
                  Metal2.text (as Magic writes a label that sits on a via)
Usage: spacing_synth.py --out F.gds --top CELL --row X1 X4 2.7 --row X2 X3 3.0
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "verify", "geom"))
import layers  # noqa: E402
import klayout.db as db  # noqa: E402

SD, GATE, WIDTH, POLY_EXT = 0.5, 0.13, 0.5, 0.18
CONT, VIA, M1 = 0.16, 0.19, 0.30
ROW_PITCH = 10.0


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--out", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--row", nargs=3, action="append", required=True, metavar=("A", "B", "D"))
    p.add_argument("--facing", choices=("drain", "source"), default="drain")
    p.add_argument("--omit", action="append", default=[])
    p.add_argument("--nodrain", action="append", default=[])
    p.add_argument("--on-via", dest="on_via", action="append", default=[])
    a = p.parse_args()

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(a.top)
    L = {n: ly.layer(*layers.gds(n)) for n in ("activ", "gatpoly", "cont", "metal1", "metal1_text",
                                   "via1", "metal2", "metal2_text")}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    def device(x0, y0, name, drain_right):
        box("activ", x0, y0, x0 + 2 * SD + GATE, y0 + WIDTH)
        box("gatpoly", x0 + SD, y0 - POLY_EXT, x0 + SD + GATE, y0 + WIDTH + POLY_EXT)
        cx = x0 + SD + GATE + SD / 2 if drain_right else x0 + SD / 2
        cy = y0 + WIDTH / 2
        if name not in a.nodrain:
            box("cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        box("metal1", cx - M1 / 2, cy - M1 / 2, cx + M1 / 2, cy + M1 / 2)
        text_layer = "metal1_text"
        if name in a.on_via:
            box("via1", cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
            box("metal2", cx - M1 / 2, cy - M1 / 2, cx + M1 / 2, cy + M1 / 2)
            text_layer = "metal2_text"
        if name not in a.omit:
            top.shapes(L[text_layer]).insert(db.DText(name, db.DTrans(cx, cy)))

    for i, (left, right, dist) in enumerate(a.row):
        y0 = i * ROW_PITCH
        length = 2 * SD + GATE
        device(0.0, y0, left, drain_right=(a.facing == "drain"))
        device(length + float(dist), y0, right, drain_right=(a.facing != "drain"))
    ly.write(a.out)


if __name__ == "__main__":
    main()

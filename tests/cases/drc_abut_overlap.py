"""Deliberate test bug for the abutment gate: one kit cell overlapping the slice, or missing.

  python3 drc_abut_overlap.py --plan P --site SITE --grid G --out OUT [--remove]

Reads an arrangement plan written by verify/drc --abut (arrangement.json), moves
the first kit cell of arrangement SITE that abuts the slice's right edge one
grid step G (um, spec kit.grid) to the left, onto the slice (with --remove:
takes that cell out), and writes OUT.
"""
import argparse
import json

p = argparse.ArgumentParser()
p.add_argument("--plan", required=True)
p.add_argument("--site", required=True)
p.add_argument("--grid", type=float, required=True)
p.add_argument("--out", required=True)
p.add_argument("--remove", action="store_true")
a = p.parse_args()
with open(a.plan) as f:
    plan = json.load(f)
places = [q for q in plan["placements"] if q["site"] == a.site]
slices = [q for q in places if q["source"] == "slice"]
assert len(slices) == 1, "arrangement %s has %d slices" % (a.site, len(slices))
right = [q for q in places if q["source"] == "kit" and q["y"] == slices[0]["y"] and q["x"] > 0]
assert right, "no kit cell right of the slice in %s" % a.site
moved = right[0]
if a.remove:
    plan["placements"].remove(moved)
else:
    moved["x"] = round(moved["x"] - a.grid, 6)
with open(a.out, "w") as f:
    json.dump(plan, f, indent=1)
print("OK %s=%s orient=%s x=%g y=%g" % ("removed" if a.remove else "moved", moved["cell"], moved["orient"], moved["x"], moved["y"]))

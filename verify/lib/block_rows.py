"""verify/block rows --block NAME [--work DIR] --out DIR [--def FILE]

Every slice of the block's final DEF (results/.../6_final.def, or FILE) sits on a row
pair with VSS at its bottom and top. A slice is a component whose master is a cell of
spec cells.names whose LEF (cells/<c>/<c>.lef) names SITE <spec slice.site>. The
core's origin is the lowest ROW's y and the leftmost ROW's x; the kit's rows
alternate N (VSS at the bottom) and FS from there (toolchain notes, OpenROAD flow
platform), so a slice has VSS at its bottom and top when:
  - y - core y is a multiple of spec slice.height (an even row: not one
    slice.row_height off, where its VSS rails would lie on VDD followpins);
  - its orientation is N or FS (R0 or MX: both keep VSS at the bottom and top);
  - x - core x is a multiple of spec slice.width_grid (the site grid);
  - it lies on a ROW of SITE slice.site that spans it (inside the core).
Fails naming the instance, its y and the remainder. A DEF with no slice, an
unreadable DEF or COMPONENTS entry, or an unplaced slice fails."""
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_common as bc  # noqa: E402
import block_def  # noqa: E402
import ucrux  # noqa: E402
from ucrux import Fail  # noqa: E402

GATE = "block-rows"
ALLOWED = {"N": "R0", "FS": "MX"}


def slice_masters():
    """{cell: (width, height) um} for each cell of spec cells.names whose LEF names the slice site."""
    site = ucrux.get("slice.site")
    out = {}
    for c in ucrux.tcl_list(ucrux.get("cells.names")):
        m = block_def.lef_macro(os.path.join(ucrux.ROOT, "cells", c, c + ".lef"), c)
        if m["site"] == site:
            out[c] = m["size"]
    return out


def um(dbu, units):
    return "%g" % (dbu / units)


def body():
    p = bc.parser("every slice of the block on a row pair with VSS at its bottom and top")
    p.add_argument("--def", dest="def_file", help="DEF to read (default results/.../6_final.def)")
    args = p.parse_args()
    bc.block_name(args)
    ucrux.make_rundir(args.out)
    path = args.def_file or bc.final(args, "def")
    d = block_def.read_def(path)
    u = d.units
    masters = slice_masters()
    if not masters:
        raise Fail("no cell of spec cells.names names SITE %s in its LEF" % ucrux.get("slice.site"))
    height = block_def.to_dbu(float(ucrux.get("slice.height")), u, "slice.height")
    grid = block_def.to_dbu(float(ucrux.get("slice.width_grid")), u, "slice.width_grid")
    core_x = min(r.x for r in d.rows)
    core_y = min(r.y for r in d.rows)
    site = ucrux.get("slice.site")
    site_rows = [r for r in d.rows if r.site == site]
    print("DEF %s: %d units per um, core origin (%s, %s) um, %d rows of %s" % (
        path, u, um(core_x, u), um(core_y, u), len(site_rows), site))
    slices = [c for c in d.components if c.master in masters]
    if not slices:
        raise Fail("%s has no slice (no component of %s)" % (path, ", ".join(sorted(masters))))
    bad = []
    for c in slices:
        w = block_def.to_dbu(masters[c.master][0], u, c.master + " width")
        where = "slice %s (%s)" % (c.name, c.master)
        if c.status not in ("PLACED", "FIXED"):
            bad.append("%s is not placed (%s)" % (where, c.status))
            continue
        dy, dx = c.y - core_y, c.x - core_x
        rem_y, rem_x = dy % height, dx % grid
        problems = []
        if rem_y:
            problems.append("y %s um: y - core y = %s um, remainder %s um of slice.height %s um"
                            % (um(c.y, u), um(dy, u), um(rem_y, u), um(height, u)))
        if c.orient not in ALLOWED:
            problems.append("orientation %s (not N/R0 or FS/MX)" % c.orient)
        if rem_x:
            problems.append("x %s um off the %s um site grid from core x by %s um"
                            % (um(c.x, u), um(grid, u), um(rem_x, u)))
        if not problems and not any(r.y == c.y and r.x <= c.x and c.x + w <= r.x + (r.nx - 1) * r.sx + grid
                                    for r in site_rows):
            problems.append("at (%s, %s) um on no ROW of SITE %s" % (um(c.x, u), um(c.y, u), site))
        if problems:
            bad.append("%s: %s" % (where, "; ".join(problems)))
            print("SLICE %s %s %s %s FAIL" % (c.name, um(c.x, u), um(c.y, u), c.orient))
        else:
            print("SLICE %s %s %s %s pair %d" % (c.name, um(c.x, u), um(c.y, u), ALLOWED[c.orient], dy // height))
    if bad:
        raise Fail("%d of %d slices not on a row pair with VSS at bottom and top: %s"
                   % (len(bad), len(slices), " | ".join(bad)))
    return "%d slices on row pairs with VSS at bottom and top (%s)" % (len(slices), os.path.basename(path))


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, body))

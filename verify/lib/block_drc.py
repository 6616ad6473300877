"""verify/block drc --block NAME [--work DIR] --out DIR [--gds F]

The kit's sign-off DRC (run_drc.py --no_density) on the block's merged GDS, top
cell NAME: by default the flow's results/.../6_final.gds, or F. The run is the
project's DRC gate (verify/drc, in OUT/drc): it reads the deck's report database,
counts errors per rule and requires the runner's own pass line. Its notes are
relayed; anything but its PASS (an error of any rule, an unreadable GDS, a
missing tool or report) fails this gate with its reason.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_common  # noqa: E402
from block_common import ucrux  # noqa: E402
from block_relay import input_file, run_gate  # noqa: E402


def body():
    p = block_common.parser("The kit's DRC (run_drc.py --no_density) on the block's merged GDS.")
    p.add_argument("--gds", help="merged GDS to check (default: the flow's 6_final.gds)")
    a = p.parse_args()
    block = block_common.block_name(a)
    gds = input_file(a.gds, "GDS") if a.gds else block_common.final(a, "gds")
    out = ucrux.make_rundir(a.out)
    print("block-drc: %s, GDS %s" % (block, gds))
    details = run_gate("drc", ["--gds", gds, "--top", block, "--out", os.path.join(out, "drc")],
                       os.path.join(out, "drc.log"))
    return "%s: verify/drc %s" % (os.path.basename(gds), details)


if __name__ == "__main__":
    sys.exit(ucrux.gate_main("block-drc", body))

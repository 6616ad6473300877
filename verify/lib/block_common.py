"""Shared by the routed block's gates (verify/block MODE): arguments, and where the
flow (OpenROAD-flow-scripts, run by flow/build_block.tcl) left its results.

The flow's layout under WORK_HOME: results/<platform>/<block>/base/ (6_final.gds,
.def, .v, .odb, .spef, .sdc), logs/<platform>/<block>/base/ (a .log and a metrics
.json per stage) and reports/<platform>/<block>/base/."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "lib", "py"))
import ucrux  # noqa: E402
from ucrux import Fail  # noqa: E402,F401


def parser(description):
    """An argument parser with the options every block gate takes."""
    p = argparse.ArgumentParser(description=description)
    p.add_argument("--block", required=True, help="block name (spec block.names)")
    p.add_argument("--work", help="the flow's WORK_HOME (default build/blocks/BLOCK)")
    p.add_argument("--out", required=True, help="run folder of this gate")
    return p


def block_name(args):
    names = ucrux.tcl_list(ucrux.get("block.names"))
    if args.block not in names:
        raise Fail("block '%s' is not in spec block.names (%s)" % (args.block, " ".join(names)))
    return args.block


def work_home(args):
    work = args.work or os.path.join(ucrux.ROOT, "build", "blocks", args.block)
    if not os.path.isdir(work):
        raise Fail("no flow output %s (run make block)" % work)
    return os.path.abspath(work)


def flow_dir(args, kind):
    """results, logs or reports folder of the block's flow run."""
    d = os.path.join(work_home(args), kind, ucrux.get("block.flow_platform"), args.block, "base")
    if not os.path.isdir(d):
        raise Fail("no flow %s folder %s" % (kind, d))
    return d


def final(args, ext):
    """results/.../6_final.EXT, which must exist and not be empty."""
    p = os.path.join(flow_dir(args, "results"), "6_final." + ext)
    if not os.path.isfile(p) or os.path.getsize(p) == 0:
        raise Fail("flow result missing or empty: %s" % p)
    return p

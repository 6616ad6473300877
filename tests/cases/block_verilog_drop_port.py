# deliberate test bug: writes a copy of a block's final Verilog with its last port left out of the module header.
"""Damage a copy of the flow's 6_final.v for verify/block lvs's port reading.

  block_verilog_drop_port.py --verilog F --block B --out G

Removes the last name from the port list of `module B (...)` in F (its
direction declaration stays, as an unconnected declaration would). Writes G and
prints `OK dropped=<port>`; prints `ERROR: ...` and exits 1 when the header is
not found.
"""
import argparse
import re
import sys


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--verilog", required=True)
    p.add_argument("--block", required=True)
    p.add_argument("--out", required=True)
    a = p.parse_args()
    with open(a.verilog) as f:
        text = f.read()
    m = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;" % re.escape(a.block), text)
    if not m:
        print("ERROR: no module %s header in %s" % (a.block, a.verilog))
        sys.exit(1)
    names = [n.strip() for n in m.group(1).split(",")]
    if len(names) < 2:
        print("ERROR: module %s has fewer than two ports" % a.block)
        sys.exit(1)
    header = "module %s (%s);" % (a.block, ",\n    ".join(names[:-1]))
    with open(a.out, "w") as f:
        f.write(text[:m.start()] + header + text[m.end():])
    print("OK dropped=%s" % names[-1])


if __name__ == "__main__":
    main()

"""verify/block cells --block NAME [--work DIR] --out DIR

Every cell of spec cells.names is placed in the block several times: its count of
components in the final DEF (results/.../6_final.def) and of instances in the final
Verilog (6_final.v) is at least spec block.cell_least_count, and the two counts agree.
Prints `CELL <name> def <n> verilog <n>` per cell. An unreadable DEF or Verilog fails."""
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_common as bc  # noqa: E402
import block_def  # noqa: E402
import ucrux  # noqa: E402
from ucrux import Fail  # noqa: E402

GATE = "block-cells"
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
# A module instance: MASTER INSTANCE ( ... ) -- the form OpenROAD's write_verilog gives.
INSTANCE = re.compile(r"^(%s)\s+(%s)\s*\(" % (IDENT, IDENT), re.S)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


def verilog_counts(path, top):
    """{master: instance count} in module TOP of the netlist at PATH."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Fail("Verilog missing or empty: %s" % path)
    with open(path, errors="replace") as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(top), text, re.S)
    if not m:
        raise Fail("%s: no module %s ... endmodule" % (path, top))
    counts = {}
    # The header `module TOP (ports);` is the first statement.
    for stmt in m.group(1).split(";")[1:]:
        s = stmt.strip()
        if not s:
            continue
        first = s.split(None, 1)[0]
        if first in KEYWORDS:
            continue
        im = INSTANCE.match(s)
        if not im:
            raise Fail("%s: statement not understood in module %s: %s" % (path, top, " ".join(s.split())[:120]))
        counts[im.group(1)] = counts.get(im.group(1), 0) + 1
    return counts


def body():
    args = bc.parser("every cell of the library placed several times in the block").parse_args()
    block = bc.block_name(args)
    ucrux.make_rundir(args.out)
    least = int(ucrux.get("block.cell_least_count"))
    cells = ucrux.tcl_list(ucrux.get("cells.names"))
    if not cells:
        raise Fail("spec cells.names is empty")
    d = block_def.read_def(bc.final(args, "def"))
    v = verilog_counts(bc.final(args, "v"), block)
    in_def = d.count_by_master()
    bad = []
    for c in cells:
        n_def, n_v = in_def.get(c, 0), v.get(c, 0)
        print("CELL %s def %d verilog %d" % (c, n_def, n_v))
        if n_def < least or n_v < least:
            bad.append("%s placed %d times in the DEF and %d in the Verilog, fewer than %d (spec block.cell_least_count)"
                       % (c, n_def, n_v, least))
        elif n_def != n_v:
            bad.append("%s: %d components in the DEF but %d instances in the Verilog" % (c, n_def, n_v))
    if bad:
        raise Fail("; ".join(bad))
    return "every cell of cells.names placed at least %d times: %s" % (
        least, ", ".join("%s %d" % (c, in_def[c]) for c in cells))


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, body))

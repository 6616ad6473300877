"""verify/block lvs --block NAME [--work DIR] --out DIR [--gds F] [--netlist F]

LVS of the block's merged GDS (the flow's 6_final.gds, or F) with the kit's
KLayout deck (run_lvs.py, deep mode) against a netlist built from the flow's
final design, not from the GDS:
  - the block's CDL: OpenROAD `write_cdl -include_fillers` from 6_final.odb with
    the kit's sg13g2_stdcell CDL (spec kit.stdcell_cdl) and the schematic of every
    cell of spec cells.names (cells/<c>/<c>.spice) as masters; --netlist F takes F
    instead (write_cdl is not run);
  - OUT/<block>.lvs.cdl: the kit CDL, the cell schematics and the block's CDL, one
    after the other. Every subcircuit the block's subcircuit calls must be defined
    there.
The run is the project's LVS gate (verify/lvs --tool klayout, in OUT/lvs), which
turns the schematics' X calls to the kit's MOS devices into M lines, checks the
port order of .SUBCKT <block> against --pins and decides on the deck's log. The
ports passed as --pins are read from other flow results than the netlist: the
module header of 6_final.v (each bus bit as name[i]), in the order write_cdl
writes them (observed with this flow: the signal ports sorted by name, as the
design's database holds them, then the supply pins), and the supply pins from
the PINS of 6_final.def (USE POWER or GROUND, in the DEF's order). The DEF's
signal pins must be the Verilog's.
After the deck's match, its LVS database (read with verify/lib/lvsdb_report.py)
must hold no unmatched circuit, device, net or pin, and no pin paired with a pin
of another name: the deck pairs a cell's pins by connectivity, so a cell whose
GDS label names the wrong net still matches in the deck's log.
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_common  # noqa: E402
from block_common import Fail, ucrux  # noqa: E402
from block_relay import input_file, run_gate  # noqa: E402

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


def cell_schematics():
    """(cell, path) of each cell of spec cells.names; each schematic must exist."""
    out = []
    for c in ucrux.tcl_list(ucrux.get("cells.names")):
        p = os.path.join(ucrux.ROOT, "cells", c, c + ".spice")
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            raise Fail("cell %s of spec cells.names has no schematic %s" % (c, p))
        out.append((c, p))
    if not out:
        raise Fail("spec cells.names is empty")
    return out


def verilog_ports(path, block):
    """Ports of module BLOCK in PATH, bus bits expanded to name[i]."""
    with open(path) as f:
        text = re.sub(r"//[^\n]*", "", f.read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+%s\s*\((.*?)\)\s*;(.*?)\bendmodule\b" % re.escape(block), text, re.S)
    if not m:
        raise Fail("%s: no complete module %s" % (path, block))
    names = [w.strip() for w in m.group(1).split(",") if w.strip()]
    if not names:
        raise Fail("%s: module %s has no ports" % (path, block))
    for n in names:
        if not NAME.match(n):
            raise Fail("%s: module %s: port '%s' is not a plain name (not read)" % (path, block, n))
    decl = {}
    for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", m.group(2)):
        rng = re.match(r"\s*(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?(.*)$", d.group(2), re.S)
        for n in [w.strip() for w in rng.group(3).split(",")]:
            if n in decl:
                raise Fail("%s: port %s declared twice" % (path, n))
            decl[n] = (rng.group(1), rng.group(2))
    ports = []
    for n in names:
        if n not in decl:
            raise Fail("%s: module %s: port %s has no direction declaration" % (path, block, n))
        hi, lo = decl[n]
        if hi is None:
            ports.append(n)
        else:
            step = 1 if int(lo) <= int(hi) else -1
            ports += ["%s[%d]" % (n, i) for i in range(int(lo), int(hi) + step, step)]
    return ports


def def_pins(path):
    """(signal pins, supply pins) of the PINS section of DEF PATH, in its order."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS\b", text, re.S | re.M)
    if not m:
        raise Fail("%s: no PINS section" % path)
    signal, supply = [], []
    for stmt in m.group(2).split(";"):
        w = stmt.split()
        if not w:
            continue
        if w[0] != "-" or len(w) < 2:
            raise Fail("%s: PINS entry not read: %s" % (path, " ".join(w[:6])))
        use = w[w.index("USE") + 1] if "USE" in w[:-1] else "SIGNAL"
        (supply if use in ("POWER", "GROUND") else signal).append(w[1])
    if len(signal) + len(supply) != int(m.group(1)):
        raise Fail("%s: PINS says %s, %d read" % (path, m.group(1), len(signal) + len(supply)))
    return signal, supply


def block_ports(args, block):
    """The block's ports in write_cdl's order, from 6_final.v and 6_final.def."""
    v, d = block_common.final(args, "v"), block_common.final(args, "def")
    vports = verilog_ports(v, block)
    signal, supply = def_pins(d)
    if sorted(signal) != sorted(vports):
        raise Fail("signal pins of %s (%d) are not the ports of module %s in %s (%d): only in DEF %s, only in Verilog %s"
                   % (d, len(signal), block, v, len(vports), sorted(set(signal) - set(vports))[:5],
                      sorted(set(vports) - set(signal))[:5]))
    if not supply:
        raise Fail("%s: no supply pin (USE POWER or GROUND) in PINS" % d)
    ports = sorted(vports) + supply
    for p in ports:
        if not re.match(r"^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?$", p):
            raise Fail("port '%s' is not a plain name or bus bit (not passed on)" % p)
    return ports


def write_cdl(odb, masters, out_cdl, log):
    """OpenROAD write_cdl of ODB with MASTERS into OUT_CDL; any error or warning fails."""
    exe = shutil.which("openroad")
    if not exe:
        raise Fail("missing tool: openroad is not on PATH")
    script = os.path.join(os.path.dirname(out_cdl), "write_cdl.tcl")
    with open(script, "w") as f:
        f.write("read_db {%s}\n" % odb)
        f.write("write_cdl -masters [list %s] -include_fillers {%s}\n"
                % (" ".join("{%s}" % m for m in masters), out_cdl))
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(text)
    bad = [ln for ln in text.splitlines() if re.search(r"\[(ERROR|WARNING|CRITICAL)\b|^Error", ln)]
    if p.returncode != 0 or bad:
        raise Fail("openroad write_cdl (exit %d): %s (see %s)"
                   % (p.returncode, bad[0] if bad else "no message", log))
    if not os.path.isfile(out_cdl) or os.path.getsize(out_cdl) == 0:
        raise Fail("openroad write_cdl wrote no netlist %s (see %s)" % (out_cdl, log))
    return out_cdl


def logical_lines(path):
    lines = []
    with open(path) as f:
        for raw in f:
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if not lines:
                    raise Fail("%s: continuation line with nothing before it" % path)
                lines[-1] += " " + s[1:].strip()
            else:
                lines.append(s)
    return lines


def check_masters(lvs_cdl, block):
    """Every subcircuit called in .SUBCKT BLOCK of LVS_CDL is defined in LVS_CDL;
    returns the number of calls."""
    defined, calls, bad, inside, seen, ended = set(), [], [], False, False, False
    for s in logical_lines(lvs_cdl):
        w = s.split()
        key = w[0].lower()
        if key == ".subckt" and len(w) > 1:
            if inside:
                raise Fail("%s: .SUBCKT %s starts inside .SUBCKT %s (truncated netlist?)" % (lvs_cdl, w[1], block))
            defined.add(w[1].lower())
            inside = w[1] == block
            seen = seen or inside
        elif key == ".ends":
            ended = ended or inside
            inside = False
        elif inside and key.startswith("x"):
            words = [t for t in w[1:] if "=" not in t]
            if not words:
                bad.append(s[:80])
            else:
                calls.append((w[0], words[-1]))
    if not seen:
        raise Fail("%s: no .SUBCKT %s" % (lvs_cdl, block))
    if not ended:
        raise Fail("%s: .SUBCKT %s has no .ENDS (truncated netlist?)" % (lvs_cdl, block))
    if bad:
        raise Fail("%s: call without a subcircuit: %s" % (lvs_cdl, bad[0]))
    missing = sorted({m for _, m in calls if m.lower() not in defined})
    if missing:
        where = [n for n, m in calls if m in missing][:3]
        raise Fail("the block's netlist calls subcircuits defined nowhere in %s: %s (e.g. %s)"
                   % (lvs_cdl, " ".join(missing), " ".join(where)))
    if not calls:
        raise Fail("%s: .SUBCKT %s calls no cell" % (lvs_cdl, block))
    return len(calls)


def database_check(out):
    """The deck's LVS database in OUT/lvs/run_lvs: no item that is not a plain match."""
    d = os.path.join(out, "lvs", "run_lvs")
    dbs = sorted(f for f in os.listdir(d) if f.endswith(".lvsdb")) if os.path.isdir(d) else []
    if len(dbs) != 1:
        raise Fail("expected one LVS database (*.lvsdb) in %s, found %d" % (d, len(dbs)))
    py = os.environ.get("PYTHON_EXE") or sys.executable
    log = os.path.join(out, "lvsdb_report.log")
    p = subprocess.run([py, os.path.join(ucrux.ROOT, "verify", "lib", "lvsdb_report.py"),
                        "--lvsdb", os.path.join(d, dbs[0])], capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(text)
    m = re.search(r"^OK circuits=(\d+) unmatched=(\d+) param_diffs=(\d+)$", p.stdout, re.M)
    if p.returncode != 0 or not m:
        err = re.search(r"^ERROR: .*$", text, re.M)
        raise Fail("LVS database %s: %s" % (dbs[0], err.group(0) if err else "no result line (see %s)" % log))
    circuits, unmatched = int(m.group(1)), int(m.group(2))
    items, where = [], "?"
    for line in p.stdout.splitlines():
        c = re.match(r"^CIRCUIT layout=(\S*) schematic=(\S*) status=(\S+)$", line)
        if c:
            where = c.group(1) or c.group(2)
            if c.group(3) != "match":
                items.append(line)
        elif re.match(r"^(?:DEVICE|NET|PIN) ", line):
            items.append("%s: %s" % (where, line))
    for line in items:
        print("block-lvs: mismatch: %s" % line)
    if circuits == 0:
        raise Fail("LVS database %s holds no circuit pair" % dbs[0])
    if unmatched or items:
        raise Fail("the deck's log says the netlists match, but its LVS database holds %d mismatch(es) "
                   "(a pin paired with a pin of another name, or an unmatched item): %s"
                   % (max(unmatched, len(items)), "; ".join(items[:4])))
    return circuits


def body():
    p = block_common.parser("The kit's KLayout LVS on the block's merged GDS against the flow's final netlist.")
    p.add_argument("--gds", help="merged GDS to check (default: the flow's 6_final.gds)")
    p.add_argument("--netlist", help="the block's CDL (default: OpenROAD write_cdl from 6_final.odb)")
    a = p.parse_args()
    block = block_common.block_name(a)
    gds = input_file(a.gds, "GDS") if a.gds else block_common.final(a, "gds")
    schematics = cell_schematics()
    try:
        kit_cdl = ucrux.kit_path("stdcell_cdl")
    except (KeyError, RuntimeError) as e:
        raise Fail(str(e))
    ports = block_ports(a, block)
    if a.netlist:
        netlist = input_file(a.netlist, "netlist")
    else:
        odb = block_common.final(a, "odb")
    out = ucrux.make_rundir(a.out)
    if not a.netlist:
        netlist = write_cdl(odb, [kit_cdl] + [s for _, s in schematics],
                            os.path.join(out, block + ".cdl"), os.path.join(out, "write_cdl.log"))
        print("block-lvs: netlist written by OpenROAD write_cdl from %s: %s" % (odb, netlist))
    else:
        print("block-lvs: netlist %s (given; write_cdl not run)" % netlist)

    lvs_cdl = os.path.join(out, block + ".lvs.cdl")
    with open(lvs_cdl, "w") as f:
        for src in [kit_cdl] + [s for _, s in schematics] + [netlist]:
            with open(src) as g:
                text = g.read()
            f.write("* ---- %s\n%s\n" % (src, text))
    calls = check_masters(lvs_cdl, block)
    print("block-lvs: %s: kit CDL, %d cell schematic(s), block netlist (%d calls, every one defined)"
          % (lvs_cdl, len(schematics), calls))
    print("block-lvs: ports (6_final.v and 6_final.def): %s" % " ".join(ports))
    details = run_gate("lvs", ["--tool", "klayout", "--gds", gds, "--schematic", lvs_cdl, "--top", block,
                               "--out", os.path.join(out, "lvs"), "--pins", " ".join(ports)],
                       os.path.join(out, "lvs.log"))
    circuits = database_check(out)
    return "%s: verify/lvs %s; LVS database: %d circuit pairs, every device, net and pin matched; %d ports in order" \
        % (os.path.basename(gds), details, circuits, len(ports))


if __name__ == "__main__":
    sys.exit(ucrux.gate_main("block-lvs", body))

#!/usr/bin/env python3
"""The routed block's report: what the flow built and what the block gates found.

    python3 tools/block_report.py write --block NAME --out reports/blocks/NAME.csv [--work DIR] [--gates DIR]
    python3 tools/block_report.py print --block NAME [--csv FILE]
    python3 tools/block_report.py check-gate MODE FILE

write: runs `verify/block MODE --block NAME [--work DIR] --out <gates>/<MODE>` for
MODE flow, timing, drc and lvs (gates default build/block_report/NAME; each gate's
output is kept as <gates>/<MODE>.out) and writes one CSV row per figure:
quantity,value,unit,source (source: the flow metric it is read from, the DEF, or
the gate). From the flow (WORK_HOME, default build/blocks/NAME): core area and
utilisation (logs/.../6_report.json), instances per master and in all
(results/.../6_final.def COMPONENTS, fillers and taps under their own masters),
routed wire length (logs/.../5_2_route.json). From the gates: route violations
(flow: `ROUTE violations N`), setup and hold slack per flow corner and the least
of each over the corners (timing: one `CORNER <flow_corner> setup_ns S hold_ns H`
line per corner of spec block.flow_corners), DRC errors and rule checks (drc: its
PASS verdict says `0 errors in N rule checks`), LVS (lvs: its PASS verdict says the
netlists match). A gate that did not PASS, or whose output lacks its line, gives
no row: write refuses and writes nothing.
print: the committed CSV (default reports/blocks/NAME.csv) as a Markdown table,
after reading it strictly (a garbled, missing, repeated or inconsistent row is an
error, exit 1).
check-gate: reads a gate's saved output as write would and prints the rows it
gives, or why it gives none (exit 1)."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "verify", "lib"), os.path.join(ROOT, "lib", "py")]
import block_def  # noqa: E402
import block_flow  # noqa: E402
import ucrux  # noqa: E402
from ucrux import Fail  # noqa: E402

HEADER = ["quantity", "value", "unit", "source"]
MODES = ("flow", "timing", "drc", "lvs")
CORE_AREA = "finish__design__core__area"
UTILISATION = "finish__design__instance__utilization"
WIRE_LENGTH = "detailedroute__route__wirelength"
DEF_SOURCE = "6_final.def COMPONENTS"
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class ReportError(Exception):
    pass


def flow_corners():
    words = ucrux.tcl_list(ucrux.get("block.flow_corners"))
    return words[0::2]


def fixed_rows():
    """(quantity, unit, source or None when the gate's output decides it) in report order,
    before the per-master instance rows."""
    rows = [("core_area", "um^2", "6_report.json " + CORE_AREA),
            ("utilisation", "%", "6_report.json " + UTILISATION),
            ("wire_length", "um", "5_2_route.json " + WIRE_LENGTH),
            ("route_violations", "violations", "verify/block flow")]
    for c in flow_corners():
        rows += [("setup_slack:" + c, "ns", "verify/block timing"), ("hold_slack:" + c, "ns", "verify/block timing")]
    rows += [("worst_setup_slack", "ns", None), ("worst_hold_slack", "ns", None),
             ("drc_errors", "errors", None), ("lvs", "-", "verify/block lvs"),
             ("instances", "instances", DEF_SOURCE)]
    return rows


# ---------------------------------------------------------------- gate outputs
def verdict(mode, text):
    """The gate's last line, which must be its PASS verdict."""
    lines = [l for l in text.splitlines() if l.strip()]
    last = lines[-1] if lines else ""
    gate = "block-" + mode
    if not last.startswith("VERDICT %s PASS" % gate):
        raise ReportError("verify/block %s did not pass: %s" % (mode, last or "no output"))
    return last


def gate_rows(mode, text):
    """Rows [quantity, value, unit, source] the output TEXT of a passing gate MODE gives."""
    last = verdict(mode, text)
    lines = text.splitlines()
    if mode == "flow":
        found = [m.group(1) for m in (re.match(r"^ROUTE violations (\d+)$", l) for l in lines) if m]
        if len(found) != 1:
            raise ReportError("verify/block flow printed %d `ROUTE violations N` lines, not one" % len(found))
        if int(found[0]) != 0:
            raise ReportError("verify/block flow passed with ROUTE violations %s" % found[0])
        return [["route_violations", found[0], "violations", "verify/block flow"]]
    if mode == "timing":
        figures = {}
        for l in lines:
            if not l.startswith("CORNER "):
                continue
            m = re.match(r"^CORNER (\S+) setup_ns (\S+) hold_ns (\S+)( .*)?$", l)
            if not m:
                raise ReportError("verify/block timing: CORNER line not understood: %r" % l)
            corner, setup, hold = m.group(1), m.group(2), m.group(3)
            if corner not in flow_corners():
                raise ReportError("verify/block timing: corner %s is not in spec block.flow_corners" % corner)
            if corner in figures:
                raise ReportError("verify/block timing: corner %s printed twice" % corner)
            for what, v in (("setup", setup), ("hold", hold)):
                if not NUMBER.match(v) or not math.isfinite(float(v)):
                    raise ReportError("verify/block timing: corner %s %s slack is not a number: %r" % (corner, what, v))
                if float(v) < 0:
                    raise ReportError("verify/block timing passed with a negative %s slack at %s: %s" % (what, corner, v))
            figures[corner] = (setup, hold)
        missing = [c for c in flow_corners() if c not in figures]
        if missing:
            raise ReportError("verify/block timing printed no CORNER line for %s" % " ".join(missing))
        rows = []
        for c in flow_corners():
            rows.append(["setup_slack:" + c, figures[c][0], "ns", "verify/block timing"])
            rows.append(["hold_slack:" + c, figures[c][1], "ns", "verify/block timing"])
        for k, name in ((0, "worst_setup_slack"), (1, "worst_hold_slack")):
            c = least_corner(figures, k)
            rows.append([name, figures[c][k], "ns", "verify/block timing corner " + c])
        return rows
    if mode == "drc":
        m = re.search(r"\b(\d+) errors in (\d+) rule checks\b", last)
        if not m:
            raise ReportError("verify/block drc: its PASS verdict does not say `0 errors in N rule checks`: %s" % last)
        if int(m.group(1)) != 0 or int(m.group(2)) == 0:
            raise ReportError("verify/block drc passed with %s errors in %s rule checks" % m.groups())
        return [["drc_errors", "0", "errors", "verify/block drc %s rule checks" % m.group(2)]]
    if mode == "lvs":
        if not re.search(r"\bnetlists match\b", last, re.I) or re.search(r"(don't|do not|not) match", last, re.I):
            raise ReportError("verify/block lvs: its PASS verdict does not say the netlists match: %s" % last)
        return [["lvs", "match", "-", "verify/block lvs"]]
    raise ReportError("unknown gate %s" % mode)


def least_corner(figures, k):
    """The corner of the least figure K (0 setup, 1 hold); the first in spec order on a tie."""
    best = None
    for c in flow_corners():
        if c in figures and (best is None or float(figures[c][k]) < float(figures[best][k])):
            best = c
    return best


def run_gate(mode, block, work, gates):
    """Runs verify/block MODE; returns its output, which must come with exit 0."""
    cmd = [os.path.join(ROOT, "verify", "block"), mode, "--block", block, "--out", os.path.join(gates, mode)]
    if work:
        cmd += ["--work", work]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(os.path.join(gates, mode + ".out"), "w") as f:
        f.write(text)
    if p.returncode != 0:
        last = [l for l in text.splitlines() if l.strip()][-1:] or ["no output"]
        raise ReportError("verify/block %s exited %d: %s" % (mode, p.returncode, last[0]))
    return text


# ---------------------------------------------------------------- flow figures
def metric(path, key):
    """The one value of KEY in the metrics JSON at PATH (read as the flow gate reads
    it, verify/lib/block_flow.py strict_json), a finite number."""
    try:
        obj = block_flow.strict_json(path)
    except (OSError, Fail) as e:
        raise ReportError("cannot read metrics %s: %s" % (path, e))
    values = obj.get(key, [])
    if len(values) != 1:
        raise ReportError("%s gives metric %s %d times, not once" % (path, key, len(values)))
    v = values[0]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ReportError("%s: metric %s is %r, not a number" % (path, key, v))
    return v


def flow_rows(block, work):
    """Rows from the flow's metrics and final DEF: {quantity: row} and the instance rows."""
    base = lambda kind: os.path.join(work, kind, ucrux.get("block.flow_platform"), block, "base")  # noqa: E731
    report = os.path.join(base("logs"), "6_report.json")
    route = os.path.join(base("logs"), "5_2_route.json")
    area = metric(report, CORE_AREA)
    util = metric(report, UTILISATION)
    wire = metric(route, WIRE_LENGTH)
    if area <= 0 or not 0 < util <= 1 or wire <= 0:
        raise ReportError("flow metrics out of range: core area %r, utilisation %r, wire length %r" % (area, util, wire))
    counts = block_def.read_def(os.path.join(base("results"), "6_final.def")).count_by_master()
    rows = {"core_area": ["core_area", str(area), "um^2", "6_report.json " + CORE_AREA],
            "utilisation": ["utilisation", "%.2f" % (100 * util), "%", "6_report.json " + UTILISATION],
            "wire_length": ["wire_length", str(wire), "um", "5_2_route.json " + WIRE_LENGTH],
            "instances": ["instances", str(sum(counts.values())), "instances", DEF_SOURCE]}
    inst = [["instances:" + m, str(counts[m]), "instances", DEF_SOURCE] for m in sorted(counts)]
    return rows, inst


def build(block, work, outputs):
    """All rows of the report, from the flow in WORK and OUTPUTS {mode: gate output text}."""
    rows, inst = flow_rows(block, work)
    for mode in MODES:
        if mode not in outputs:
            raise ReportError("no output of verify/block %s" % mode)
        for r in gate_rows(mode, outputs[mode]):
            rows[r[0]] = r
    out = [HEADER] + [rows[q] for q, _, _ in fixed_rows()] + inst
    check(out, "report of %s" % block)
    return out


# ---------------------------------------------------------------- the CSV
def check(lines, where):
    """Reads the report's lines strictly; returns its data rows."""
    if not lines or lines[0] != HEADER:
        raise ReportError("%s: header is not %s" % (where, ",".join(HEADER)))
    expected = fixed_rows()
    units = {q: u for q, u, _ in expected}
    sources = {q: s for q, _, s in expected}
    seen, data = {}, []
    for n, r in enumerate(lines[1:], 2):
        bad = "%s: bad row %d: %s" % (where, n, ",".join(r))
        if len(r) != 4:
            raise ReportError(bad)
        q, value, unit, source = r
        kind = "instances" if q.startswith("instances:") and len(q) > len("instances:") else q
        if kind not in units or unit != units[kind] or q in seen:
            raise ReportError(bad + (" (twice)" if q in seen else ""))
        want = DEF_SOURCE if kind == "instances" else sources[kind]
        if want is not None and source != want:
            raise ReportError(bad + " (source is not %s)" % want)
        if kind == "lvs":
            if value != "match":
                raise ReportError(bad)
        elif kind in ("instances", "route_violations", "drc_errors"):
            if not re.match(r"^\d+$", value):
                raise ReportError(bad + " (not a count)")
        elif not NUMBER.match(value) or not math.isfinite(float(value)):
            raise ReportError(bad + " (not a number)")
        elif unit == "ns" and float(value) < 0:
            raise ReportError(bad + " (a negative slack: a report holds passing gates only)")
        seen[q] = r
        data.append(r)
    for q, _, _ in expected:
        if q not in seen:
            raise ReportError("%s: no row %s" % (where, q))
    masters = [r for r in data if r[0].startswith("instances:")]
    if not masters:
        raise ReportError("%s: no instances:<master> row" % where)
    if sum(int(r[1]) for r in masters) != int(seen["instances"][1]):
        raise ReportError("%s: the instances:<master> rows add up to %d, not instances %s"
                          % (where, sum(int(r[1]) for r in masters), seen["instances"][1]))
    if seen["route_violations"][1] != "0" or seen["drc_errors"][1] != "0":
        raise ReportError("%s: route violations %s, DRC errors %s: a report holds passing gates only"
                          % (where, seen["route_violations"][1], seen["drc_errors"][1]))
    if not re.match(r"^verify/block drc [1-9]\d* rule checks$", seen["drc_errors"][3]):
        raise ReportError("%s: drc_errors source %r is not `verify/block drc N rule checks`" % (where, seen["drc_errors"][3]))
    for k, name in ((0, "worst_setup_slack"), (1, "worst_hold_slack")):
        figures = {c: (seen["setup_slack:" + c][1], seen["hold_slack:" + c][1]) for c in flow_corners()}
        c = least_corner(figures, k)
        if seen[name][1:] != [figures[c][k], "ns", "verify/block timing corner " + c]:
            raise ReportError("%s: %s is %s (%s), the least over the corners is %s at %s"
                              % (where, name, seen[name][1], seen[name][3], figures[c][k], c))
    return data


def write_csv(rows, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as f:
        csv.writer(f, lineterminator="\n").writerows(rows)


def read_csv(path):
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f, strict=True))
    except (OSError, csv.Error) as e:
        raise ReportError("cannot read %s: %s" % (path, e))
    return check(lines, path)


def table(rows):
    out = ["| quantity | value | unit | source |", "|---|---|---|---|"]
    out += ["| %s |" % " | ".join(r) for r in rows]
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description="the routed block's report")
    ap.add_argument("mode", choices=["write", "print", "check-gate"])
    ap.add_argument("args", nargs="*", help="check-gate: MODE FILE")
    ap.add_argument("--block")
    ap.add_argument("--out")
    ap.add_argument("--work")
    ap.add_argument("--gates")
    ap.add_argument("--csv")
    a = ap.parse_args()
    try:
        if a.mode == "check-gate":
            if len(a.args) != 2 or a.args[0] not in MODES:
                raise ReportError("check-gate wants MODE FILE, MODE one of %s" % " ".join(MODES))
            with open(a.args[1]) as f:
                text = f.read()
            for r in gate_rows(a.args[0], text):
                print(",".join(r))
            return 0
        if a.args or not a.block:
            raise ReportError("write and print take --block NAME and no other words")
        if a.block not in ucrux.tcl_list(ucrux.get("block.names")):
            raise ReportError("%s is not in spec block.names" % a.block)
        if a.mode == "print":
            print(table(read_csv(a.csv or os.path.join(ROOT, "reports", "blocks", a.block + ".csv"))))
            return 0
        if not a.out:
            raise ReportError("write needs --out")
        work = a.work or os.path.join(ROOT, "build", "blocks", a.block)
        gates = os.path.abspath(a.gates or os.path.join(ROOT, "build", "block_report", a.block))
        os.makedirs(gates, exist_ok=True)
        outputs = {m: run_gate(m, a.block, a.work, gates) for m in MODES}
        write_csv(build(a.block, work, outputs), a.out)
    except (OSError, KeyError, ValueError, Fail, ReportError) as e:
        print("block_report: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

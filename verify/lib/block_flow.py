"""verify/block flow --block NAME [--work DIR] --out DIR

Every stage of the flow completed, and the detailed router left no violation.

Stages: spec block.flow_stages (stage, program). Each stage's log
logs/.../<stage>.log must end as a completed stage's does: the flow runs every
stage's command under TIME_CMD, whose `Elapsed time: ... Peak memory: NKB.` line
comes last, after a `Command exited with non-zero status N` or `Command
terminated by signal N` line when the command failed; after an OpenROAD stage,
scripts/flow.sh (which stops on a failure before this) appends the elapsed-time
table's header and the stage's own row. An OpenROAD stage also writes its metrics
logs/.../<stage>.json, which must parse as a JSON object. The final results
results/.../6_final.{gds,def,v,odb,spef,sdc} must exist and not be empty.

Route violations, from three places that must all be readable, agree and say 0:
  - reports/.../5_route_drc.rpt, the router's report (detailed_route -output_drc):
    empty when there is no violation; otherwise one entry per violation, in the
    form the installed OpenROAD writes its DRC markers (a `violation type:` line,
    a `srcs:` line, optional `comment:` or `congestion information:` lines, a
    `bbox = ( x, y ) - ( x, y ) on Layer L` line); any other line fails;
  - the metric detailedroute__route__drc_errors in logs/.../5_2_route.json (once);
  - the last `Number of violations = N.` line of logs/.../5_2_route.log.
Prints `ROUTE violations N` before the verdict when the three agree."""
import json
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_common as bc  # noqa: E402
import ucrux  # noqa: E402
from ucrux import Fail  # noqa: E402

GATE = "block-flow"
PROGRAMS = ("openroad", "yosys", "klayout")
FINALS = ("gds", "def", "v", "odb", "spef", "sdc")
ROUTE_STAGE = "5_2_route"
ROUTE_REPORT = "5_route_drc.rpt"
ROUTE_METRIC = "detailedroute__route__drc_errors"

# TIME_CMD's format (OpenROAD-flow-scripts scripts/variables.mk) and GNU time's
# failure lines before it.
TIME_LINE = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user \S+ sys \S+ \(\S+%\)\. Peak memory: \d+KB\.$")
FAILED_LINE = re.compile(r"^Command (exited with non-zero status|terminated by signal) ")
# util/genElapsedTime.py's header and row ("%-25s %10s %14s %20s").
TABLE_HEADER = re.compile(r"^Log\s+Elapsed/s\s+Peak Memory/MB\s+sha1sum \.odb \[0:20\)$")
TABLE_ROW = r"^%s\s+\d+\s+\d+\s+\S+$"

NUM = r"\s*(-?\d+(?:\.\d+)?)\s*"
RPT_TYPE = re.compile(r"^\s*violation type: (\S.*)$")
RPT_SRCS = re.compile(r"^\s+srcs:( .*)?$")
RPT_NOTE = re.compile(r"^\s+(comment|congestion information): .*$")
RPT_BBOX = re.compile(r"^\s+bbox = \(%s,%s\) - \(%s,%s\) on Layer \S+$" % (NUM, NUM, NUM, NUM))
LOG_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


def stages():
    words = ucrux.tcl_list(ucrux.get("block.flow_stages"))
    if not words or len(words) % 2:
        raise Fail("spec block.flow_stages is not a list of stage/program pairs")
    pairs = list(zip(words[0::2], words[1::2]))
    for stage, program in pairs:
        if program not in PROGRAMS:
            raise Fail("spec block.flow_stages: stage %s has program %r, not one of %s" % (stage, program, PROGRAMS))
    return pairs


def log_problem(path, stage, program):
    """Why the log at PATH does not end as a completed STAGE does; None if it does."""
    if not os.path.isfile(path):
        return "no log %s" % path
    with open(path, errors="replace") as f:
        lines = [l.rstrip("\r\n") for l in f]
    while lines and not lines[-1].strip():
        lines.pop()
    tail = lines[-3:] if program == "openroad" else lines[-1:]
    if program == "openroad":
        want = [TIME_LINE, TABLE_HEADER, re.compile(TABLE_ROW % re.escape(stage))]
        what = "the TIME_CMD line, the elapsed-time header and the stage's row"
    else:
        want = [TIME_LINE]
        what = "the TIME_CMD line"
    if len(tail) < len(want) or not all(w.match(l) for w, l in zip(want, tail)):
        return "log %s does not end as a completed stage (%s); it ends: %r" % (path, what, lines[-1] if lines else "")
    before = lines[-len(want) - 1] if len(lines) > len(want) else ""
    if FAILED_LINE.match(before):
        return "log %s: the stage's command failed: %s" % (path, before)
    return None


def strict_json(path):
    """The JSON object at PATH as {key: [values...]} (a repeated key keeps every value)."""
    def pairs(items):
        out = {}
        for k, v in items:
            out.setdefault(k, []).append(v)
        return out

    def no_constant(word):
        raise ValueError("%s is not JSON" % word)

    with open(path) as f:
        text = f.read()
    try:
        obj = json.loads(text, object_pairs_hook=pairs, parse_constant=no_constant)
    except ValueError as e:
        raise Fail("%s does not parse as JSON: %s" % (path, e))
    if not isinstance(obj, dict):
        raise Fail("%s is not a JSON object" % path)
    return obj


def report_count(path):
    """Entries of the router's DRC report at PATH; Fail on a line out of its form."""
    if not os.path.isfile(path):
        raise Fail("no route report %s" % path)
    with open(path, errors="replace") as f:
        lines = [l.rstrip("\r\n") for l in f]
    count, state = 0, "type"  # expecting: type | srcs | bbox (or a note)
    for n, line in enumerate(lines, 1):
        if state == "type":
            if not line.strip():
                continue
            if not RPT_TYPE.match(line):
                raise Fail("%s line %d not understood (expected `violation type:`): %r" % (path, n, line))
            state = "srcs"
        elif state == "srcs":
            if not RPT_SRCS.match(line):
                raise Fail("%s line %d not understood (expected `srcs:`): %r" % (path, n, line))
            state = "bbox"
        elif RPT_NOTE.match(line):
            continue
        elif RPT_BBOX.match(line):
            count, state = count + 1, "type"
        else:
            raise Fail("%s line %d not understood (expected `bbox = ( x, y ) - ( x, y ) on Layer L`): %r" % (path, n, line))
    if state != "type":
        raise Fail("%s ends inside a violation entry" % path)
    return count


def metric_count(path):
    if not os.path.isfile(path):
        raise Fail("no route metrics %s" % path)
    values = strict_json(path).get(ROUTE_METRIC)
    if values is None:
        raise Fail("%s has no metric %s" % (path, ROUTE_METRIC))
    if len(values) != 1:
        raise Fail("%s gives metric %s %d times: %s" % (path, ROUTE_METRIC, len(values), values))
    v = values[0]
    if isinstance(v, bool) or not isinstance(v, int) or v < 0:
        raise Fail("%s: metric %s is %r, not a count" % (path, ROUTE_METRIC, v))
    return v


def log_count(path):
    if not os.path.isfile(path):
        raise Fail("no route log %s" % path)
    last = None
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\r\n")
            if "Number of violations" in line:
                m = LOG_COUNT.match(line)
                if not m:
                    raise Fail("%s line %d not understood: %r" % (path, n, line))
                last = int(m.group(1))
    if last is None:
        raise Fail("%s has no `Number of violations = N.` line" % path)
    return last


def body():
    args = bc.parser("every flow stage completed; no detailed-route violation").parse_args()
    bc.block_name(args)
    ucrux.make_rundir(args.out)
    logs = bc.flow_dir(args, "logs")
    problems = []
    pairs = stages()
    for stage, program in pairs:
        p = log_problem(os.path.join(logs, stage + ".log"), stage, program)
        if p is None and program == "openroad":
            j = os.path.join(logs, stage + ".json")
            if not os.path.isfile(j):
                p = "no metrics %s" % j
            else:
                try:
                    strict_json(j)
                except Fail as e:
                    p = str(e)
        print("STAGE %s %s %s" % (stage, program, "completed" if p is None else "FAIL"))
        if p:
            problems.append(p)
    for ext in FINALS:
        try:
            bc.final(args, ext)
        except Fail as e:
            problems.append(str(e))
    counts = {}
    for what, read, path in (("report", report_count, os.path.join(bc.flow_dir(args, "reports"), ROUTE_REPORT)),
                             ("metric", metric_count, os.path.join(logs, ROUTE_STAGE + ".json")),
                             ("log", log_count, os.path.join(logs, ROUTE_STAGE + ".log"))):
        try:
            counts[what] = read(path)
            print("ROUTE %s %d (%s)" % (what, counts[what], path))
        except Fail as e:
            problems.append(str(e))
    if len(counts) == 3:
        if len(set(counts.values())) != 1:
            problems.append("route violation counts disagree: report %(report)d, metric %(metric)d, log %(log)d" % counts)
        else:
            n = counts["report"]
            print("ROUTE violations %d" % n)
            if n:
                problems.append("%d detailed-route violations" % n)
    if problems:
        raise Fail("; ".join(problems))
    return "%d stages completed, final results present, 0 route violations (report, %s, log agree)" % (
        len(pairs), ROUTE_METRIC)


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, body))

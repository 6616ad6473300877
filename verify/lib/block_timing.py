"""verify/block timing --block NAME [--work DIR] --out DIR [--sdc F] [--lib CORNER=FILE ...]

OpenSTA (`sta` on PATH) times the routed block at every flow corner of spec
block.flow_corners and fails on any negative setup, hold, max-transition,
max-capacitance or min-pulse-width slack.

What the flow read is checked first (block_ran.liberty_reads): in synthesis (Yosys) the
platform's stdcell Liberty and cells/<liberty.library>_<tag>.lib of spec
block.synth_corner, nothing else; at each flow corner of the OpenROAD stages the
platform's stdcell Liberty of that corner and cells/<liberty.library>_<tag>.lib. OpenSTA
then reads, per corner, that platform file and the committed library file (--lib
CORNER=FILE reads FILE instead of the library's file at flow corner CORNER), the flow's
results/.../6_final.v and, at every corner, its one 6_final.spef (the flow's one RC set,
spec block.rc_corners), the SDC (default blocks/NAME/constraint.sdc; --sdc a copy), and
sets every clock propagated (the netlist is past CTS).

Per corner, report_checks lists the worst path to every endpoint (-endpoint_path_count 1),
for max (setup) and min (hold) delays, in every path group: a flop's setup or hold, a
latch's D check, the asynchronous group's recovery (a setup term) and removal (a hold
term), output delays. A latch's D check in OpenSTA has slack 0 while it borrows time from
the latch's transparent phase; the setup slack counted for it is OpenSTA's slack plus the
borrow still left (max time borrow - actual time borrow from its Time Borrowing
Information), i.e. the margin to the latch's closing edge; past that limit the two are
equal and negative. A latch check with no borrow (data before the opening edge) counts
OpenSTA's slack to the opening edge, which is less than its margin to the closing edge. A path through a latch (from its D, with the time it was given) to a
flop is a setup path of its own. The worst setup and the worst hold slack of each corner
are the least over these paths.

Pin limits, per corner (report_check_types -max_slew, -max_capacitance,
-min_pulse_width, every pin listed up to spec block_limits.pin_limit, read with
block_limits.digits decimals in OpenSTA's ns and pF, which report_units must show): the
limit at a pin is the one OpenSTA applies, the tighter of the SDC's set_max_transition /
set_max_capacitance and the Liberty's pin limit (or its library default, for outputs);
the pulse width is the Liberty's min_pulse_width at each register's clock pin (the
latches' GATE, the flops' clock). Each kind's worst (least) slack over all pins, and over
each pin of the library's cells (spec cells.names), is printed; one line per corner
`LIMITS <corner> slew_slack_ns X cap_slack_pf Y mpw_slack_ns Z slew_pin P cap_pin P
mpw_pin P` follows the CORNER lines. A kind that checked no pin, a pin of a library cell
without a slew check (an output without a capacitance check), a register clock pin
without a pulse-width check, a list at the count limit, a slack that is not its limit
less its figure (its actual less its required width) within the printed rounding, or a
line of these reports that does not read as their header or a row, fails.

Fails on: a negative slack (naming corner, term and path; for a pin limit corner, kind
and pin), a corner with no setup or no
hold path, a path group at the count limit (spec block_timing.path_limit), any OpenSTA
warning or error, an sta line where a number is expected that does not read as one, an
unannotated driver on a net (the SPEF does not cover the netlist), sta missing, a missing
result, SDC or Liberty file."""
import argparse
import os
import re
import shutil
import subprocess
import sys

import block_common
import block_ran
import ucrux
from ucrux import Fail

GATE = "block-timing"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
BORROW = re.compile(r"^(max|actual) time borrow\s+(\S+)\s*$")
POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)(?:\s+(\(.*\)))?\s*$")
FIELD = re.compile(r"^(Path Group|Path Type|Corner): (\S+)\s*$")
TERM = {"max": "setup", "min": "hold"}
# Pin limit checks: (kind, report_check_types flag, unit, OpenSTA's words for the value).
LIMIT_KINDS = (
    ("max-transition", "-max_slew", "ns", "slew"),
    ("max-capacitance", "-max_capacitance", "pF", "cap"),
    ("min-pulse-width", "-min_pulse_width", "ns", "actual"),
)
LIMIT_HEAD = {  # the report's title and header lines, in order, before its rows
    "max-transition": ["max slew", r"Pin\s+Limit\s+Slew\s+Slack"],
    "max-capacitance": ["max capacitance", r"Pin\s+Limit\s+Cap\s+Slack"],
    "min-pulse-width": [r"Required\s+Actual", r"Pin\s+Width\s+Width\s+Slack"],
}
LIMIT_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
MPW_ROW = re.compile(r"^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
LIMIT_LINE = {"max-transition": "slew_slack_ns", "max-capacitance": "cap_slack_pf", "min-pulse-width": "mpw_slack_ns"}
LIMIT_PIN = {"max-transition": "slew_pin", "max-capacitance": "cap_pin", "min-pulse-width": "mpw_pin"}


def tcl_word(s):
    if re.search(r"[{}\\\s]", s):
        raise Fail("path not usable in an OpenSTA script: %r" % s)
    return "{%s}" % s


def sta_script(name, corners, libs, netlist, spef, sdc, limit, lib_cells, pin_limit, digits):
    """The OpenSTA script: each step caught and printed as one UCRUX-ERROR line; each
    report between UCRUX-BEGIN/UCRUX-END markers."""
    lines = [
        "# written by verify/lib/block_timing.py",
        "proc ucx_step {what script} {",
        "    if {[catch {uplevel #0 $script} err]} {",
        "        puts \"UCRUX-ERROR $what: [string map {\\n { }} $err]\"",
        "        exit 1",
        "    }",
        "}",
        "ucx_step define_corners {define_corners %s}" % " ".join(corners),
    ]
    for c in corners:
        for f in libs[c]:
            lines.append("ucx_step {read_liberty %s} {read_liberty -corner %s %s}" % (c, c, tcl_word(f)))
    lines += [
        "ucx_step read_verilog {read_verilog %s}" % tcl_word(netlist),
        "ucx_step link_design {link_design %s}" % name,
    ]
    for c in corners:
        lines.append("ucx_step {read_spef %s} {read_spef -corner %s %s}" % (c, c, tcl_word(spef)))
    lines += [
        "ucx_step read_sdc {read_sdc %s}" % tcl_word(sdc),
        "ucx_step set_propagated_clock {set_propagated_clock [all_clocks]}",
        # A driver without parasitics is timed without its wire: only a pin with no net may lack them.
        "ucx_step unannotated {",
        "    set text [sta::with_output_to_variable out {report_parasitic_annotation -report_unannotated}]",
        "}",
        "foreach line [split $out \\n] {",
        "    set p [string trim $line]",
        "    if {$p eq {} || [string match {Found *} $p]} continue",
        "    set pin [get_pins -quiet $p]",
        "    if {[llength $pin] != 1} { puts \"UCRUX-ERROR unannotated: not a pin: $p\"; exit 1 }",
        "    if {[$pin net] ne {NULL}} { puts \"UCRUX-UNANNOTATED $p\" }",
        "}",
        # The latches' outputs: paths through a latch are listed even where another path
        # is an endpoint's worst.
        "ucx_step latches {set latch_q [all_registers -level_sensitive -output_pins]}",
        "puts \"UCRUX-LATCHES [llength [all_registers -level_sensitive -cells]]\"",
        # What the limit reports are read in, and the pins each must have checked.
        "puts {UCRUX-BEGIN units}",
        "ucx_step report_units report_units",
        "puts {UCRUX-END units}",
        "ucx_step libpins {",
        "    foreach name {%s} {" % " ".join(tcl_word(c) for c in lib_cells),
        "        foreach inst [get_cells -quiet -filter \"ref_name == $name\" *] {",
        "            foreach p [get_pins -of_objects $inst] {",
        "                puts \"UCRUX-LIBPIN $name [get_full_name $p] [get_property $p direction]\"",
        "            }",
        "        }",
        "    }",
        "}",
        "ucx_step clockpins {foreach p [all_registers -clock_pins] { puts \"UCRUX-CLOCKPIN [get_full_name $p]\" }}",
    ]
    for c in corners:
        for kind, flag, _, _ in LIMIT_KINDS:
            check = "report_check_types -scenes %s %s -max_count %d -digits %d -no_line_splits" % (c, flag, pin_limit, digits)
            lines += [
                "puts {UCRUX-BEGIN %s limit %s}" % (c, kind),
                "ucx_step {report_check_types %s %s} {%s}" % (c, kind, check),
                "puts {UCRUX-END %s limit %s}" % (c, kind),
            ]
    for c in corners:
        for pd in ("max", "min"):
            for part, through in (("all", ""), ("latch", " -through $latch_q")):
                check = ("report_checks -scenes %s -path_delay %s%s -format full -digits 4 -group_path_count %d "
                         "-endpoint_path_count 1" % (c, pd, through, limit))
                if through:
                    check = "if {[llength $latch_q]} {%s}" % check
                lines += [
                    "puts {UCRUX-BEGIN %s %s %s}" % (c, pd, part),
                    "ucx_step {report_checks %s %s %s} {%s}" % (c, pd, part, check),
                    "puts {UCRUX-END %s %s %s}" % (c, pd, part),
                ]
    lines.append("puts UCRUX-DONE")
    return "\n".join(lines) + "\n"


def number(word, what, line):
    try:
        return ucrux.finite_number(word, what)
    except Fail:
        raise Fail("sta line where %s is expected does not read as a number: %r" % (what, line.strip()))


class Path:
    def __init__(self):
        self.start = self.end = self.start_kind = self.end_kind = None
        self.group = self.type = self.corner = None
        self.slack = None
        self.borrow = {}
        self.borrowing = False  # the path shows time borrowed from, or given to, its endpoint

    @property
    def latch_check(self):
        return self.end_kind is not None and "level-sensitive latch" in self.end_kind

    @property
    def through_latch(self):
        return self.start_kind is not None and "level-sensitive latch" in self.start_kind

    def counted(self):
        """The slack counted: for a latch D check, OpenSTA's plus the borrow left."""
        if self.latch_check and self.type == "max" and self.borrow:
            return self.slack + self.borrow["max"] - self.borrow["actual"]
        return self.slack

    def kind(self):
        if self.latch_check:
            return "latch-check"
        if self.through_latch:
            return "through-latch"
        return self.group

    def text(self):
        return "%s -> %s" % (self.start, self.end)


def parse_section(lines, corner, pd):
    """Paths of one report_checks section; every path must give its points, group,
    type, corner and a slack that reads as a number."""
    paths, p, pending = [], None, None
    for line in lines:
        s = line.strip()
        if line.startswith("Startpoint:"):
            if p is not None:
                paths.append(p)
            p = Path()
        if p is None:
            if s and s != "No paths found.":
                raise Fail("unparsed sta line before the first path (%s %s): %r" % (corner, pd, s))
            continue
        m = POINT.match(line)
        if m:
            attr = "start" if m.group(1) == "Startpoint" else "end"
            setattr(p, attr, m.group(2))
            setattr(p, attr + "_kind", m.group(3))
            pending = attr if m.group(3) is None else None
            continue
        if pending and s.startswith("("):
            setattr(p, pending + "_kind", s)
            pending = None
            continue
        pending = None
        m = FIELD.match(line)
        if m:
            setattr(p, {"Path Group": "group", "Path Type": "type", "Corner": "corner"}[m.group(1)], m.group(2))
            continue
        if "slack" in s:
            m = SLACK.match(line)
            if not m:
                raise Fail("unparsed sta slack line (%s %s): %r" % (corner, pd, s))
            if p.slack is not None:
                raise Fail("two slack lines in one path (%s %s, %s)" % (corner, pd, p.text()))
            p.slack = number(m.group(1), "a slack", line)
            if (m.group(2) == "VIOLATED") != (p.slack < 0):
                raise Fail("sta slack line says %s for %s ns (%s %s)" % (m.group(2), m.group(1), corner, pd))
            continue
        if s.endswith(("time borrowed from endpoint", "time given to endpoint")):
            p.borrowing = True
        if s.startswith(("max time borrow", "actual time borrow")):
            m = BORROW.match(s)
            if not m:
                raise Fail("unparsed sta time-borrow line (%s %s): %r" % (corner, pd, s))
            p.borrow[m.group(1)] = number(m.group(2), m.group(1) + " time borrow", line)
    if p is not None:
        paths.append(p)
    for p in paths:
        missing = [a for a in ("start", "end", "group", "type", "corner", "slack") if getattr(p, a) is None]
        if missing:
            raise Fail("sta path without %s (%s %s, %s)" % (", ".join(missing), corner, pd, p.text()))
        if p.type != pd or p.corner != corner:
            raise Fail("sta path of %s %s in the %s %s report (%s)" % (p.corner, p.type, corner, pd, p.text()))
        if p.borrow and sorted(p.borrow) != ["actual", "max"]:
            raise Fail("sta time-borrow section without both max and actual (%s %s, %s)" % (corner, pd, p.text()))
        if p.borrowing and p.latch_check and pd == "max" and not p.borrow:
            raise Fail("sta latch check with time borrowed but no time-borrow section (%s %s, %s)" % (corner, pd, p.text()))
    return paths


class LimitRow:
    """One pin of a report_check_types list: LIMIT is the limit (max transition, max
    capacitance) or the required width, VALUE the slew, load or actual width."""

    def __init__(self, kind, pin, sense, limit, value, slack, violated):
        self.kind, self.pin, self.sense = kind, pin, sense
        self.limit, self.value, self.slack, self.violated = limit, value, slack, violated

    @property
    def negative(self):
        return self.violated or self.slack < 0

    def text(self):
        word = [w for k, _, _, w in LIMIT_KINDS if k == self.kind][0]
        where = self.pin + (" " + self.sense if self.sense else "")
        if self.kind == "min-pulse-width":
            return "%s (required %.6f, actual %.6f)" % (where, self.limit, self.value)
        return "%s (limit %.6f, %s %.6f)" % (where, self.limit, word, self.value)


def parse_limits(lines, corner, kind, digits):
    """The rows of one report_check_types section, read strictly: its title and header
    lines in order, a dash line, then rows only; every number must read as one, the slack
    must be the limit less the figure (the actual less the required width) within the
    printed rounding, MET/VIOLATED must agree with its sign and no pin may repeat."""
    head, rows, seen, dashes = list(LIMIT_HEAD[kind]), [], set(), False
    tol = 2.0 * 10 ** -digits
    where = "(%s %s)" % (corner, kind)
    for line in lines:
        s = line.strip()
        if not s:
            continue
        if head:
            if not re.match("^%s$" % head[0], s):
                raise Fail("unparsed sta line where the %s report's header is expected %s: %r" % (kind, where, s))
            head.pop(0)
            continue
        if not dashes:
            if not re.match(r"^-+$", s):
                raise Fail("unparsed sta line where the %s report's dash line is expected %s: %r" % (kind, where, s))
            dashes = True
            continue
        if kind == "min-pulse-width":
            m = MPW_ROW.match(s)
            if not m:
                raise Fail("unparsed sta %s line %s: %r" % (kind, where, s))
            pin, sense, limit, value, slack, state = m.groups()
        else:
            m = LIMIT_ROW.match(s)
            if not m:
                raise Fail("unparsed sta %s line %s: %r" % (kind, where, s))
            pin, limit, value, slack, state = m.groups()
            sense = None
        what = {"max-transition": "a slew", "max-capacitance": "a capacitance", "min-pulse-width": "a pulse width"}[kind]
        limit, value, slack = [number(w, what + " " + n, s) for w, n in ((limit, "limit"), (value, "figure"), (slack, "slack"))]
        row = LimitRow(kind, pin, sense, limit, value, slack, state == "VIOLATED")
        expect = value - limit if kind == "min-pulse-width" else limit - value
        if abs(slack - expect) > tol:
            raise Fail("sta %s line %s: slack %s is not %s %s: %r"
                       % (kind, where, slack, "actual less required" if sense else "limit less figure", expect, s))
        if (state == "VIOLATED" and slack > 0) or (state == "MET" and slack < 0):
            raise Fail("sta %s line %s says %s for slack %s: %r" % (kind, where, state, slack, s))
        key = (pin, sense)
        if key in seen:
            raise Fail("sta %s report lists %s twice %s" % (kind, pin, where))
        seen.add(key)
        rows.append(row)
    if (head and len(head) != len(LIMIT_HEAD[kind])) or (not head and not dashes):
        raise Fail("sta %s report %s stops inside its header" % (kind, where))
    return rows


def least(rows):
    """The row of least slack (the worst); None for no row."""
    best = None
    for r in rows:
        if best is None or r.slack < best.slack:
            best = r
    return best


def judge_limits(corner, kind, rows, must, pin_limit):
    """Problems of one corner's rows of one kind: none checked, a pin of MUST (the pins
    this kind must check) without a row, the count at the limit (undecided), a negative
    slack (naming corner, kind and the worst pin)."""
    problems = []
    if not rows:
        return ["corner %s: %s checked no pin" % (corner, kind)]
    if len(rows) >= pin_limit:
        problems.append("corner %s %s: %d pins reached the count limit %d (spec block_limits.pin_limit); "
                        "its worst pins may be unlisted" % (corner, kind, len(rows), pin_limit))
    checked = {r.pin for r in rows}
    missing = [p for p in must if p not in checked]
    if missing:
        problems.append("corner %s %s: no check at %d of the %d pins it must check: %s"
                        % (corner, kind, len(missing), len(must), " ".join(sorted(missing))))
    negative = [r for r in rows if r.negative]
    if negative:
        w = least(rows)
        unit = [u for k, _, u, _ in LIMIT_KINDS if k == kind][0]
        problems.append("corner %s %s %.6f %s: %s, %d pins negative" % (corner, kind, w.slack, unit, w.text(), len(negative)))
    return problems


def parse_units(lines):
    """OpenSTA's report_units: the limit reports must read in ns and pF."""
    units = {}
    for line in lines:
        words = line.split()
        if len(words) == 2:
            units[words[0]] = words[1]
        elif words:
            raise Fail("unparsed sta report_units line: %r" % line.strip())
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise Fail("OpenSTA's units are time %s, capacitance %s; the gate reads ns and pF"
                   % (units.get("time"), units.get("capacitance")))


def parse_output(text, corners):
    """{(corner, max|min, all|latch): [Path]}, the latch count, the unannotated pins and
    {"limits": {(corner, kind): [LimitRow]}, "libpins": [(cell, pin, direction)],
    "clockpins": [pin], "units": [line]}; any line outside the markers but a blank one
    fails, and so does any OpenSTA warning or error."""
    extra = {"libpins": [], "clockpins": []}
    sections, unannotated, latches, cur, done = {}, [], None, None, False
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"^(Warning|Error)\b", s) or s.startswith("UCRUX-ERROR"):
            raise Fail("OpenSTA: %s" % s)
        if s.startswith("UCRUX-BEGIN "):
            cur = tuple(s.split()[1:])
            sections[cur] = []
        elif s.startswith("UCRUX-END "):
            if cur is None or tuple(s.split()[1:]) != cur:
                raise Fail("OpenSTA output out of order at %r" % s)
            cur = None
        elif s.startswith("UCRUX-UNANNOTATED "):
            unannotated.append(s.split(None, 1)[1])
        elif s.startswith("UCRUX-LIBPIN "):
            words = s.split()
            if len(words) != 4:
                raise Fail("unparsed sta line: %r" % s)
            extra["libpins"].append(tuple(words[1:]))
        elif s.startswith("UCRUX-CLOCKPIN "):
            words = s.split()
            if len(words) != 2:
                raise Fail("unparsed sta line: %r" % s)
            extra["clockpins"].append(words[1])
        elif s.startswith("UCRUX-LATCHES "):
            latches = int(number(s.split(None, 1)[1], "a latch count", s))
        elif s == "UCRUX-DONE":
            done = True
        elif cur is not None:
            sections[cur].append(line)
        elif s:
            raise Fail("unparsed sta line: %r" % s)
    if not done or cur is not None or latches is None:
        raise Fail("OpenSTA stopped before the end of its script")
    out = {}
    for c in corners:
        for pd in ("max", "min"):
            for part in ("all", "latch"):
                if (c, pd, part) not in sections:
                    raise Fail("OpenSTA printed no %s report (%s) at corner %s" % (pd, part, c))
                out[(c, pd, part)] = parse_section(sections[(c, pd, part)], c, pd)
    if ("units",) not in sections:
        raise Fail("OpenSTA printed no report_units")
    parse_units(sections[("units",)])
    digits = int(ucrux.get("block_limits.digits"))
    extra["limits"] = {}
    for c in corners:
        for kind, _, _, _ in LIMIT_KINDS:
            if (c, "limit", kind) not in sections:
                raise Fail("OpenSTA printed no %s report at corner %s" % (kind, c))
            extra["limits"][(c, kind)] = parse_limits(sections[(c, "limit", kind)], c, kind, digits)
    return out, latches, unannotated, extra


def worst(paths):
    """The path of least counted slack (the worst); None for no path."""
    best = None
    for p in paths:
        if best is None or p.counted() < best.counted():
            best = p
    return best


def worst_corner(rows):
    """(corner, slack) of least slack among ROWS [(corner, slack)]."""
    least = None
    for row in rows:
        if least is None or row[1] < least[1]:
            least = row
    return least


def lib_overrides(items, corners):
    out = {}
    for item in items or []:
        corner, sep, path = item.partition("=")
        if not sep or corner not in corners or not path:
            raise Fail("--lib %s: expected CORNER=FILE with CORNER one of %s" % (item, " ".join(corners)))
        if corner in out:
            raise Fail("--lib given twice for corner %s" % corner)
        out[corner] = os.path.abspath(path)
    return out


def body(argv):
    p = block_common.parser("OpenSTA at every flow corner of the routed block: no setup or hold violation")
    p.add_argument("--sdc", help="SDC to time with (default blocks/NAME/constraint.sdc)")
    p.add_argument("--lib", action="append", metavar="CORNER=FILE",
                   help="read FILE as the library's Liberty at flow corner CORNER")
    args = p.parse_args(argv)
    name = block_common.block_name(args)
    out = ucrux.make_rundir(args.out)
    lines = []

    def report(text):
        print(text)
        lines.append(text)

    corners = [fc for fc, _, _ in block_ran.flow_corners()]
    override = lib_overrides(args.lib, corners)
    read = block_ran.liberty_reads(args, report)
    libs = {}
    for fc, _, tag in block_ran.flow_corners():
        kit = read[fc][0]
        lib = override.get(fc, block_ran.library_liberty(tag))
        for f in (kit, lib):
            if not os.path.isfile(f) or os.path.getsize(f) == 0:
                raise Fail("corner %s: Liberty file missing or empty: %s" % (fc, f))
        libs[fc] = [kit, lib]
        if fc in override:
            report("corner %s: the library's Liberty read from %s (--lib)" % (fc, lib))
    netlist = block_common.final(args, "v")
    spef = block_common.final(args, "spef")
    sdc = os.path.abspath(args.sdc) if args.sdc else os.path.join(ucrux.ROOT, "blocks", name, "constraint.sdc")
    if not os.path.isfile(sdc) or os.path.getsize(sdc) == 0:
        raise Fail("SDC missing or empty: %s" % sdc)
    report("OpenSTA: %s, %s (every corner), %s" % (netlist, spef, sdc))

    sta = shutil.which("sta")
    if not sta:
        raise Fail("missing tool: sta (OpenSTA) is not on PATH")
    limit = int(ucrux.get("block_timing.path_limit"))
    pin_limit = int(ucrux.get("block_limits.pin_limit"))
    digits = int(ucrux.get("block_limits.digits"))
    lib_cells = ucrux.tcl_list(ucrux.get("cells.names"))
    script = os.path.join(out, "timing.tcl")
    with open(script, "w") as f:
        f.write(sta_script(name, corners, libs, netlist, spef, sdc, limit, lib_cells, pin_limit, digits))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", script], cwd=out,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out, "sta.log"), "w") as f:
        f.write(run.stdout)
    sections, latches, unannotated, found = parse_output(run.stdout, corners)
    if run.returncode != 0:
        raise Fail("OpenSTA exited with code %d (%s)" % (run.returncode, os.path.join(out, "sta.log")))
    if unannotated:
        raise Fail("the SPEF gives no parasitics for %d connected drivers: %s" % (len(unannotated), " ".join(unannotated)))
    report("OpenSTA: %d latches (level-sensitive registers)" % latches)
    problems, machine = [], []
    rows = {"setup": [], "hold": [], "max-transition": [], "max-capacitance": [], "min-pulse-width": []}
    for c in corners:
        worst_of = {}
        for pd in ("max", "min"):
            term = TERM[pd]
            every, through = sections[(c, pd, "all")], sections[(c, pd, "latch")]
            for part, paths in (("all", every), ("through-latch", through)):
                counts = {}
                for path in paths:
                    counts[path.group] = counts.get(path.group, 0) + 1
                for g, n in sorted(counts.items()):
                    if n >= limit:
                        problems.append("corner %s %s: path group %s (%s) reached the count limit %d (spec "
                                        "block_timing.path_limit); its worst endpoints may be unlisted"
                                        % (c, term, g, part, limit))
            # Kinds: each endpoint's worst path by its check, and every path through a latch.
            kinds = {}
            for path in every:
                if not path.through_latch:
                    kinds.setdefault(path.kind(), []).append(path)
            if through:
                kinds["through-latch"] = through
            for k in sorted(kinds):
                w = worst(kinds[k])
                extra = ""
                if k == "latch-check" and pd == "max" and w.borrow:
                    extra = " (OpenSTA slack %.4f, borrow %.4f of %.4f)" % (w.slack, w.borrow["actual"], w.borrow["max"])
                report("corner %s %s %s: %d paths, worst %.4f ns %s%s"
                       % (c, term, k, len(kinds[k]), w.counted(), w.text(), extra))
            paths = every + through
            if not paths:
                problems.append("corner %s: no checked %s paths" % (c, term))
                continue
            if latches:
                for k in (["latch-check", "through-latch"] if pd == "max" else ["latch-check"]):
                    if k not in kinds:
                        problems.append("corner %s: the design has %d latches but no %s %s path" % (c, latches, term, k))
            w = worst(paths)
            worst_of[term] = w
            rows[term].append((c, w.counted()))
            # Paths through a latch are listed twice (the endpoint's worst, the latch's list).
            negative = {(x.text(), x.kind()) for x in paths if x.counted() < 0}
            if negative:
                problems.append("corner %s %s %.4f ns: %s (%s), %d paths negative"
                                % (c, term, w.counted(), w.text(), w.kind(), len(negative)))
        if len(worst_of) == 2:
            s, h = worst_of["setup"], worst_of["hold"]
            machine.append("CORNER %s setup_ns %.4f hold_ns %.4f setup_path %s hold_path %s"
                           % (c, s.counted(), h.counted(), s.text(), h.text()))
    problems += limit_checks(corners, found, latches, pin_limit, report, machine, rows)
    for m in machine:
        report(m)
    with open(os.path.join(out, "report.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    if problems:
        raise Fail("; ".join(problems))
    ws, wh = worst_corner(rows["setup"]), worst_corner(rows["hold"])
    wt, wc, wp = [worst_corner(rows[k]) for k, _, _, _ in LIMIT_KINDS]
    return ("%d corners, no setup, hold, max-transition, max-capacitance or min-pulse-width violation; worst setup "
            "%.4f ns (%s), worst hold %.4f ns (%s), worst slew slack %.6f ns (%s), cap slack %.6f pF (%s), "
            "pulse-width slack %.6f ns (%s)"
            % (len(corners), ws[1], ws[0], wh[1], wh[0], wt[1], wt[0], wc[1], wc[0], wp[1], wp[0]))


def limit_checks(corners, extra, latches, pin_limit, report, machine, rows):
    """Judges the max-transition, max-capacitance and min-pulse-width rows of every
    corner; prints each kind's worst pin over all pins and over each pin of the library's
    cells, appends one LIMITS line per corner to MACHINE and each corner's worst slack to
    ROWS[kind]; returns the problems. A pin of a library cell (not internal) must have a
    slew check, its outputs a capacitance check, every register's clock pin (the latches'
    GATE, the flops' clock) a pulse-width check."""
    libpins = {pin: (cell, direction) for cell, pin, direction in extra["libpins"]}
    if latches and not libpins:
        return ["the design has %d latches but OpenSTA lists no pin of the library's cells" % latches]
    clockpins = extra["clockpins"]
    if latches and len(clockpins) < latches:
        return ["the design has %d latches but OpenSTA lists %d register clock pins" % (latches, len(clockpins))]
    must = {
        "max-transition": [p for p, (_, d) in libpins.items() if d != "internal"],
        "max-capacitance": [p for p, (_, d) in libpins.items() if d in ("output", "bidirect")],
        "min-pulse-width": clockpins,
    }
    problems = []
    for c in corners:
        worst_of = {}
        for kind, _, unit, _ in LIMIT_KINDS:
            got = extra["limits"][(c, kind)]
            problems += judge_limits(c, kind, got, must[kind], pin_limit)
            w = least(got)
            if w is None:
                continue
            worst_of[kind] = w
            rows[kind].append((c, w.slack))
            report("corner %s %s: %d pins, worst slack %.6f %s at %s" % (c, kind, len(got), w.slack, unit, w.text()))
            by_pin = {}
            for r in got:
                if r.pin in libpins and libpins[r.pin][1] != "internal":
                    by_pin.setdefault("%s/%s" % (libpins[r.pin][0], r.pin.rsplit("/", 1)[-1]), []).append(r)
            for name in sorted(by_pin):
                lw = least(by_pin[name])
                report("corner %s %s %s: %d pins, worst slack %.6f %s at %s"
                       % (c, kind, name, len(by_pin[name]), lw.slack, unit, lw.text()))
        if len(worst_of) == len(LIMIT_KINDS):
            machine.append("LIMITS %s %s" % (c, " ".join(
                "%s %.6f" % (LIMIT_LINE[k], worst_of[k].slack) for k, _, _, _ in LIMIT_KINDS)) + " " + " ".join(
                "%s %s" % (LIMIT_PIN[k], worst_of[k].pin) for k, _, _, _ in LIMIT_KINDS))
    return problems


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, lambda: body(sys.argv[1:])))

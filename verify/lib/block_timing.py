"""verify/block timing --block NAME [--work DIR] --out DIR [--sdc F] [--lib CORNER=FILE ...]

OpenSTA (`sta` on PATH) times the routed block at every flow corner of spec
block.flow_corners and fails on any negative setup or hold slack.

What the flow read is checked first (block_ran.liberty_reads): at each flow corner the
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

Fails on: a negative slack (naming corner, term and path), a corner with no setup or no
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


def tcl_word(s):
    if re.search(r"[{}\\\s]", s):
        raise Fail("path not usable in an OpenSTA script: %r" % s)
    return "{%s}" % s


def sta_script(name, corners, libs, netlist, spef, sdc, limit):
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


def parse_output(text, corners):
    """{(corner, max|min, all|latch): [Path]}, the latch count and the unannotated pins;
    any line outside the markers but a blank one fails, and so does any OpenSTA warning
    or error."""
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
    return out, latches, unannotated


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
    script = os.path.join(out, "timing.tcl")
    with open(script, "w") as f:
        f.write(sta_script(name, corners, libs, netlist, spef, sdc, limit))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", script], cwd=out,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out, "sta.log"), "w") as f:
        f.write(run.stdout)
    sections, latches, unannotated = parse_output(run.stdout, corners)
    if run.returncode != 0:
        raise Fail("OpenSTA exited with code %d (%s)" % (run.returncode, os.path.join(out, "sta.log")))
    if unannotated:
        raise Fail("the SPEF gives no parasitics for %d connected drivers: %s" % (len(unannotated), " ".join(unannotated)))
    report("OpenSTA: %d latches (level-sensitive registers)" % latches)
    problems, machine = [], []
    rows = {"setup": [], "hold": []}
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
    for m in machine:
        report(m)
    with open(os.path.join(out, "report.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    if problems:
        raise Fail("; ".join(problems))
    ws, wh = worst_corner(rows["setup"]), worst_corner(rows["hold"])
    return ("%d corners, no setup or hold violation; worst setup %.4f ns (%s), worst hold %.4f ns (%s)"
            % (len(corners), ws[1], ws[0], wh[1], wh[0]))


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, lambda: body(sys.argv[1:])))

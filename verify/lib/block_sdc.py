"""verify/block sdc --block NAME [--work DIR] --out DIR [--sdc F]

The block's constraints and the flow's settings that ran, against the spec.

1. The committed SDC (blocks/NAME/constraint.sdc; --sdc a copy), parsed strictly: every
   line not blank and not a comment is one of the commands below in one of the forms
   below, or the gate fails. Its values must equal the spec's exactly: the clock's name
   and port (NAME.clock), the period (NAME.period_ns), the input delay on every input
   but the clock and the output delay on every output (NAME.input_delay_ns,
   NAME.output_delay_ns; the spec's own values must equal period_ns x io_delay_frac),
   the clock uncertainty for setup and hold (NAME.clock_uncertainty_ns), the early and
   late derates (NAME.derate), the max transition (NAME.max_transition_ns) and the max
   capacitance (NAME.max_capacitance_pf).
2. The SDC that ran: the flow's results/.../6_final.sdc (OpenSTA's write_sdc: the same
   commands, one port a line, values to spec block.sdc_written_digits decimals) carries
   the same values, each within half a unit of its last printed digit.
3. The flow's settings that ran, from its logs (verify/lib/block_ran.py): the corners
   and the Liberty files each read (synthesis at spec block.synth_corner), the RC set (spec block.rc_corners) and the OpenRCX
   rule file behind 6_final.spef (spec block.rcx_rules).

Commands known (objects in brackets):
  current_design NAME
  create_clock -name NAME -period P [get_ports PORT]
  set_clock_uncertainty [-setup|-hold] U [get_clocks NAME] | NAME
  set_input_delay D -clock CLOCK [-add_delay] PORTS     PORTS: [all_inputs],
  set_output_delay D -clock CLOCK [-add_delay] PORTS      [all_outputs], [get_ports P...] or
                                                         [delete_from_list [all_inputs] [get_ports P...]]
  set_timing_derate -early|-late F
  set_max_transition T [current_design]
  set_max_capacitance C [current_design]
  set_propagated_clock [get_clocks NAME]                (no value compared)"""
import math
import os
import re
import sys

import block_common
import block_ran
import ucrux
from ucrux import Fail

GATE = "block-sdc"


def words(line):
    """Tcl-like words of LINE: bare words, {braced} and [bracketed] groups (nested);
    the braces of a braced word are removed, brackets kept."""
    out, i, n = [], 0, len(line)
    while True:
        while i < n and line[i] in " \t":
            i += 1
        if i >= n:
            return out
        if line[i] in "{[":
            open_, close = line[i], "}" if line[i] == "{" else "]"
            depth, j = 0, i
            while j < n:
                if line[j] in "{[":
                    depth += 1
                elif line[j] in "}]":
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= n or line[j] != close:
                raise ValueError("unbalanced %s" % open_)
            out.append(line[i + 1:j] if open_ == "{" else line[i:j + 1])
            j += 1
        else:
            j = i
            while j < n and line[j] not in " \t":
                if line[j] in "{}[]\"\\;$":
                    raise ValueError("character %r inside a word" % line[j])
                j += 1
            out.append(line[i:j])
        if j < n and line[j] not in " \t":
            raise ValueError("text right after a closing bracket or brace")
        i = j


def inner(word, head):
    """The words inside [HEAD ...]; None if WORD is not that command."""
    if not (word.startswith("[") and word.endswith("]")):
        return None
    w = words(word[1:-1])
    if not w or w[0] != head:
        return None
    return w[1:]


def names(ws):
    """Names in get_ports/get_clocks arguments: each word may be a braced list."""
    out = []
    for w in ws:
        out += w.split()
    if not out:
        raise ValueError("no names")
    return out


def clock_ref(word):
    got = inner(word, "get_clocks")
    if got is not None:
        n = names(got)
        if len(n) != 1:
            raise ValueError("not one clock: %s" % word)
        return n[0]
    if re.match(r"^[A-Za-z_][\w.]*$", word):
        return word
    raise ValueError("not a clock: %s" % word)


def port_set(word, ports):
    """The ports an object word of a delay command stands for."""
    if word == "[all_inputs]":
        return set(ports["input"])
    if word == "[all_outputs]":
        return set(ports["output"])
    got = inner(word, "get_ports")
    if got is not None:
        return set(names(got))
    got = inner(word, "delete_from_list")
    if got is not None and len(got) == 2:
        return port_set(got[0], ports) - port_set(got[1], ports)
    raise ValueError("unknown object %s" % word)


def value(word, what):
    try:
        x = float(word)
    except ValueError:
        raise ValueError("%s %r is not a number" % (what, word))
    if not math.isfinite(x):
        raise ValueError("%s %r is not finite" % (what, word))
    return (x, word)


def options(ws, flags, with_value):
    """(positional words, {option: value or True}); an unknown or repeated option fails."""
    pos, opts, i = [], {}, 0
    while i < len(ws):
        w = ws[i]
        if w.startswith("-") and not re.match(r"^-?\d", w):
            if w in opts:
                raise ValueError("option %s twice" % w)
            if w in with_value:
                if i + 1 >= len(ws):
                    raise ValueError("option %s without a value" % w)
                opts[w] = ws[i + 1]
                i += 2
                continue
            if w in flags:
                opts[w] = True
                i += 1
                continue
            raise ValueError("unknown option %s" % w)
        pos.append(w)
        i += 1
    return pos, opts


def parse_sdc(path, ports):
    """The values a strictly parsed SDC sets: a dict of name -> list of (value, token,
    line) or, for the delays, port -> (value, token, line). Fails on any unknown or
    garbled line."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Fail("SDC missing or empty: %s" % path)
    vals = {"design": [], "clock": [], "uncertainty setup": [], "uncertainty hold": [], "derate early": [],
            "derate late": [], "max transition": [], "max capacitance": [], "propagated": []}
    delays = {"input": {}, "output": {}}
    bad = []
    with open(path) as f:
        lines = f.read().splitlines()
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        try:
            ws = words(line)
            cmd, rest = ws[0], ws[1:]
            if cmd == "current_design":
                if len(rest) != 1:
                    raise ValueError("expected one design name")
                vals["design"].append((rest[0], n))
            elif cmd == "create_clock":
                pos, opts = options(rest, (), ("-name", "-period"))
                if len(pos) != 1 or "-name" not in opts or "-period" not in opts:
                    raise ValueError("expected -name NAME -period P [get_ports PORT]")
                got = inner(pos[0], "get_ports")
                if got is None or len(names(got)) != 1:
                    raise ValueError("expected one port [get_ports PORT]")
                vals["clock"].append(((opts["-name"], names(got)[0], value(opts["-period"], "period")), n))
            elif cmd == "set_clock_uncertainty":
                pos, opts = options(rest, ("-setup", "-hold"), ())
                if len(pos) != 2:
                    raise ValueError("expected a value and a clock")
                u, clk = value(pos[0], "uncertainty"), clock_ref(pos[1])
                kinds = [k for k in ("setup", "hold") if "-" + k in opts] or ["setup", "hold"]
                for k in kinds:
                    vals["uncertainty " + k].append(((u, clk), n))
            elif cmd in ("set_input_delay", "set_output_delay"):
                pos, opts = options(rest, ("-add_delay",), ("-clock",))
                if len(pos) != 2 or "-clock" not in opts:
                    raise ValueError("expected a value, -clock CLOCK and ports")
                d, clk = value(pos[0], "delay"), clock_ref(opts["-clock"])
                kind = cmd.split("_")[1]
                for p in sorted(port_set(pos[1], ports)):
                    if p not in ports["input"] + ports["output"]:
                        raise ValueError("port %s is not a port of the netlist" % p)
                    if p in delays[kind]:
                        raise ValueError("a second %s delay on port %s" % (kind, p))
                    delays[kind][p] = (d, clk, n)
            elif cmd == "set_timing_derate":
                pos, opts = options(rest, ("-early", "-late"), ())
                if len(pos) != 1 or len(opts) != 1:
                    raise ValueError("expected -early or -late and one factor")
                vals["derate " + list(opts)[0][1:]].append((value(pos[0], "derate"), n))
            elif cmd in ("set_max_transition", "set_max_capacitance"):
                if len(rest) != 2 or rest[1] != "[current_design]":
                    raise ValueError("expected a value and [current_design]")
                vals["max " + cmd.split("_")[2]].append((value(rest[0], cmd), n))
            elif cmd == "set_propagated_clock":
                if len(rest) != 1:
                    raise ValueError("expected one clock")
                vals["propagated"].append((clock_ref(rest[0]), n))
            else:
                raise ValueError("unknown command %s" % cmd)
        except (ValueError, IndexError) as e:
            bad.append("line %d: %s (%s)" % (n, line, e))
    if bad:
        raise Fail("SDC %s: lines not understood: %s" % (path, "; ".join(bad)))
    return vals, delays


def netlist_ports(path):
    """{input: [...], output: [...]} of the top module of the flow's Verilog netlist (bus
    ports expanded to NAME[i])."""
    ports = {"input": [], "output": []}
    with open(path) as f:
        text = f.read()
    m = re.search(r"\bmodule\s+\S+\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise Fail("no module in %s" % path)
    for d, hi, lo, rest in re.findall(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", m.group(2), re.M):
        for name in [x.strip() for x in rest.split(",")]:
            if d == "inout":
                raise Fail("%s: inout port %s (the SDC check knows inputs and outputs)" % (path, name))
            if hi:
                a, b = int(hi), int(lo)
                ports[d] += ["%s[%d]" % (name, i) for i in range(min(a, b), max(a, b) + 1)]
            else:
                ports[d].append(name)
    if not ports["input"] or not ports["output"]:
        raise Fail("%s: no input or no output ports read" % path)
    return ports


def spec_values(name):
    """The spec's values, and problems with their own consistency."""
    clock = dict(block_ran.spec_pairs(name + ".clock"))
    derate = dict(block_ran.spec_pairs(name + ".derate"))
    num = lambda k, v=None: ucrux.finite_number(v if v is not None else ucrux.get(k), "spec " + k)  # noqa: E731
    s = {"clock name": clock.get("name"), "clock port": clock.get("port"),
         "period": num(name + ".period_ns"),
         "input delay": num(name + ".input_delay_ns"), "output delay": num(name + ".output_delay_ns"),
         "uncertainty": num(name + ".clock_uncertainty_ns"),
         "derate early": num(name + ".derate early", derate.get("early", "")),
         "derate late": num(name + ".derate late", derate.get("late", "")),
         "max transition": num(name + ".max_transition_ns"),
         "max capacitance": num(name + ".max_capacitance_pf")}
    if not s["clock name"] or not s["clock port"]:
        raise Fail("spec %s.clock gives no name or no port" % name)
    frac = num(name + ".io_delay_frac")
    problems = []
    for k in ("input delay", "output delay"):
        want = s["period"] * frac
        if not math.isclose(s[k], want, rel_tol=1e-9, abs_tol=1e-12):
            problems.append("spec %s.%s_ns %g is not period_ns x io_delay_frac = %g"
                            % (name, k.replace(" ", "_"), s[k], want))
    return s, problems


def compare(where, vals, delays, ports, spec, same, design):
    """Problems of one parsed SDC against the spec; SAME(got, want) decides a number."""
    problems = []

    def one(key, what):
        got = vals[key]
        if len(got) != 1:
            problems.append("%s sets %s %d times, not once" % (where, what, len(got)))
            return None
        return got[0]

    d = one("design", "current_design")
    if d and d[0] != design:
        problems.append("%s line %d: current_design %s, the block is %s" % (where, d[1], d[0], design))
    c = one("clock", "a clock")
    if c:
        (cname, port, (period, tok)), n = c
        if cname != spec["clock name"]:
            problems.append("%s line %d: clock name %s, spec %s" % (where, n, cname, spec["clock name"]))
        if port != spec["clock port"]:
            problems.append("%s line %d: clock port %s, spec %s" % (where, n, port, spec["clock port"]))
        if not same(period, tok, spec["period"]):
            problems.append("%s line %d: period %s, spec %g" % (where, n, tok, spec["period"]))
    for k in ("setup", "hold"):
        u = one("uncertainty " + k, "the %s clock uncertainty" % k)
        if u:
            ((x, tok), clk), n = u
            if clk != spec["clock name"]:
                problems.append("%s line %d: clock uncertainty on clock %s, spec clock %s" % (where, n, clk, spec["clock name"]))
            if not same(x, tok, spec["uncertainty"]):
                problems.append("%s line %d: clock uncertainty (%s) %s, spec %g" % (where, n, k, tok, spec["uncertainty"]))
    for key, what in (("derate early", "derate early"), ("derate late", "derate late"),
                      ("max transition", "max transition"), ("max capacitance", "max capacitance")):
        v = one(key, what)
        if v:
            (x, tok), n = v
            if not same(x, tok, spec[key]):
                problems.append("%s line %d: %s %s, spec %g" % (where, n, what, tok, spec[key]))
    for kind in ("input", "output"):
        want = set(ports[kind]) - ({spec["clock port"]} if kind == "input" else set())
        got = delays[kind]
        missing, extra = sorted(want - set(got)), sorted(set(got) - want)
        if missing:
            problems.append("%s: no %s delay on %s" % (where, kind, " ".join(missing)))
        if extra:
            problems.append("%s: %s delay on %s, which spec says has none (the clock port or not an %s)"
                            % (where, kind, " ".join(extra), kind))
        # One problem per SDC line and value, naming its ports.
        wrong = {}
        for p in sorted(got):
            (x, tok), clk, n = got[p]
            if clk != spec["clock name"]:
                wrong.setdefault((n, "on clock %s, spec clock %s" % (clk, spec["clock name"])), []).append(p)
            if not same(x, tok, spec[kind + " delay"]):
                wrong.setdefault((n, "%s, spec %g" % (tok, spec[kind + " delay"])), []).append(p)
        for (n, text), ps in sorted(wrong.items()):
            problems.append("%s line %d: %s delay %s (%d ports: %s)" % (where, n, kind, text, len(ps), " ".join(ps)))
    for clk, n in vals["propagated"]:
        if clk != spec["clock name"]:
            problems.append("%s line %d: set_propagated_clock on clock %s, spec clock %s" % (where, n, clk, spec["clock name"]))
    return problems


def body(argv):
    p = block_common.parser("the routed block's SDC and the flow's settings that ran, against the spec")
    p.add_argument("--sdc", help="the SDC to check as the committed one (default blocks/NAME/constraint.sdc)")
    args = p.parse_args(argv)
    name = block_common.block_name(args)
    out = ucrux.make_rundir(args.out)
    lines = []

    def report(text):
        print(text)
        lines.append(text)

    spec, problems = spec_values(name)
    netlist = block_common.final(args, "v")
    ports = netlist_ports(netlist)
    report("netlist %s: %d inputs, %d outputs" % (netlist, len(ports["input"]), len(ports["output"])))
    committed = os.path.abspath(args.sdc) if args.sdc else os.path.join(ucrux.ROOT, "blocks", name, "constraint.sdc")
    digits = int(ucrux.get("block.sdc_written_digits"))

    def exact(x, tok, want):
        return x == want

    def written(x, tok, want):
        # OpenSTA prints DIGITS decimals: the printed value is the spec's, rounded.
        dec = len(tok.split(".")[1]) if "." in tok else 0
        return dec >= digits and abs(x - want) <= 0.5 * 10 ** -dec + 1e-12

    vals, delays = parse_sdc(committed, ports)
    found = compare("committed SDC %s" % committed, vals, delays, ports, spec, exact, name)
    report("committed SDC %s: %d problems" % (committed, len(found)))
    problems += found
    ran = block_common.final(args, "sdc")
    vals, delays = parse_sdc(ran, ports)
    found = compare("flow's SDC %s" % ran, vals, delays, ports, spec, written, name)
    report("flow's SDC %s: %d problems" % (ran, len(found)))
    problems += found
    if not problems:
        report("SDC values (both files): clock %s on port %s, period %g ns, input delay %g ns on %d inputs, "
               "output delay %g ns on %d outputs, uncertainty %g ns (setup and hold), derate early %g late %g, "
               "max transition %g ns, max capacitance %g pF"
               % (spec["clock name"], spec["clock port"], spec["period"], spec["input delay"],
                  len(ports["input"]) - 1, spec["output delay"], len(ports["output"]), spec["uncertainty"],
                  spec["derate early"], spec["derate late"], spec["max transition"], spec["max capacitance"]))
    # The flow's settings that ran.
    for check in (block_ran.liberty_reads, block_ran.rc_set, block_ran.rcx_rules):
        try:
            check(args, report)
        except Fail as e:
            problems.append(str(e))
    with open(os.path.join(out, "report.txt"), "w") as f:
        f.write("\n".join(lines + problems) + "\n")
    if problems:
        raise Fail("; ".join(problems))
    return ("SDC committed and as run equal the spec; corners %s read the spec's Liberty; RC set and RCX rules as spec"
            % " ".join(fc for fc, _, _ in block_ran.flow_corners()))


if __name__ == "__main__":
    sys.exit(ucrux.gate_main(GATE, lambda: body(sys.argv[1:])))

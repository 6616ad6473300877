"""What the routed block's flow ran, read from its logs, for verify/block timing and
verify/block sdc: the corners and the Liberty files each read, the RC set and the
OpenRCX rule file behind the final SPEF.

The OpenROAD-flow-scripts stage logs (logs/<platform>/<block>/base/*.log) echo each
`read_liberty -corner C FILE` (the flow's read_liberty.tcl, one line a file) and
`source .../setRC.tcl` (load.tcl); the final report stage (6_report.log) prints
OpenRCX's `RCX-0435 Reading extraction model file FILE` before it writes 6_final.spef.
The flow's variables are not dumped by the flow, so these lines are what is read.

Synthesis (Yosys) runs without OpenROAD's echo: 1_1_yosys_canonicalize.log prints
`N. Executing Liberty frontend: FILE` for each file its read_liberty commands read (the
flow's synth_stdcells.tcl reads LIB_FILES twice), and 1_2_yosys.log echoes the one `abc`
command with a `-liberty FILE` per LIB_FILES entry (synth_preamble.tcl). This flow reads
LIB_FILES where they lie (no merged or dont-use copy under objects/), so the names in
these lines are compared with the platform's and the repository's files themselves."""
import filecmp
import os
import re

import block_common
import ucrux
from ucrux import Fail

FINAL_STAGE_LOG = "6_report.log"  # ORFS final_report.tcl: 6_final.odb/.def/.v/.spef
READ_LIBERTY = re.compile(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$")
SOURCE_RC = re.compile(r"^source\s+(\S+)\s*$")
RCX_RULES = re.compile(r"^\[INFO RCX-0435\] Reading extraction model file (\S+) \.\.\.\s*$")
RCX_DONE = re.compile(r"^\[INFO RCX-0045\] Extract (\d+) nets,")
SYNTH_LOGS = ("1_1_yosys_canonicalize.log", "1_2_yosys.log")
YOSYS_FRONTEND = re.compile(r"^\d+(?:\.\d+)*\. Executing Liberty frontend: (\S+)\s*$")
YOSYS_ABC = re.compile(r"^abc(?:_new)?\s")


def spec_pairs(key):
    words = ucrux.tcl_list(ucrux.get(key))
    if len(words) % 2:
        raise Fail("spec %s is not a list of pairs: %s" % (key, ucrux.get(key)))
    return list(zip(words[0::2], words[1::2]))


def flow_corners():
    """[(flow corner, library corner, Liberty tag)] of spec block.flow_corners."""
    tags = dict(spec_pairs("corners.liberty_tags"))
    out = []
    for flow_corner, corner in spec_pairs("block.flow_corners"):
        if corner not in tags:
            raise Fail("spec block.flow_corners: library corner %s has no corners.liberty_tags entry" % corner)
        out.append((flow_corner, corner, tags[corner]))
    return out


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise Fail("FLOW_HOME is not set (the installed OpenROAD-flow-scripts' flow folder)")
    return home


def platform_dir():
    d = os.path.join(flow_home(), "platforms", ucrux.get("block.flow_platform"))
    if not os.path.isdir(d):
        raise Fail("no flow platform folder %s" % d)
    return d


def kit_liberty(tag):
    """The platform's stdcell Liberty of a corner (spec block.platform_stdcell_lib)."""
    return os.path.join(platform_dir(), "%s_%s.lib" % (ucrux.get("block.platform_stdcell_lib"), tag))


def library_liberty(tag):
    """The repository's committed Liberty of a corner: cells/<liberty.library>_<tag>.lib."""
    return os.path.join(ucrux.ROOT, "cells", "%s_%s.lib" % (ucrux.get("liberty.library"), tag))


def stage_logs(args):
    """{log file name: its lines} of every flow log."""
    d = block_common.flow_dir(args, "logs")
    logs = {}
    for name in sorted(os.listdir(d)):
        if name.endswith(".log"):
            with open(os.path.join(d, name), errors="replace") as f:
                logs[name] = f.read().splitlines()
    if not logs:
        raise Fail("no flow logs in %s" % d)
    return d, logs


def synth_liberty_reads(args, report, logs):
    """Yosys's Liberty reads: at spec block.synth_corner, the platform's stdcell file and
    cells/<library>_<tag>.lib (equal to the committed file), nothing else. In
    1_1_yosys_canonicalize.log every Liberty frontend read is one of the two and both are
    read equally often (the flow reads its LIB_FILES list as a whole); in 1_2_yosys.log the
    one abc command names each once with -liberty. Any other word ending in .lib in the
    two logs fails."""
    corner = ucrux.get("block.synth_corner")
    tags = {fc: tag for fc, _, tag in flow_corners()}
    if corner not in tags:
        raise Fail("spec block.synth_corner %s is not a corner of block.flow_corners" % corner)
    kit = os.path.normpath(kit_liberty(tags[corner]))
    lib_name = "%s_%s.lib" % (ucrux.get("liberty.library"), tags[corner])
    problems, ours = [], set()

    def which(f):
        f = os.path.normpath(f)
        if f == kit:
            return "kit"
        if os.path.basename(f) == lib_name and os.path.basename(os.path.dirname(f)) == "cells":
            ours.add(f)
            return "ours"
        return None

    for name in SYNTH_LOGS:
        if name not in logs:
            problems.append("synthesis log %s missing" % name)
            continue
        frontend, abc = [], []
        for n, line in enumerate(logs[name], 1):
            if "Liberty frontend" in line:
                m = YOSYS_FRONTEND.match(line)
                if not m:
                    problems.append("%s line %d: a Liberty read not understood: %s" % (name, n, line.strip()))
                    continue
                frontend.append(m.group(1))
            if YOSYS_ABC.match(line):
                words = line.split()
                abc.append([words[i + 1] for i, w in enumerate(words[:-1]) if w == "-liberty"])
            for w in re.findall(r"\S+\.lib\b", line):
                if which(w) is None:
                    problems.append("%s line %d: Yosys read %s, not the platform's %s or cells/%s (spec block.synth_corner %s)"
                                    % (name, n, w, kit, lib_name, corner))
        kinds = [which(f) for f in frontend]
        if name == SYNTH_LOGS[0]:
            if kinds.count("kit") == 0 or kinds.count("kit") != kinds.count("ours"):
                problems.append("%s: Yosys's Liberty frontend read the platform's %s %d times and cells/%s %d times, "
                                "not both equally often and at least once"
                                % (name, kit, kinds.count("kit"), lib_name, kinds.count("ours")))
        elif frontend:
            problems.append("%s: %d Liberty frontend reads; this stage reads the cells from 1_1's checkpoint"
                            % (name, len(frontend)))
        if name == SYNTH_LOGS[1]:
            if len(abc) != 1:
                problems.append("%s: %d abc commands, not one" % (name, len(abc)))
            else:
                kinds = sorted(which(f) or "other" for f in abc[0])
                if kinds != ["kit", "ours"]:
                    problems.append("%s: abc read -liberty %s, not the platform's %s and cells/%s once each"
                                    % (name, " ".join(abc[0]) or "nothing", kit, lib_name))
    if problems:
        raise Fail("the flow's Liberty reads in synthesis: " + "; ".join(problems))
    if len(ours) != 1:
        raise Fail("the flow's Liberty reads in synthesis: %s read from %d folders: %s"
                   % (lib_name, len(ours), " ".join(sorted(ours))))
    lib = ours.pop()
    committed = library_liberty(tags[corner])
    if not os.path.isfile(lib):
        raise Fail("synthesis: the Liberty file Yosys read is gone: %s" % lib)
    if not os.path.isfile(committed) or not filecmp.cmp(lib, committed, shallow=False):
        raise Fail("synthesis: Yosys read %s, which differs from the committed %s" % (lib, committed))
    report("synthesis (Yosys, flow corner %s): %s read %s and %s (the committed file), nothing else"
           % (corner, " and ".join(SYNTH_LOGS), kit, lib))


def liberty_reads(args, report):
    """Checks the Liberty synthesis (synth_liberty_reads) and every OpenROAD stage read
    against the spec; returns
    {flow corner: (kit file, library file)} as the flow read them. Every stage log that
    reads Liberty (the final stage's among them) must read, at exactly the spec's flow
    corners, the platform's stdcell file of that corner and cells/<library>_<tag>.lib,
    nothing else; the library file read must equal the committed one byte for byte."""
    d, logs = stage_logs(args)
    synth_liberty_reads(args, report, logs)
    expected = {fc: (kit_liberty(tag), "%s_%s.lib" % (ucrux.get("liberty.library"), tag))
                for fc, _, tag in flow_corners()}
    problems, reading = [], []
    for name, lines in logs.items():
        reads = {}
        for n, line in enumerate(lines, 1):
            if not line.startswith("read_liberty"):
                continue
            m = READ_LIBERTY.match(line)
            if not m:
                problems.append("%s line %d: a Liberty read without a corner or unreadable: %s" % (name, n, line.strip()))
                continue
            reads.setdefault(m.group(1), []).append(m.group(2))
        if not reads:
            continue
        reading.append(name)
        for corner in sorted(set(reads) - set(expected)):
            problems.append("%s: corner %s is not in spec block.flow_corners" % (name, corner))
        for corner, (kit, lib_name) in expected.items():
            files = reads.get(corner, [])
            if not files:
                problems.append("%s: corner %s read no Liberty" % (name, corner))
                continue
            kits = [f for f in files if os.path.normpath(f) == os.path.normpath(kit)]
            libs = [f for f in files if os.path.basename(f) == lib_name
                    and os.path.basename(os.path.dirname(f)) == "cells"]
            others = [f for f in files if f not in kits and f not in libs]
            if len(kits) != 1:
                problems.append("%s: corner %s read the platform's %s %d times, not once" % (name, corner, kit, len(kits)))
            if len(libs) != 1:
                problems.append("%s: corner %s read cells/%s %d times, not once" % (name, corner, lib_name, len(libs)))
            if others:
                problems.append("%s: corner %s read %s, which spec block.flow_corners does not give it"
                                % (name, corner, " ".join(others)))
    if FINAL_STAGE_LOG not in reading:
        problems.append("the final stage log %s reads no Liberty (or is missing) in %s" % (FINAL_STAGE_LOG, d))
    if problems:
        raise Fail("the flow's Liberty reads: " + "; ".join(problems))
    # The same library folder at every stage and corner, and its files are the committed ones.
    read = {}
    for name in reading:
        for line in logs[name]:
            m = READ_LIBERTY.match(line)
            if m:
                read.setdefault(m.group(1), set()).add(m.group(2))
    out = {}
    for fc, _, tag in flow_corners():
        lib = [f for f in read[fc] if os.path.basename(f) == expected[fc][1]]
        if len(lib) != 1:
            raise Fail("the flow's Liberty reads: corner %s read %s at different stages" % (fc, " ".join(sorted(lib))))
        committed = library_liberty(tag)
        if not os.path.isfile(lib[0]):
            raise Fail("corner %s: the Liberty file the flow read is gone: %s" % (fc, lib[0]))
        if not os.path.isfile(committed):
            raise Fail("corner %s: committed Liberty file missing: %s" % (fc, committed))
        if not filecmp.cmp(lib[0], committed, shallow=False):
            raise Fail("corner %s: the flow read %s, which differs from the committed %s" % (fc, lib[0], committed))
        out[fc] = (expected[fc][0], lib[0])
        report("flow corner %s: %d stage logs read %s and %s (the committed file)"
               % (fc, len(reading), expected[fc][0], lib[0]))
    return out


def rc_set(args, report):
    """The RC set that ran: every stage log that reads Liberty sources the platform's RC
    file that spec block.rc_corners names for each corner (<name>.tcl in the platform
    folder), once; that file must set no per-corner values (no -corner), so the one set
    holds at every corner. Returns the file."""
    d, logs = stage_logs(args)
    names = dict(spec_pairs("block.rc_corners"))
    corners = [fc for fc, _, _ in flow_corners()]
    if sorted(names) != sorted(corners):
        raise Fail("spec block.rc_corners names corners %s, block.flow_corners %s" % (sorted(names), sorted(corners)))
    files = set(names.values())
    if len(files) != 1:
        raise Fail("spec block.rc_corners names %d RC sets; the flow sources one file for every corner"
                   % len(files))
    rc = os.path.join(platform_dir(), files.pop() + ".tcl")
    if not os.path.isfile(rc):
        raise Fail("RC set file missing: %s" % rc)
    with open(rc) as f:
        if re.search(r"-corner\b", f.read()):
            raise Fail("%s sets per-corner values (-corner); spec block.rc_corners gives one set to every corner" % rc)
    problems, count = [], 0
    for name, lines in logs.items():
        if not any(READ_LIBERTY.match(x) for x in lines):
            continue
        sourced = [m.group(1) for m in (SOURCE_RC.match(x) for x in lines) if m
                   and os.path.basename(m.group(1)).lower().startswith("setrc")]
        if [os.path.normpath(s) for s in sourced] != [os.path.normpath(rc)]:
            problems.append("%s sources %s, not %s once" % (name, " ".join(sourced) or "no RC file", rc))
        count += 1
    if problems:
        raise Fail("the flow's RC set: " + "; ".join(problems))
    report("RC set: %d stage logs source %s (no -corner: one set for corners %s)" % (count, rc, " ".join(corners)))
    return rc


def rcx_rules(args, report):
    """The OpenRCX rule file that the final stage read before writing 6_final.spef: the
    platform's spec block.rcx_rules; the extraction must have finished (RCX-0045)."""
    d, logs = stage_logs(args)
    lines = logs.get(FINAL_STAGE_LOG)
    if lines is None:
        raise Fail("final stage log missing: %s" % os.path.join(d, FINAL_STAGE_LOG))
    rules = [m.group(1) for m in (RCX_RULES.match(x) for x in lines) if m]
    done = [m.group(1) for m in (RCX_DONE.match(x) for x in lines) if m]
    want = os.path.join(platform_dir(), ucrux.get("block.rcx_rules"))
    if [os.path.normpath(r) for r in rules] != [os.path.normpath(want)]:
        raise Fail("%s: OpenRCX read %s, not %s once" % (FINAL_STAGE_LOG, " ".join(rules) or "no rule file", want))
    if len(done) != 1 or int(done[0]) == 0:
        raise Fail("%s: no finished OpenRCX extraction (RCX-0045) before 6_final.spef" % FINAL_STAGE_LOG)
    report("SPEF: %s extracted %s nets with %s" % (FINAL_STAGE_LOG, done[0], want))
    return want

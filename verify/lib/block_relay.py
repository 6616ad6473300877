"""Running one of the project's Tcl gates (verify/drc, verify/lvs) from a block gate
and relaying its verdict: its output lines become notes, its PASS details or FAIL
reason go into the block gate's own verdict."""
import os
import re
import subprocess

from block_common import Fail, ucrux


def input_file(path, what):
    """PATH as an absolute path when it is a file that holds something; Fail otherwise."""
    if not os.path.exists(path):
        raise Fail("%s missing: %s" % (what, path))
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Fail("%s is not a file or is empty: %s" % (what, path))
    return os.path.abspath(path)


def run_gate(gate, args, log):
    """Runs verify/GATE ARGS, writes its output to LOG and prints each line as a note.
    Returns the details of its `VERDICT GATE PASS` line; raises Fail with the gate's
    own reason on its FAIL line, and on a run without a verdict (crash, no tclsh) or
    a PASS line with a non-zero exit."""
    exe = os.path.join(ucrux.ROOT, "verify", gate)
    try:
        p = subprocess.run([exe] + list(args), capture_output=True, text=True)
    except OSError as e:
        raise Fail("verify/%s could not be started: %s" % (gate, e))
    text = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(text)
    for line in text.splitlines():
        print("%s| %s" % (gate, line))
    verdicts = re.findall(r"^VERDICT %s (PASS|FAIL)(.*)$" % re.escape(gate), p.stdout, re.M)
    last = p.stdout.rstrip("\n").rsplit("\n", 1)[-1]
    if not verdicts or not last.startswith("VERDICT %s " % gate):
        raise Fail("verify/%s ended without a verdict (exit %d; see %s)" % (gate, p.returncode, log))
    kind, rest = verdicts[-1]
    rest = rest.lstrip(":").strip()
    if kind == "PASS" and p.returncode == 0 and len(verdicts) == 1:
        return rest
    if kind == "PASS":
        raise Fail("verify/%s printed PASS but exited %d (see %s)" % (gate, p.returncode, log))
    raise Fail("verify/%s: %s" % (gate, rest))

"""The routed block's final DEF and the library's LEF, read for the block gates
(verify/block rows, cells) and the block report (tools/block_report.py).

Only what those checks need: UNITS, ROWs and every COMPONENTS entry; a line of
those sections that does not read as the DEF grammar gives it (LEF/DEF Language
Reference, DEF COMPONENTS and ROW statements) is a Fail, never a skip."""
import os
import re

from ucrux import Fail

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
INT = re.compile(r"^-?\d+$")


def _int(word, what):
    if not INT.match(word):
        raise Fail("%s is not an integer: %r" % (what, word))
    return int(word)


class Component:
    def __init__(self, name, master, status, x, y, orient):
        self.name, self.master, self.status = name, master, status
        self.x, self.y, self.orient = x, y, orient


class Row:
    def __init__(self, name, site, x, y, orient, nx, ny, sx, sy):
        self.name, self.site, self.x, self.y, self.orient = name, site, x, y, orient
        self.nx, self.ny, self.sx, self.sy = nx, ny, sx, sy


class Def:
    def __init__(self, path, units, rows, components):
        self.path, self.units, self.rows, self.components = path, units, rows, components

    def count_by_master(self):
        counts = {}
        for c in self.components:
            counts[c.master] = counts.get(c.master, 0) + 1
        return counts


def _statements(lines, first, path):
    """(line number, tokens) of each `;`-ended statement of LINES from index FIRST to
    the END line; a `;` must stand alone as a word (the DEF writers' form)."""
    out, words, start = [], [], None
    for n in range(first, len(lines)):
        w = lines[n].split()
        if not words and w[:1] == ["END"]:
            return out, n
        for word in w:
            if start is None:
                start = n + 1
            if word == ";":
                out.append((start, words))
                words, start = [], None
            elif word.endswith(";"):
                raise Fail("%s line %d: `;` not standing alone in %r" % (path, n + 1, lines[n].strip()))
            else:
                words.append(word)
    raise Fail("%s: section starting at line %d has no END" % (path, first))


def _component(n, w, path):
    """One COMPONENTS entry: - NAME MASTER { + OPTION ... }."""
    bad = "%s line %d: COMPONENTS entry not understood: %s" % (path, n, " ".join(w))
    if len(w) < 3 or w[0] != "-" or w[1] in ("+", "-") or w[2] in ("+", "-"):
        raise Fail(bad)
    name, master, status, x, y, orient = w[1], w[2], None, None, None, None
    i = 3
    while i < len(w):
        if w[i] != "+" or i + 1 >= len(w):
            raise Fail(bad)
        opt, i = w[i + 1], i + 2
        if opt in ("PLACED", "FIXED", "COVER"):
            if status is not None or w[i:i + 1] != ["("] or w[i + 3:i + 4] != [")"] or len(w) < i + 5 \
                    or w[i + 4] not in ORIENTS:
                raise Fail(bad)
            status = opt
            x, y = _int(w[i + 1], bad + ": x"), _int(w[i + 2], bad + ": y")
            orient, i = w[i + 4], i + 5
        elif opt == "UNPLACED":
            if status is not None:
                raise Fail(bad)
            status = opt
        elif opt in ("SOURCE", "WEIGHT", "EEQMASTER", "REGION", "MASKSHIFT"):
            if i >= len(w) or w[i] in ("+", "-"):
                raise Fail(bad)
            i += 1
        else:  # HALO, ROUTEHALO, PROPERTY: not written by this flow; read as unknown
            raise Fail(bad + " (option %s)" % opt)
    return Component(name, master, status, x, y, orient)


def read_def(path):
    """The DEF at PATH: units (DBU per micron), ROWs, COMPONENTS (the count stated on
    the COMPONENTS line must be the count read)."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Fail("DEF missing or empty: %s" % path)
    with open(path, errors="replace") as f:
        lines = f.read().split("\n")
    units, rows, comps, seen = None, [], None, set()
    n = 0
    while n < len(lines):
        w = lines[n].split()
        if w[:1] == ["UNITS"]:
            if len(w) != 5 or w[1:3] != ["DISTANCE", "MICRONS"] or w[4] != ";" or units is not None:
                raise Fail("%s line %d: UNITS line not understood: %s" % (path, n + 1, lines[n].strip()))
            units = _int(w[3], "%s line %d: UNITS" % (path, n + 1))
            if units <= 0:
                raise Fail("%s line %d: UNITS %d" % (path, n + 1, units))
        elif w[:1] == ["ROW"]:
            # ROW name site x y orient [DO nx BY ny [STEP sx sy]] ;
            bad = "%s line %d: ROW not understood: %s" % (path, n + 1, lines[n].strip())
            if len(w) not in (7, 11, 14) or w[-1] != ";" or w[5] not in ORIENTS:
                raise Fail(bad)
            nx, ny, sx, sy = 1, 1, 0, 0
            if len(w) >= 11:
                if w[6] != "DO" or w[8] != "BY":
                    raise Fail(bad)
                nx, ny = _int(w[7], bad), _int(w[9], bad)
            if len(w) == 14:
                if w[10] != "STEP":
                    raise Fail(bad)
                sx, sy = _int(w[11], bad), _int(w[12], bad)
            rows.append(Row(w[1], w[2], _int(w[3], bad), _int(w[4], bad), w[5], nx, ny, sx, sy))
        elif w[:1] == ["COMPONENTS"]:
            if comps is not None or len(w) != 3 or w[2] != ";":
                raise Fail("%s line %d: COMPONENTS line not understood: %s" % (path, n + 1, lines[n].strip()))
            stated = _int(w[1], "%s line %d: COMPONENTS count" % (path, n + 1))
            statements, end = _statements(lines, n + 1, path)
            if lines[end].split() != ["END", "COMPONENTS"]:
                raise Fail("%s line %d: COMPONENTS ends with %r" % (path, end + 1, lines[end].strip()))
            comps = []
            for sn, sw in statements:
                c = _component(sn, sw, path)
                if c.name in seen:
                    raise Fail("%s line %d: component %s twice" % (path, sn, c.name))
                seen.add(c.name)
                comps.append(c)
            if len(comps) != stated:
                raise Fail("%s: COMPONENTS says %d, %d entries read" % (path, stated, len(comps)))
            n = end
        n += 1
    if units is None:
        raise Fail("%s: no UNITS DISTANCE MICRONS line" % path)
    if not rows:
        raise Fail("%s: no ROW" % path)
    if comps is None:
        raise Fail("%s: no COMPONENTS section" % path)
    return Def(path, units, rows, comps)


def to_dbu(um, units, what):
    """UM microns as a whole number of DEF units; Fail if it is not one."""
    v = um * units
    if abs(v - round(v)) > 1e-6:
        raise Fail("%s %s um is not a whole number of DEF units (%d per um)" % (what, um, units))
    return int(round(v))


def lef_macro(path, name):
    """{'size': (w, h) in um, 'site': SITE name or None} of MACRO NAME in the LEF at PATH."""
    if not os.path.isfile(path):
        raise Fail("LEF missing: %s" % path)
    with open(path, errors="replace") as f:
        text = f.read()
    m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(name), re.escape(name)), text, re.M | re.S)
    if not m:
        raise Fail("%s: no MACRO %s ... END %s" % (path, name, name))
    body = m.group(1)
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    sites = re.findall(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if len(sizes) != 1 or len(sites) > 1:
        raise Fail("%s: MACRO %s has %d SIZE and %d SITE lines" % (path, name, len(sizes), len(sites)))
    try:
        size = (float(sizes[0][0]), float(sizes[0][1]))
    except ValueError:
        raise Fail("%s: MACRO %s SIZE not understood: %s" % (path, name, sizes[0]))
    return {"size": size, "site": sites[0] if sites else None}

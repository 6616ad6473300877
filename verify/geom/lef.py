"""verify/lef --lef F --gds F --top CELL --out DIR [--committed F] [--site-lef F [--committed-site F]]

LEF pins against the layout. Every RECT (and POLYGON) of every PORT of every
PIN of MACRO CELL must lie inside the union of the shapes, on the same layer,
of the nets that carry the pin's name as a text in the GDS top cell (Metal1 or
Metal2 text). Fails on an empty or unparsable LEF, a LEF without MACRO CELL or
without pins, a pin whose name is no net in the GDS, a pin shape off its
net, a SIZE that differs from the cell outline (prBoundary) in the GDS, and a
pin of the GDS (a text on a Metal1/Metal2 pin shape) that the LEF lacks, or
the other way round. With --committed F, the committed LEF must equal the one given by --lef
(text compare after dropping trailing whitespace of each line and of the file).

A CELL in spec cells.names is a slice, and is held to the slice's LEF form too:
the MACRO names SITE spec slice.site and SYMMETRY spec slice.macro_symmetry;
that site is defined exactly once in the LEFs read (--lef, and --site-lef,
the library LEF that flow/build_cell.tcl writes), with CLASS CORE, SYMMETRY
spec slice.site_symmetry and SIZE spec slice.width_grid BY spec slice.height;
the MACRO SIZE is a whole number of sites wide and one site high; every PIN
and OBS RECT or POLYGON lies inside SIZE. With --committed-site F, the
committed site LEF must equal the one given by --site-lef. Other cells (the
kit's, test cells) are not checked for these.
Writes DIR/lef.rpt.

LEF coordinates are read as layout coordinates: Magic writes pin geometry in
the cell's own coordinates with ORIGIN = minus the lower-left of the cell
outline, and the kit's cells have ORIGIN 0 0, so ORIGIN does not shift them.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import layers  # noqa: E402
from common import Fail  # noqa: E402

GATE = "lef"

# Top-level LEF statements that end with ';' and blocks that end with END <keyword>.
_SIMPLE_TOP = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
               "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "CLEARANCEMEASURE",
               "USEMINSPACING", "FIXEDMASK"}
_KEYWORD_BLOCKS = {"PROPERTYDEFINITIONS", "UNITS"}
_NAMED_BLOCKS = {"SITE", "MACRO"}
_SIMPLE_MACRO = {"CLASS", "FOREIGN", "ORIGIN", "PROPERTY",
                 "SOURCE", "EEQ", "LEQ", "POWER", "FIXEDMASK"}
_SIMPLE_SITE = {"ROWPATTERN"}
_SIMPLE_PIN = {"DIRECTION", "USE", "SHAPE", "NETEXPR", "MUSTJOIN", "TAPERRULE",
               "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "PROPERTY"}


class Tokens:
    """LEF tokens with line numbers; ';' is a token of its own, "..." one token."""

    def __init__(self, text):
        self.items = []
        for lineno, line in enumerate(text.splitlines(), 1):
            for m in re.finditer(r'"[^"]*"|#.*|;|[^\s;#"]+|"', line):
                if m.group(0).startswith("#"):
                    break  # comment to the end of the line
                if m.group(0) == '"':
                    raise Fail("unparsed LEF line %d: unbalanced quote" % lineno)
                self.items.append((m.group(0), lineno))
        self.i = 0

    def at_end(self):
        return self.i >= len(self.items)

    def peek(self):
        return self.items[self.i][0] if not self.at_end() else None

    def line(self):
        return self.items[min(self.i, len(self.items) - 1)][1] if self.items else 0

    def next(self, inside):
        if self.at_end():
            raise Fail("LEF is truncated: it ends inside %s" % inside)
        tok = self.items[self.i][0]
        self.i += 1
        return tok

    def statement(self, inside):
        """Tokens up to and including ';' (returned without it)."""
        out = []
        while True:
            tok = self.next(inside)
            if tok == ";":
                return out
            out.append(tok)

    def skip_block(self, end_words, inside):
        """Skip to the tokens END <end_words...>."""
        while True:
            tok = self.next(inside)
            if tok == "END" and self.peek() == end_words:
                self.next(inside)
                return


def _number(tok, lineno):
    try:
        return float(tok)
    except ValueError:
        raise Fail("unparsed LEF number %r at line %d" % (tok, lineno))


def parse_macro(text, top):
    """MACRO TOP of a LEF text: {'pins': {name: [(layer, kind, [(x, y), ...], lineno), ...]},
    'obs': [...], 'size': (w, h, lineno), 'sites': [(name, lineno)], 'symmetry': ([words], lineno)}."""
    macro, _ = parse_library(text, top)
    return macro


def parse_library(text, top):
    """(MACRO TOP or None if TOP is None, {site name: [definition, ...]}) of a LEF text.
    A site definition is {'class', 'symmetry', 'size': (w, h), 'lineno'}."""
    if not text.strip():
        raise Fail("LEF is empty")
    t = Tokens(text)
    if t.at_end():
        raise Fail("LEF holds no statements")
    macro, ended, sites = None, False, {}
    while not t.at_end():
        lineno = t.line()
        kw = t.next("the library")
        if kw == "END":
            what = t.next("END LIBRARY")
            if what != "LIBRARY":
                raise Fail("unparsed LEF line %d: END %s outside any block" % (lineno, what))
            ended = True
            if not t.at_end():
                raise Fail("LEF has text after END LIBRARY (line %d)" % t.line())
            break
        if kw in _SIMPLE_TOP:
            t.statement(kw)
        elif kw in _KEYWORD_BLOCKS:
            t.skip_block(kw, kw)
        elif kw in _NAMED_BLOCKS:
            name = t.next(kw)
            if kw == "MACRO" and name == top:
                if macro is not None:
                    raise Fail("LEF defines MACRO %s twice" % top)
                macro = _parse_macro_body(t, name)
            elif kw == "SITE":
                sites.setdefault(name, []).append(_parse_site_body(t, name, lineno))
            else:
                t.skip_block(name, "%s %s" % (kw, name))
        else:
            raise Fail("unparsed LEF line %d: %s" % (lineno, kw))
    if not ended:
        raise Fail("LEF is truncated: no END LIBRARY")
    if macro is None and top is not None:
        raise Fail("LEF has no MACRO %s" % top)
    return macro, sites


def _end_of(t, name, inside, line):
    """Reads the name after an END inside block INSIDE; Fail unless it is NAME."""
    end = t.next(inside)
    if end != name:
        raise Fail("unparsed LEF line %d: END %s inside %s" % (line, end, inside))


def _parse_site_body(t, name, lineno):
    inside = "SITE %s" % name
    site = {"class": None, "symmetry": [], "size": None, "lineno": lineno}
    while True:
        line = t.line()
        kw = t.next(inside)
        if kw == "END":
            _end_of(t, name, inside, line)
            return site
        words = t.statement(inside)
        if kw == "CLASS":
            site["class"] = " ".join(words)
        elif kw == "SYMMETRY":
            site["symmetry"] = words
        elif kw == "SIZE":
            if len(words) != 3 or words[1] != "BY":
                raise Fail("unparsed LEF line %d: SIZE %s" % (line, " ".join(words)))
            site["size"] = (_number(words[0], line), _number(words[2], line))
        elif kw not in _SIMPLE_SITE:
            raise Fail("unparsed LEF line %d: %s inside %s" % (line, kw, inside))


def _parse_macro_body(t, name):
    inside = "MACRO %s" % name
    pins, size, obs, sites, symmetry = {}, None, [], [], None
    while True:
        lineno = t.line()
        kw = t.next(inside)
        if kw == "END":
            _end_of(t, name, inside, lineno)
            break
        if kw == "SIZE":
            words = t.statement(kw)
            if len(words) != 3 or words[1] != "BY":
                raise Fail("unparsed LEF line %d: SIZE %s" % (lineno, " ".join(words)))
            size = (_number(words[0], lineno), _number(words[2], lineno), lineno)
        elif kw == "SITE":
            words = t.statement(kw)
            if not words:
                raise Fail("unparsed LEF line %d: SITE without a name" % lineno)
            sites.append((words[0], lineno))
        elif kw == "SYMMETRY":
            symmetry = (t.statement(kw), lineno)
        elif kw in _SIMPLE_MACRO:
            t.statement(kw)
        elif kw == "PIN":
            pin = t.next(inside)
            if pin in pins:
                raise Fail("LEF MACRO %s defines PIN %s twice" % (name, pin))
            pins[pin] = _parse_pin(t, pin)
        elif kw == "OBS":
            obs += _parse_geometry(t, "OBS of %s" % name, obs=True)
        else:
            raise Fail("unparsed LEF line %d: %s inside %s" % (lineno, kw, inside))
    if not pins:
        raise Fail("LEF MACRO %s has no pins" % name)
    if size is None:
        raise Fail("LEF MACRO %s has no SIZE" % name)
    return {"pins": pins, "size": size, "obs": obs, "sites": sites, "symmetry": symmetry}


def _parse_pin(t, pin):
    inside = "PIN %s" % pin
    shapes = []
    while True:
        lineno = t.line()
        kw = t.next(inside)
        if kw == "END":
            _end_of(t, pin, inside, lineno)
            break
        if kw in _SIMPLE_PIN or kw.startswith("ANTENNA"):
            t.statement(kw)
        elif kw == "PORT":
            shapes += _parse_geometry(t, inside)
        else:
            raise Fail("unparsed LEF line %d: %s inside %s" % (lineno, kw, inside))
    if not shapes:
        raise Fail("LEF PIN %s has no port shapes" % pin)
    return shapes


def _parse_geometry(t, inside, obs=False):
    """A PORT or OBS body up to its END: [(layer, points, lineno)]."""
    layer, shapes = None, []
    while True:
        lineno = t.line()
        kw = t.next(inside)
        if kw == "END":
            return shapes
        words = t.statement(inside)
        if kw == "LAYER":
            if not words:
                raise Fail("unparsed LEF line %d: LAYER without a name" % lineno)
            layer = words[0]
        elif kw in ("CLASS", "WIDTH"):
            pass
        elif kw in ("RECT", "POLYGON"):
            if words and words[0] == "MASK":
                words = words[2:]
            nums = [_number(w, lineno) for w in words]
            if layer is None:
                raise Fail("LEF line %d: %s before any LAYER in %s" % (lineno, kw, inside))
            if kw == "RECT":
                if len(nums) != 4:
                    raise Fail("unparsed LEF line %d: RECT needs 4 numbers" % lineno)
                x1, y1, x2, y2 = nums
                pts = [(min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2))]
            else:
                if len(nums) < 6 or len(nums) % 2:
                    raise Fail("unparsed LEF line %d: POLYGON needs 3 or more points" % lineno)
                pts = list(zip(nums[0::2], nums[1::2]))
            shapes.append((layer, kw, pts, lineno))
        elif obs and kw == "VIA":
            pass
        else:
            raise Fail("unparsed LEF line %d: %s inside %s" % (lineno, kw, inside))


def _to_dbu(value, dbu, lineno):
    v = value / dbu
    if abs(v - round(v)) > 1e-6:
        raise Fail("LEF line %d: coordinate %g is off the %g um database grid" % (lineno, value, dbu))
    return int(round(v))


def _region(db, kind, pts, dbu, lineno):
    if kind == "RECT":
        (x1, y1), (x2, y2) = pts
        b = db.Box(_to_dbu(x1, dbu, lineno), _to_dbu(y1, dbu, lineno),
                   _to_dbu(x2, dbu, lineno), _to_dbu(y2, dbu, lineno))
        if b.empty() or b.area() == 0:
            raise Fail("LEF line %d: RECT has no area" % lineno)
        return db.Region(b)
    poly = db.Polygon([db.Point(_to_dbu(x, dbu, lineno), _to_dbu(y, dbu, lineno)) for x, y in pts])
    if poly.area() == 0:
        raise Fail("LEF line %d: POLYGON has no area" % lineno)
    return db.Region(poly)


def _normalized_lines(path):
    with open(path, errors="replace") as f:
        lines = [line.rstrip() for line in f.read().split("\n")]
    while lines and not lines[-1]:
        lines.pop()
    return lines


def run(argv):
    p = common.parser(GATE, __doc__)
    p.add_argument("--lef", required=True)
    p.add_argument("--gds", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--committed")
    p.add_argument("--site-lef")
    p.add_argument("--committed-site")
    args = common.parse_args(p, argv)
    if args.committed is not None:
        common.input_file(args.committed, "committed LEF")
    if args.committed_site is not None and args.site_lef is None:
        raise Fail("bad arguments: --committed-site needs --site-lef")
    for path, what in ((args.site_lef, "site LEF"), (args.committed_site, "committed site LEF")):
        if path is not None:
            common.input_file(path, what)

    common.input_file(args.lef, "LEF")
    with open(args.lef, errors="replace") as f:
        macro, sites = parse_library(f.read(), args.top)
    site_defs = [(name, d, args.lef) for name, ds in sites.items() for d in ds]
    if args.site_lef is not None:
        with open(args.site_lef, errors="replace") as f:
            _, more = parse_library(f.read(), None)
        if not more:
            raise Fail("site LEF %s defines no SITE" % args.site_lef)
        site_defs += [(name, d, args.site_lef) for name, ds in more.items() for d in ds]

    import klayout.db as db
    layout, top = common.load_gds(args.gds, args.top)
    dbu = layout.dbu
    conn = common.Connectivity(layout, top)

    lines = ["# LEF pins of %s: %s against %s" % (args.top, os.path.abspath(args.lef),
                                                  os.path.abspath(args.gds)),
             "# each pin shape must lie inside the shapes of its layer on the nets named by the pin's text"]
    problems, nshapes = [], 0
    for pin in sorted(macro["pins"]):
        nets, loose = conn.nets_named(pin)
        for text in loose:
            problems.append("pin text %s lies on no metal shape" % text)
        if not nets:
            problems.append("pin %s is missing in the GDS (no Metal1/Metal2 text %s on a shape in %s)"
                            % (pin, pin, args.top))
            lines.append("pin %s nets none" % pin)
            continue
        lines.append("pin %s nets %d" % (pin, len(nets)))
        for layer, kind, pts, lineno in macro["pins"][pin]:
            nshapes += 1
            if layer not in layers.LEF_LAYERS:
                problems.append("pin %s (LEF line %d) on layer %s, which this gate does not map to GDS "
                                "(known: %s)" % (pin, lineno, layer, " ".join(sorted(layers.LEF_LAYERS))))
                continue
            shape = _region(db, kind, pts, dbu, lineno)
            on_net = db.Region()
            for net in nets.values():
                on_net += conn.shapes(net, layers.LEF_LAYERS[layer])
            off = shape - on_net.merged()
            where = "%s %s" % (kind, " ".join("%g %g" % xy for xy in pts))
            if off.is_empty():
                lines.append("  %s %s line %d on its net" % (layer, where, lineno))
            else:
                lines.append("  %s %s line %d OFF its net by %.4f um2" % (layer, where, lineno,
                                                                        off.area() * dbu * dbu))
                problems.append("pin %s shape %s on %s (LEF line %d) is off its net's shapes (%.4f um2 outside)"
                                % (pin, where, layer, lineno, off.area() * dbu * dbu))

    # SIZE against the cell outline.
    w, h, size_line = macro["size"]
    outline = db.Region(top.begin_shapes_rec(layout.layer(*layers.gds("outline"))))
    if outline.is_empty():
        problems.append("the GDS has no outline (%s) in %s" % (layers.LAYERS["outline"][0], args.top))
    else:
        box = outline.bbox()
        ow, oh = box.width() * dbu, box.height() * dbu
        same = abs(ow - w) < dbu / 2 and abs(oh - h) < dbu / 2
        lines.append("size LEF %g x %g (line %d), outline %g x %g: %s"
                     % (w, h, size_line, ow, oh, "equal" if same else "DIFFERENT"))
        if not same:
            problems.append("LEF SIZE %g BY %g (line %d) differs from the outline %g x %g in the GDS"
                            % (w, h, size_line, ow, oh))

    # The set of pins: texts on pin shapes in the GDS against the LEF's PINs.
    gds_pins = set()
    for text_layer, pin_layer in layers.PIN_LAYERS.values():
        pin_shapes = db.Region(top.begin_shapes_rec(layout.layer(*layers.gds(pin_layer)))).merged()
        it = top.begin_shapes_rec(layout.layer(*layers.gds(text_layer)))
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                pos = it.trans() * shape.text.trans.disp
                if not pin_shapes.interacting(db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))).is_empty():
                    gds_pins.add(shape.text.string)
            it.next()
    lef_pins = set(macro["pins"])
    lines.append("pins in the GDS (texts on pin shapes): %s" % " ".join(sorted(gds_pins)))
    for name in sorted(gds_pins - lef_pins):
        problems.append("GDS pin %s has no PIN in the LEF" % name)
    for name in sorted(lef_pins - gds_pins):
        problems.append("LEF PIN %s is no pin (text on a pin shape) in the GDS" % name)

    is_slice = args.top in common.tcl_list(common.spec("cells.names"))
    if is_slice:
        _slice_form(macro, site_defs, dbu, lines, problems)
    else:
        lines.append("site: %s is not a slice of spec cells.names; its site and SIZE bounds are not checked" % args.top)

    for what, regenerated, committed in (("LEF", args.lef, args.committed),
                                         ("site LEF", args.site_lef, args.committed_site)):
        if committed is None:
            continue
        new, old = _normalized_lines(regenerated), _normalized_lines(committed)
        if new == old:
            lines.append("committed %s equals the regenerated %s" % (os.path.abspath(committed), what))
        else:
            n = next((i for i, (a, b) in enumerate(zip(new, old)) if a != b), min(len(new), len(old)))
            got = old[n] if n < len(old) else "<end of file>"
            want = new[n] if n < len(new) else "<end of file>"
            msg = ("committed %s %s differs from the regenerated one at line %d: committed %r, regenerated %r"
                   % (what, committed, n + 1, got.strip(), want.strip()))
            lines.append(msg)
            problems.append(msg)
    common.report_or_fail(args.out, "lef.rpt", lines, problems)
    return "%d pins, %d pin shapes on their nets%s%s%s" % (
        len(macro["pins"]), nshapes,
        "; site %s as the spec, every PIN and OBS shape inside SIZE" % common.spec("slice.site") if is_slice else "",
        "; committed LEF equals the regenerated one" if args.committed else "",
        "; committed site LEF equals the regenerated one" if args.committed_site else "")


def _same(a, b, dbu):
    return abs(a - b) < dbu / 2


def _slice_form(macro, site_defs, dbu, lines, problems):
    """The LEF form of a slice: its site (named, defined once, as the spec) and every shape inside SIZE."""
    want = common.spec("slice.site")
    grid, height = common.spec_number("slice.width_grid"), common.spec_number("slice.height")
    names = macro["sites"]
    if not names:
        problems.append("MACRO names no SITE; a slice names SITE %s (spec slice.site)" % want)
    elif [n for n, _ in names] != [want]:
        problems.append("MACRO names SITE %s (line %d), not %s (spec slice.site)"
                        % (" ".join(n for n, _ in names), names[0][1], want))
    else:
        lines.append("macro names SITE %s (line %d)" % (want, names[0][1]))
    sym_want = common.tcl_list(common.spec("slice.macro_symmetry"))
    sym, sym_line = macro["symmetry"] or ([], 0)
    if sorted(sym) != sorted(sym_want):
        problems.append("MACRO SYMMETRY %s (line %d), not %s (spec slice.macro_symmetry)"
                        % (" ".join(sym) or "none", sym_line, " ".join(sym_want)))
    defs = [(d, path) for name, d, path in site_defs if name == want]
    if len(defs) != 1:
        problems.append("SITE %s is defined %d times in the LEFs read (%s), not once"
                        % (want, len(defs), ", ".join(sorted({p for _, _, p in site_defs})) or "no site definitions"))
    else:
        d, path = defs[0]
        where = "SITE %s (%s line %d)" % (want, path, d["lineno"])
        site_sym = common.tcl_list(common.spec("slice.site_symmetry"))
        if d["class"] != "CORE":
            problems.append("%s CLASS %s, not CORE" % (where, d["class"]))
        if sorted(d["symmetry"]) != sorted(site_sym):
            problems.append("%s SYMMETRY %s, not %s (spec slice.site_symmetry)"
                            % (where, " ".join(d["symmetry"]) or "none", " ".join(site_sym)))
        if d["size"] is None:
            problems.append("%s has no SIZE" % where)
        else:
            sw, sh = d["size"]
            same = _same(sw, grid, dbu) and _same(sh, height, dbu)
            lines.append("site %s SIZE %g BY %g, spec slice.width_grid %g BY slice.height %g: %s"
                         % (where, sw, sh, grid, height, "equal" if same else "DIFFERENT"))
            if not same:
                problems.append("%s SIZE %g BY %g differs from spec slice.width_grid %g BY slice.height %g"
                                % (where, sw, sh, grid, height))
            w, h, size_line = macro["size"]
            n = w / sw if sw > 0 else 0
            if sw <= 0 or abs(n - round(n)) * sw > dbu / 2 or not _same(h, sh, dbu):
                problems.append("MACRO SIZE %g BY %g (line %d) is not a whole number of %s sites (%g BY %g)"
                                % (w, h, size_line, want, sw, sh))
    # Every PIN and OBS shape inside SIZE.
    w, h, _ = macro["size"]
    shapes = [("PIN %s" % pin, s) for pin in sorted(macro["pins"]) for s in macro["pins"][pin]]
    shapes += [("OBS", s) for s in macro["obs"]]
    outside = 0
    for owner, (layer, kind, pts, lineno) in shapes:
        xs, ys = [x for x, _ in pts], [y for _, y in pts]
        past = max(-min(xs), -min(ys), max(xs) - w, max(ys) - h)
        if past > dbu / 2:
            outside += 1
            problems.append("%s %s %s (LEF line %d) on %s reaches %.3f um past SIZE %g BY %g"
                            % (owner, kind, " ".join("%g %g" % xy for xy in pts), lineno, layer, past, w, h))
    lines.append("shapes inside SIZE %g BY %g: %d of %d" % (w, h, len(shapes) - outside, len(shapes)))


if __name__ == "__main__":
    common.main(GATE, run)

"""Summarise a KLayout LVS database (*.lvsdb): what did not match.

  lvsdb_report.py --lvsdb F

Prints one line per circuit, and per device, net and pin pair that is not a
plain match (a pin pair also when its two names differ), with W and L of both sides for device pairs, then
`OK circuits=N unmatched=N param_diffs=N`. A file that does not load is an
ERROR (exit 1). This only explains a mismatch; the gate's verdict comes from
the deck's log.
"""
import argparse

from helper import GateError, run


def report(a):
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(a.lvsdb)
    except Exception as e:
        raise GateError("cannot read LVS database %s: %s" % (a.lvsdb, str(e).strip()))
    xref = lvs.xref()
    if xref is None:
        raise GateError("LVS database %s holds no comparison" % a.lvsdb)
    S = db.NetlistCrossReference
    status_name = {S.Match: "match", S.MatchWithWarning: "match-with-warning",
                   S.Mismatch: "mismatch", S.NoMatch: "no-match", S.Skipped: "skipped"}

    def st(x):
        return status_name.get(x, str(x))

    def nm(obj, attr="name"):
        if obj is None:
            return "(none)"
        v = getattr(obj, attr)
        return v() if callable(v) else v

    circuits = unmatched = param_diffs = 0
    for cp in xref.each_circuit_pair():
        circuits += 1
        print("CIRCUIT layout=%s schematic=%s status=%s" % (nm(cp.first()), nm(cp.second()), st(cp.status())))
        for dp in xref.each_device_pair(cp):
            d1, d2 = dp.first(), dp.second()
            diffs = []
            if d1 is not None and d2 is not None:
                for par in ("W", "L"):
                    v1, v2 = d1.parameter(par), d2.parameter(par)
                    if abs(v1 - v2) > 1e-9 * max(abs(v1), abs(v2), 1e-12):
                        # Nine digits and a relative change in %g: the deck reports changes down to
                        # 1e-6 (spec lvs.klayout_w_min_change), which %.6g and %.2f would print as equal.
                        diffs.append("%s layout %.9g schematic %.9g (%+.3g%%)" % (par, v1, v2, 100.0 * (v2 - v1) / v1))
            if dp.status() == S.Match and not diffs:
                continue
            unmatched += 1
            param_diffs += bool(diffs)
            print("DEVICE layout=%s schematic=%s status=%s%s"
                  % (nm(d1, "expanded_name"), nm(d2, "expanded_name"), st(dp.status()),
                     (" parameters: " + "; ".join(diffs)) if diffs else ""))
        for np_ in xref.each_net_pair(cp):
            if np_.status() != S.Match:
                unmatched += 1
                print("NET layout=%s schematic=%s status=%s" % (nm(np_.first()), nm(np_.second()), st(np_.status())))
        for pp in xref.each_pin_pair(cp):
            p1, p2 = pp.first(), pp.second()
            # The deck's strict port mode also wants paired pins to carry the same name.
            renamed = p1 is not None and p2 is not None and p1.name().lower() != p2.name().lower()
            if pp.status() != S.Match or renamed:
                unmatched += 1
                print("PIN layout=%s schematic=%s status=%s" % (nm(p1), nm(p2),
                      "paired-with-other-name" if pp.status() == S.Match else st(pp.status())))
    print("OK circuits=%d unmatched=%d param_diffs=%d" % (circuits, unmatched, param_diffs))


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--lvsdb", required=True)
    run(report, p.parse_args())


if __name__ == "__main__":
    main()

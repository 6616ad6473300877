"""Count DRC errors per rule in a KLayout report database (*.lyrdb).

  drc_report.py --lyrdb F --top CELL [--where N]

Prints one `RULE <name> <count>` line per rule with errors (with --where N,
also `WHERE <rule> x1 y1 x2 y2` in um, the bounding box of each of its first N
errors), then
`OK top=<cell> rules=<categories> errors=<total>`. Fails (ERROR line, exit 1)
when the file does not load, names another top cell, or holds no rule
categories at all (a report that checked nothing).
"""
import argparse

from helper import GateError, run


def report(a):
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    try:
        r.load(a.lyrdb)
    except Exception as e:
        raise GateError("cannot load DRC report %s: %s" % (a.lyrdb, str(e).strip()))
    if r.top_cell_name != a.top:
        raise GateError("DRC report %s is for cell '%s', not %s" % (a.lyrdb, r.top_cell_name, a.top))

    # Rule categories may nest; an item belongs to its own (leaf) category.
    names = {}

    def walk(cat, prefix):
        name = prefix + cat.name()
        names[cat.rdb_id()] = name
        for sub in cat.each_sub_category():
            walk(sub, name + "/")

    for cat in r.each_category():
        walk(cat, "")
    if not names:
        raise GateError("DRC report %s holds no rule categories (nothing was checked)" % a.lyrdb)

    counts = {}
    where = []
    total = 0
    for item in r.each_item():
        name = names.get(item.category_id(), "category#%d" % item.category_id())
        counts[name] = counts.get(name, 0) + 1
        total += 1
        if counts[name] <= a.where:
            where.append("WHERE %s %s" % (name, _bbox(item)))
    if total != r.num_items():
        raise GateError("DRC report %s: %d items read, %d declared" % (a.lyrdb, total, r.num_items()))
    for name in sorted(counts):
        print("RULE %s %d" % (name, counts[name]))
    for line in sorted(where):
        print(line)
    print("OK top=%s rules=%d errors=%d" % (r.top_cell_name, len(names), total))


def _bbox(item):
    """Bounding box (um) of an item's geometry values, as 'x1 y1 x2 y2'."""
    import klayout.db as db
    box = db.DBox()
    for v in item.each_value():
        for kind in ("box", "polygon", "edge_pair", "edge", "path"):
            if getattr(v, "is_" + kind)():
                g = getattr(v, kind)()
                box += g if kind == "box" else g.bbox()
    return "none" if box.empty() else "%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top)


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--lyrdb", required=True)
    p.add_argument("--top", required=True)
    p.add_argument("--where", type=int, default=0)
    run(report, p.parse_args())


if __name__ == "__main__":
    main()

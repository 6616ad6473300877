"""Count DRC errors per rule in a KLayout report database (*.lyrdb).

  drc_report.py --lyrdb F --top CELL

Prints one `RULE <name> <count>` line per rule with errors, then
`OK top=<cell> rules=<categories> errors=<total>`. Fails (ERROR line, exit 1)
when the file does not load, names another top cell, or holds no rule
categories at all (a report that checked nothing).
"""
import argparse
import sys


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--lyrdb", required=True)
    p.add_argument("--top", required=True)
    a = p.parse_args()
    try:
        import klayout.rdb as rdb
    except ImportError as e:
        print("ERROR: the klayout Python module is missing (%s); set PYTHON_EXE" % e)
        sys.exit(1)
    r = rdb.ReportDatabase("")
    try:
        r.load(a.lyrdb)
    except Exception as e:
        print("ERROR: cannot load DRC report %s: %s" % (a.lyrdb, str(e).strip()))
        sys.exit(1)
    if r.top_cell_name != a.top:
        print("ERROR: DRC report %s is for cell '%s', not %s" % (a.lyrdb, r.top_cell_name, a.top))
        sys.exit(1)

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
        print("ERROR: DRC report %s holds no rule categories (nothing was checked)" % a.lyrdb)
        sys.exit(1)

    counts = {}
    total = 0
    for item in r.each_item():
        name = names.get(item.category_id(), "category#%d" % item.category_id())
        counts[name] = counts.get(name, 0) + 1
        total += 1
    if total != r.num_items():
        print("ERROR: DRC report %s: %d items read, %d declared" % (a.lyrdb, total, r.num_items()))
        sys.exit(1)
    for name in sorted(counts):
        print("RULE %s %d" % (name, counts[name]))
    print("OK top=%s rules=%d errors=%d" % (r.top_cell_name, len(names), total))


if __name__ == "__main__":
    main()

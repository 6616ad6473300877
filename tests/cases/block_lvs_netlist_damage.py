# deliberate test bug: writes a damaged copy of a block's CDL (OpenROAD write_cdl output) for verify/block lvs.
"""Damage a copy of a block's CDL; one change per run, every other line copied as it is.

  block_lvs_netlist_damage.py --netlist F --block B --out G MODE ...

MODE:
  swap-pins --cell C --schematic S --swap "P1 P2"
      in .SUBCKT B, the first call of subcircuit C in the order of instance names
      gets the nets of its pins P1 and P2 swapped (positions from the .subckt C
      line of the cell's schematic S). Prints `OK instance=... P1=<net> P2=<net>`.
  swap-ports --swap "P1 P2"
      ports P1 and P2 change places on the .SUBCKT B line (with its + lines).
      Prints `OK ports=...`.
  rename-master --cell C --to N
      every call of C in .SUBCKT B calls N instead. Prints `OK renamed=<count>`.
Prints `ERROR: ...` and exits 1 when the line, call or pin is missing.
"""
import argparse
import sys


def die(msg):
    print("ERROR: %s" % msg)
    sys.exit(1)


def ports_of(path, cell):
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
                return [t for t in w[2:] if "=" not in t]
    die("no .subckt %s in %s" % (cell, path))


def logical(raw):
    """[first raw index, last raw index, words] of each non-comment logical line."""
    out = []
    for i, line in enumerate(raw):
        s = line.strip()
        if s.startswith("+") and out:
            out[-1][1] = i
            out[-1][2] += s[1:].split()
        elif s and not s.startswith("*"):
            out.append([i, i, s.split()])
    return out


def calls_in(lines, block, cell):
    """(instance, first, last, words) of each call of CELL inside .SUBCKT BLOCK."""
    calls, inside = [], False
    for first, last, w in lines:
        key = w[0].lower()
        if key == ".subckt":
            inside = len(w) > 1 and w[1] == block
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            nets = [t for t in w[1:] if "=" not in t]
            if nets and nets[-1] == cell:
                calls.append((w[0], first, last, w))
    if not calls:
        die("no call of %s in .SUBCKT %s" % (cell, block))
    return calls


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--netlist", required=True)
    p.add_argument("--block", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("mode", choices=("swap-pins", "swap-ports", "rename-master"))
    p.add_argument("--cell")
    p.add_argument("--schematic")
    p.add_argument("--swap")
    p.add_argument("--to")
    a = p.parse_args()
    with open(a.netlist) as f:
        raw = f.read().split("\n")
    lines = logical(raw)
    edits = []  # (first, last, new text)

    if a.mode == "swap-pins":
        ports = ports_of(a.schematic, a.cell)
        p1, p2 = a.swap.split()
        if p1 not in ports or p2 not in ports:
            die("%s has ports %s, not both %s" % (a.cell, ports, a.swap))
        name, first, last, w = sorted(calls_in(lines, a.block, a.cell))[0]
        nets = w[1:1 + len(ports)]
        if len(nets) != len(ports) or len(w) < 2 + len(ports) or w[1 + len(ports)] != a.cell:
            die("%s does not have one net per port of %s" % (name, a.cell))
        i1, i2 = ports.index(p1), ports.index(p2)
        nets[i1], nets[i2] = nets[i2], nets[i1]
        edits.append((first, last, " ".join([name] + nets + w[1 + len(ports):])))
        result = "instance=%s %s=%s %s=%s" % (name, p1, nets[i1], p2, nets[i2])
    elif a.mode == "swap-ports":
        p1, p2 = a.swap.split()
        head = [x for x in lines if x[2][:2] == [".SUBCKT", a.block]]
        if len(head) != 1:
            die("%d .SUBCKT %s lines in %s" % (len(head), a.block, a.netlist))
        first, last, w = head[0]
        words = w[2:]
        if p1 not in words or p2 not in words:
            die(".SUBCKT %s has no port %s or %s" % (a.block, p1, p2))
        i1, i2 = words.index(p1), words.index(p2)
        words[i1], words[i2] = words[i2], words[i1]
        edits.append((first, last, " ".join([".SUBCKT", a.block] + words)))
        result = "ports=%s" % " ".join(words)
    else:
        calls = calls_in(lines, a.block, a.cell)
        for name, first, last, w in calls:
            w = list(w)
            w[max(i for i, t in enumerate(w) if "=" not in t)] = a.to
            edits.append((first, last, " ".join(w)))
        result = "renamed=%d" % len(calls)

    for first, last, text in sorted(edits, reverse=True):
        raw[first:last + 1] = [text]
    with open(a.out, "w") as f:
        f.write("\n".join(raw))
    print("OK " + result)


if __name__ == "__main__":
    main()

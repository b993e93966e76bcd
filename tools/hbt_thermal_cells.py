#!/usr/bin/env python3
"""hbt_thermal_cells: the static rise of each HBT line of the cells, from measure tables.

    hbt_thermal_cells.py --circuits DIR [--circuits DIR] --corner tt=TABLE[,TABLE...]
                         [--corner ss=...] [--corner ff=...]

The tables are tools/hbt_thermal.py's (one row a self-heated device, named by its instance
path, q.<path>.<line>.<model>). Each device's parent path is matched to the cell whose HBT
lines (the X lines on npn13G2* of its .subckt in DIR) hold every line found under it (the
smallest such cell; none or two is an error), so every instance of a cell in every table
counts (a parent that no cell fits, a bench's own load model, is named on stderr and
skipped). A cell line's figure is the mean over all its instances and, for the lines of a
symmetric group (a differential pair, its followers and their tails: SYMMETRIC below), over
the group: over random data both sides of a pair carry the same mean power, and one figure
keeps the pair matched where a bench's pattern heats one side more. Printed for each line:
the instances counted, the tt mean and the span of the tt figures behind it (instances and
pair sides), the largest tt swing of a thermal node, and the ss and ff means.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hbt_thermal as ht  # noqa: E402

SYMMETRIC = {
    "harx_ctle": [["xq1", "xq2"], ["xqt1", "xqt2"]],
    "harx_cml_latch": [["xqd1", "xqd2"], ["xqh1", "xqh2"], ["xqc1", "xqc2"]],
    "harx_cml_xor": [["xqf1", "xqf2"], ["xqs1", "xqs2"], ["xqa1", "xqa2", "xqa3", "xqa4"],
                     ["xqb1", "xqb2"]],
    "harx_cml_buf": [["xq1", "xq2"], ["xqf1", "xqf2"], ["xqtf1", "xqtf2"]],
    "harx_ring_stage": [["xqp1", "xqp2"], ["xqs1", "xqs2"]],
    "harx_cp": [["xqfup", "xqfun"], ["xqfdp", "xqfdn"], ["xqtf1", "xqtf2"], ["xqtf3", "xqtf4"]],
    "harx_cml2cmos": [["xqfp", "xqfn"], ["xqdp", "xqdn"]],
    "harx_alexander_pd": [["xqy1a", "xqy1b", "xqy2a", "xqy2b", "xqy3a", "xqy3b", "xqy4a", "xqy4b"],
                          ["xqd1a", "xqd1b", "xqd2a", "xqd2b", "xqd3a", "xqd3b", "xqd4a", "xqd4b"],
                          ["xqy1t", "xqy2t", "xqy3t", "xqy4t"]],
}


def cell_lines(dirs):
    """{cell: [HBT line names, lower case]} from the .subckt blocks of the .sp files."""
    cells = {}
    for d in dirs:
        if not os.path.isdir(d):
            raise ht.ThermalError(f"circuit directory {d} is missing")
        for f in sorted(os.listdir(d)):
            if not f.endswith(".sp"):
                continue
            cur = None
            with open(os.path.join(d, f)) as fh:
                for line in fh:
                    w = line.split()
                    if not w or w[0].startswith("*"):
                        continue
                    if w[0].lower() == ".subckt":
                        cur = w[1].lower()
                        cells.setdefault(cur, [])
                    elif w[0].lower() == ".ends":
                        cur = None
                    elif cur and w[0][0] in "xX" and any(re.match(r"npn13g2", t.lower()) for t in w[1:]):
                        cells[cur].append(w[0].lower())
    return {c: v for c, v in cells.items() if v}


def assign(devices, cells):
    """{(cell, line): [device]} for the devices of `devices` under a cell instance."""
    by_parent = {}
    for dev in devices:
        m = re.match(r"^q\.(.+)\.([^.]+)\.[^.]+$", dev)
        if not m:
            continue                              # a bench's own device at the top level
        by_parent.setdefault(m.group(1), {})[m.group(2)] = dev
    out = {}
    for parent, lines in sorted(by_parent.items()):
        cands = [c for c, ls in cells.items() if set(lines) <= set(ls)]
        if not cands:                             # a bench's own subcircuit (a load model)
            print(f"hbt_thermal_cells: {parent} is no cell's instance (skipped): "
                  f"{' '.join(sorted(lines))}", file=sys.stderr)
            continue
        best = min(len(cells[c]) for c in cands)
        cands = [c for c in cands if len(cells[c]) == best]
        if len(cands) > 1:
            raise ht.ThermalError(f"the lines under {parent} fit {cands}")
        for line, dev in lines.items():
            out.setdefault((cands[0], line), []).append(dev)
    return out


def rises(tables):
    """{device: (rise, swing)} over the tables (a device in two tables counts twice: the
    tables are of different benches, so the name is of another instance)."""
    out = {}
    for k, t in enumerate(tables):
        for line in open(t):
            w = line.split()
            if not w or w[0].startswith("#") or w[0] == "device":
                continue
            if len(w) < 11:
                raise ht.ThermalError(f"{t}: a short row")
            out[(k, w[0])] = (float(w[5]), float(w[6]))
    if not out:
        raise ht.ThermalError("the tables hold no row")
    return out


def summarize(dirs, corner_tables, skip=None):
    cells = cell_lines(dirs)
    per = {}
    for corner, tables in corner_tables.items():
        r = rises(tables)
        groups = {}
        for k in range(len(tables)):
            devs = [d for (kk, d) in r if kk == k and not (skip and re.search(skip, d))]
            for key, lst in assign(devs, cells).items():
                groups.setdefault(key, []).extend(r[(k, d)] for d in lst)
        per[corner] = groups
    if "tt" not in per:
        raise ht.ThermalError("no tt tables")
    rows = []
    for (cell, line) in sorted(per["tt"]):
        group = [line]
        for g in SYMMETRIC.get(cell, []):
            if line in g:
                group = g
        vals = {}
        for corner, groups in per.items():
            v = [x for l in group for x in groups.get((cell, l), [])]
            vals[corner] = v
        tt = vals["tt"]
        n = len(per["tt"].get((cell, line), []))
        mean = lambda v: sum(x for x, _ in v) / len(v) if v else float("nan")  # noqa: E731
        rows.append((cell, line, n, mean(tt), min(x for x, _ in tt), max(x for x, _ in tt),
                     max(s for _, s in tt), mean(vals.get("ss", [])), mean(vals.get("ff", []))))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--circuits", action="append", required=True)
    ap.add_argument("--corner", action="append", required=True, help="CORNER=TABLE[,TABLE...]")
    ap.add_argument("--skip", help="devices left out (a regex on their names): instances that "
                    "a bench holds in a state the lane does not use")
    a = ap.parse_args(argv)
    try:
        ct = {}
        for spec in a.corner:
            c, _, ts = spec.partition("=")
            if not ts:
                raise ht.ThermalError(f"--corner {spec}: CORNER=TABLE[,TABLE...]")
            ct[c] = ts.split(",")
        rows = summarize(a.circuits, ct, a.skip)
    except (ht.ThermalError, OSError, ValueError) as e:
        print(f"hbt_thermal_cells: {e}", file=sys.stderr)
        return 1
    print("cell line instances tt_k tt_min_k tt_max_k tt_swing_k ss_k ff_k")
    for cell, line, n, m, lo, hi, sw, ss, ff in rows:
        print(f"{cell} {line} {n} {m:.3f} {lo:.3f} {hi:.3f} {sw:.3f} {ss:.3f} {ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

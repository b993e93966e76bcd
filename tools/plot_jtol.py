#!/usr/bin/env python3
"""Plot the link model's jitter tolerance against the sinusoidal jitter's frequency.

For each corner given, runs build/cmake/bin/harx-model on that corner's block runs (the
blocks folder that the model bench, benches/model/model.sh, writes) once for each SJ
frequency, with that corner's vdd and stimulus as the locked signoff/harx.limits.toml gives
them (offset_ppm, rj_ps, ripple_vpp, ripple_hz; seed 1, as the model bench), and reads the
jtol_uipp that it prints: the largest sinusoidal jitter whose estimated bit error rate holds
1e-12 (its search stops at 64 UIpp, so a point at 64 means "at least 64"; a 0, no tolerance
at all, is drawn on a floor line at 0.01 UIpp). Draws docs/plots/jtol.png (1 to 200 MHz:
FREQS_HZ says why not lower) with the specification's point (the row jitter_tolerance's
0.15 UIpp at the corners' sj_hz) and says that the curve is the model's estimate. A run that
fails or prints no jtol_uipp, an unknown corner or a missing parameter stops the plot. Python
is for plots only.

    python3 tools/plot_jtol.py --corner tt BLOCKS [--corner ss BLOCKS ...]
                               --run "WHICH RUN MADE THE BLOCK RUNS" [--out docs/plots/jtol.png]
                               [--jobs N]   (harx-model runs at once, one thread each; 1)
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "cmake", "bin", "harx-model")
LIMITS = os.path.join(ROOT, "signoff", "harx.limits.toml")
# 1 to 200 MHz: a run at 0.4 MHz had not ended after 80 CPU minutes (SJ periods of 25,000 bits
# and a tolerance far above the specification's point: the likely cause, not measured run by
# run; docs/notes/jtol-plot-slow-sj-cost.md), so the scan starts at 1 MHz, where the tolerance
# is already at the search's top at tt
FREQS_HZ = [1e6, 2e6, 4e6, 10e6, 20e6, 40e6, 100e6, 200e6]
SEARCH_TOP = 64.0
FLOOR_UIPP = 0.01  # where a tolerance of 0 is drawn
STIMULUS = ["offset_ppm", "rj_ps", "ripple_vpp", "ripple_hz", "sj_hz"]


def read_limits():
    """The corners (name: vdd and params) and the row jitter_tolerance's min."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    corners = {}
    for c in lim.get("corner", []):
        p = c.get("params", {})
        missing = [k for k in STIMULUS if k not in p] + ([] if "vdd" in c else ["vdd"])
        if missing:
            sys.exit("plot_jtol: corner %s in %s lacks %s" % (c.get("name"), LIMITS, missing))
        corners[c["name"]] = dict(p, vdd=c["vdd"])
    rows = [r for r in lim.get("spec", []) if r.get("name") == "jitter_tolerance"]
    if len(rows) != 1 or "min" not in rows[0]:
        sys.exit("plot_jtol: %s holds no one row jitter_tolerance with a min" % LIMITS)
    return corners, rows[0]["min"]


def jtol(blocks, c, sj_hz):
    cmd = [MODEL, "--blocks", blocks, "--vdd", "%g" % c["vdd"],
           "--offset-ppm", "%g" % c["offset_ppm"], "--rj-ps", "%g" % c["rj_ps"],
           "--ripple-vpp", "%g" % c["ripple_vpp"], "--ripple-hz", "%g" % c["ripple_hz"],
           "--seed", "1", "--sj-hz", "%g" % sj_hz, "--jtol-max-uipp", "%g" % SEARCH_TOP]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("plot_jtol: harx-model failed at %g Hz: %s" % (sj_hz, r.stderr.strip()))
    for line in r.stdout.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "jtol_uipp" and w[1] == "=":
            return float(w[2])
    sys.exit("plot_jtol: harx-model printed no jtol_uipp at %g Hz" % sj_hz)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "BLOCKS"),
                    required=True)
    ap.add_argument("--run", required=True, help="the run that made the block runs, in words")
    ap.add_argument("--out", default="docs/plots/jtol.png")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args()
    if a.jobs < 1:
        sys.exit("plot_jtol: --jobs takes 1 or more")
    if not os.access(MODEL, os.X_OK):
        sys.exit("plot_jtol: %s is not built (make tools)" % MODEL)
    corners, spec_uipp = read_limits()
    for k in STIMULUS:  # one title and one specification point for every corner drawn
        vals = {corners[n][k] for n, _ in a.corner if n in corners}
        if len(vals) > 1:
            sys.exit("plot_jtol: the corners' %s differ (%s)" % (k, sorted(vals)))
    sj = {corners[n]["sj_hz"] for n, _ in a.corner if n in corners}
    fig, ax = plt.subplots(figsize=(7, 4.2))
    styles = [("o", "-"), ("s", "--"), ("^", ":")]  # corners that coincide stay visible
    for name, blocks in a.corner:
        if name not in corners:
            sys.exit("plot_jtol: no corner %s in %s" % (name, LIMITS))
        if not os.path.isdir(blocks):
            sys.exit("plot_jtol: no blocks folder " + blocks)
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        runs = {(name, f): pool.submit(jtol, blocks, corners[name], f)
                for name, blocks in a.corner for f in FREQS_HZ}
        got = {k: r.result() for k, r in runs.items()}
    for n, (name, blocks) in enumerate(a.corner):
        ys = [got[(name, f)] for f in FREQS_HZ]
        print(name, " ".join("%g:%g" % (f, y) for f, y in zip(FREQS_HZ, ys)))
        # a tolerance of 0 is drawn on the floor line
        yp = [y if y > 0 else FLOOR_UIPP for y in ys]
        mk, ls = styles[n % len(styles)]
        ax.loglog([f / 1e6 for f in FREQS_HZ], yp, marker=mk, ls=ls, ms=8 - 2 * (n % 3),
                  label=name)
    spec_hz = sj.pop()
    ax.plot([spec_hz / 1e6], [spec_uipp], marker="x", color="k", ms=9, ls="none",
            label="specification: %g UIpp at %g MHz" % (spec_uipp, spec_hz / 1e6))
    ax.axhline(SEARCH_TOP, color="0.7", lw=0.8, ls="--")
    ax.axhline(FLOOR_UIPP, color="0.7", lw=0.8, ls=":")
    ax.text(FREQS_HZ[0] / 1e6, FLOOR_UIPP * 1.15, "0: no tolerance", fontsize=7)
    ax.text(FREQS_HZ[0] / 1e6, SEARCH_TOP * 1.08, "top of the search (at least 64 UIpp)", fontsize=7)
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated SJ (UIpp) at an estimated 1e-12")
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=7)
    c0 = corners[a.corner[0][0]]
    ax.set_title("harx link model: jitter tolerance, an estimate (model; %g ppm, %g ps rms RJ, "
                 "%g mVpp ripple)\nblock runs: %s" % (c0["offset_ppm"], c0["rj_ps"],
                                                       1e3 * c0["ripple_vpp"], a.run), fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

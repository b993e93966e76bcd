#!/usr/bin/env python3
"""Plot the link model's jitter tolerance against the sinusoidal jitter's frequency.

For each corner given, runs build/cmake/bin/harx-model on that corner's block runs (the
blocks folder that the model bench, benches/model/model.sh, writes) once for each SJ
frequency, with the specification's stimulus (100 ppm offset, 0.7 ps rms data random jitter,
25 mVpp of 10 MHz ripple on the 2.5 V rail, seed 1), and reads the jtol_uipp that it prints:
the largest sinusoidal jitter whose estimated bit error rate holds 1e-12 (its search stops at
16 UIpp, so a point at 16 means "at least 16"; a 0, a run that fails without any SJ, is
drawn on a floor line at 0.01 UIpp). Draws docs/plots/jtol.png with the
specification's point (0.15 UIpp at 4 MHz) and says that the curve is the model's estimate.
A run that fails or prints no jtol_uipp stops the plot. Python is for plots only.

    python3 tools/plot_jtol.py --corner tt BLOCKS VDD [--corner ss BLOCKS VDD ...]
                               --run "WHICH RUN MADE THE BLOCK RUNS" [--out docs/plots/jtol.png]
"""
import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "cmake", "bin", "harx-model")
FREQS_HZ = [0.4e6, 1e6, 2e6, 4e6, 10e6, 20e6, 40e6, 100e6, 200e6]
SEARCH_TOP = 16.0
SPEC_HZ, SPEC_UIPP = 4e6, 0.15
FLOOR_UIPP = 0.01  # where a tolerance of 0 is drawn


def jtol(blocks, vdd, sj_hz):
    cmd = [MODEL, "--blocks", blocks, "--vdd", vdd, "--offset-ppm", "100", "--rj-ps", "0.7",
           "--ripple-vpp", "0.025", "--ripple-hz", "10e6", "--seed", "1",
           "--sj-hz", "%g" % sj_hz, "--jtol-max-uipp", "%g" % SEARCH_TOP]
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
    ap.add_argument("--corner", nargs=3, action="append", metavar=("NAME", "BLOCKS", "VDD"),
                    required=True)
    ap.add_argument("--run", required=True, help="the run that made the block runs, in words")
    ap.add_argument("--out", default="docs/plots/jtol.png")
    a = ap.parse_args()
    if not os.access(MODEL, os.X_OK):
        sys.exit("plot_jtol: %s is not built (make tools)" % MODEL)
    fig, ax = plt.subplots(figsize=(7, 4.2))
    styles = [("o", "-"), ("s", "--"), ("^", ":")]  # corners that coincide stay visible
    for n, (name, blocks, vdd) in enumerate(a.corner):
        if not os.path.isdir(blocks):
            sys.exit("plot_jtol: no blocks folder " + blocks)
        ys = [jtol(blocks, vdd, f) for f in FREQS_HZ]
        print(name, " ".join("%g:%g" % (f, y) for f, y in zip(FREQS_HZ, ys)))
        # a tolerance of 0 (the trial without SJ already fails) is drawn on the floor line
        yp = [y if y > 0 else FLOOR_UIPP for y in ys]
        mk, ls = styles[n % len(styles)]
        ax.loglog([f / 1e6 for f in FREQS_HZ], yp, marker=mk, ls=ls, ms=8 - 2 * (n % 3),
                  label=name)
    ax.plot([SPEC_HZ / 1e6], [SPEC_UIPP], marker="x", color="k", ms=9, ls="none",
            label="specification: 0.15 UIpp at 4 MHz")
    ax.axhline(SEARCH_TOP, color="0.7", lw=0.8, ls="--")
    ax.axhline(FLOOR_UIPP, color="0.7", lw=0.8, ls=":")
    ax.text(0.45, FLOOR_UIPP * 1.15, "0: fails without SJ", fontsize=7)
    ax.text(0.45, SEARCH_TOP * 1.08, "top of the search (at least 16 UIpp)", fontsize=7)
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated SJ (UIpp) at an estimated 1e-12")
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=7)
    ax.set_title("harx link model: jitter tolerance, an estimate (model; 100 ppm, 0.7 ps rms RJ, "
                 "25 mVpp ripple)\nblock runs: " + a.run, fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot the link model's training from reset: the sequencer's count error and vctl over time.

Reads the table that `harx-model --trace FILE` writes (columns time_s, state, band,
count_error, vctl_v: one row each time the sequencer finishes a count, from the Verilated
harx_ctrl inside the model) and draws docs/plots/training.png: the count error (N - W of each
count, in parts per million of its window) and the band on one axis, vctl on the other, the
sequencer's states shaded. The plot names the blocks folder the model read (the corner's block
runs on transistors) and says that it is the model. Python is for plots only.

    python3 tools/plot_training.py TRACE BLOCKS_FOLDER [--out docs/plots/training.png]
"""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = {0: "reset", 1: "start", 2: "band", 3: "coarse trim", 4: "fine trim", 5: "hand-over",
          6: "locked", 7: "cal_fail", 8: "idle"}


def read_trace(path):
    with open(path) as f:
        head = f.readline().split()
        want = ["time_s", "state", "band", "count_error", "vctl_v"]
        if head != want:
            sys.exit(f"plot_training: {path}: columns {head}, want {want}")
        rows = []
        for n, line in enumerate(f, 2):
            w = line.split()
            if len(w) != len(want):
                sys.exit(f"plot_training: {path}:{n}: {len(w)} columns")
            rows.append([float(x) for x in w])
    if not rows:
        sys.exit(f"plot_training: {path}: no rows")
    return [list(c) for c in zip(*rows)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("trace")
    ap.add_argument("blocks")
    ap.add_argument("--out", default="docs/plots/training.png")
    a = ap.parse_args()
    t, st, band, err, vctl = read_trace(a.trace)
    us = [x * 1e6 for x in t]
    fig, ax = plt.subplots(2, 1, figsize=(8, 5.2), sharex=True)
    ax[0].step(us, band, where="post", color="tab:blue")
    ax[0].set_ylabel("band")
    a2 = ax[0].twinx()
    a2.plot(us, vctl, color="tab:red")
    a2.set_ylabel("vctl (V)", color="tab:red")
    ax[1].step(us, err, where="post", color="tab:green")
    ax[1].set_ylabel("count error N - W")
    ax[1].set_xlabel("time from reset (us)")
    for k in (0, 1):
        prev = None
        for x, s in zip(us, st):
            if s != prev:
                ax[k].axvline(x, color="0.85", lw=0.8, zorder=0)
                if k == 0:
                    ax[k].text(x, 7.3, STATES.get(int(s), str(int(s))), fontsize=7, rotation=90,
                               va="top")
                prev = s
    ax[0].set_ylim(-0.5, 7.8)
    fig.suptitle("harx link model: training from reset at start band 3 (model, block runs of "
                 + a.blocks + ")", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot a training trace: docs/training_tt.png.

Reads the trace that `logic_bench --trace CSV` writes for its clean case (one row at every change
of rx_byte's outputs, DQ bit 0): the training step, the DQS delay code, bit 0's vref code and its
phase-0 slicers' DAC codes against the link model's time. `make plots` runs the logic bench's
clean case to make the CSV first. Needs matplotlib (not CI).
"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEPS = {1: "cal", 2: "preset", 3: "lock sweep", 4: "vref", 5: "cal", 6: "preset", 7: "scan",
         8: "place", 9: "centre", 10: "scan", 11: "place", 12: "centre", 13: "done"}


def stairs(t, v):
    """x, y of a staircase that holds each value until the next row."""
    xs, ys = [], []
    for i, (a, b) in enumerate(zip(t, v)):
        if i:
            xs.append(a)
            ys.append(ys[-1])
        xs.append(a)
        ys.append(b)
    return xs, ys


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--trace", default="build/logic/trace_clean.csv")
    ap.add_argument("--out", default="docs/training_tt.png")
    ap.add_argument("--label", default="logic_bench clean case, tests/cases/logic/tt")
    a = ap.parse_args()
    f = Path(a.trace)
    if not f.is_file():
        sys.exit(f"plot_training: {f} is missing: run `make plots` (the logic bench's clean case)")
    rows = list(csv.DictReader(f.open()))
    if not rows:
        sys.exit(f"plot_training: {f} has no rows")
    t = [float(r["t_us"]) / 1000 for r in rows]   # ms
    col = lambda k: [int(r[k]) for r in rows]      # noqa: E731

    fig, ax = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True,
                           gridspec_kw={"height_ratios": [1, 1, 2]})
    step = col("step")
    ax[0].plot(*stairs(t, step), color="k", lw=1)
    ax[0].set_ylabel("step")
    ax[0].set_yticks(range(1, 14))
    ax[0].tick_params(axis="y", labelsize=6)
    shown = set()
    for ti, s in zip(t, step):
        if s in STEPS and s not in shown:
            shown.add(s)
            ax[0].annotate(STEPS[s], (ti, s), fontsize=6, xytext=(2, 2), textcoords="offset points")
    ax[1].plot(*stairs(t, col("dly_code")), color="tab:purple", lw=1)
    ax[1].set_ylabel("DQS delay code")
    ax[2].plot(*stairs(t, col("vref")), color="k", lw=1.2, label="vref code")
    for s, c in zip(range(4), ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        ax[2].plot(*stairs(t, col(f"p0s{s}")), color=c, lw=0.8, label=f"phase 0 slicer {s} DAC code")
    ax[2].set_ylabel("code (DQ bit 0)")
    ax[2].set_ylim(-2, 66)
    ax[2].legend(fontsize=6, loc="lower right", ncol=2)
    ax[2].set_xlabel("link time (ms)")
    fig.suptitle("Chosel training on the model: rx_byte around the link model and the host", fontsize=9)
    fig.text(0.01, 0.005, f"{a.label}; {len(rows)} rows of {f.name}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 0.97))
    fig.savefig(a.out, dpi=80)
    print(f"plot_training: wrote {a.out}")


if __name__ == "__main__":
    main()

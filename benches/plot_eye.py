#!/usr/bin/env python3
"""Plot the composite eye of a lane run: docs/eye_tt.png.

Reads the eye dump that `chosel eye --dump` writes in the lane bench's run folder (by default
the folder of `make lane`, build/signoff/lane.sim.lane/spec/lane/tt/eye.csv): for every sampled bit,
v(din) minus the threshold of the slicer assigned to its history, from -1 UI to +1 UI around its
sampling instant. Ones and zeros are drawn apart; the eye height and width that the run printed
are given in the title, read from the run's command.log. Needs numpy and matplotlib (not CI).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default="build/signoff/lane.sim.lane/spec/lane/tt",
                    help="the lane bench's run folder (holds eye.csv, codes.txt, command.log)")
    ap.add_argument("--out", default="docs/eye_tt.png")
    ap.add_argument("--label", default=None,
                    help="how the footer names the run (default: the run folder)")
    a = ap.parse_args()
    run = Path(a.run)
    dump, log = run / "eye.csv", run / "command.log"
    for f in (dump, log):
        if not f.is_file():
            sys.exit(f"plot_eye: {f} is missing: run `make lane` first")
    d = np.genfromtxt(dump, delimiter=",", names=True)
    figs = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    for key in ("eye_height_mv", "eye_width_ui", "bit_errors"):
        if key not in figs:
            sys.exit(f"plot_eye: {log} has no line '{key} = ...'")
    ui = float(re.search(r"(?m)^ui_ps = (\S+)", (run / "codes.txt").read_text())[1])

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    starts = np.flatnonzero(np.r_[True, np.diff(d["offset_ps"]) < 0])
    ends = np.r_[starts[1:], len(d)]
    step = max(1, len(starts) // 120)   # at most about 120 traces keep the file small
    for s, e in list(zip(starts, ends))[::step]:
        colour = "tab:blue" if d["bit"][s] > 0.5 else "tab:orange"
        ax.plot(d["offset_ps"][s:e] / ui, d["v_minus_vth_mv"][s:e], color=colour, lw=0.4, alpha=0.35)
    ax.axhline(0, color="k", lw=0.6)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from the sampling instant (UI)")
    ax.set_ylabel("v(din) - assigned threshold (mV)")
    ax.set_title(f"composite eye at tt: {float(figs['eye_height_mv']):.0f} mV, "
                 f"{float(figs['eye_width_ui']):.2f} UI, {figs['bit_errors']} bit errors", fontsize=9)
    drawn = f"every bit drawn" if step == 1 else f"one bit in {step} drawn"
    fig.text(0.01, 0.01, f"lane bench at tt ({a.label or run}), {drawn}; made by benches/plot_eye.py", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"plot_eye: wrote {a.out}")


if __name__ == "__main__":
    main()

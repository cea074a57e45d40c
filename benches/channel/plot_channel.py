#!/usr/bin/env python3
"""docs/channel.png: the channel's insertion loss and far-end crosstalk, and its pulse response.

    /tmp/chosel-venv/bin/python benches/channel/plot_channel.py [--out docs/channel.png]

(matplotlib and numpy, in a venv outside the repository; not part of CI.) Runs ngspice once on
a deck written to build/channel/plot/: an ac sweep of chan_dq in 50 ohm (S21 of the victim,
S41 from aggressor A), and a transient at the lane's ends (bench DRAM driver, 34 ohm and
250 fF; receivers 48 ohm to VDDQ and 250 fF) with a 1 UI pulse at 1.2 Gb/s on the victim and,
20 ns later, on aggressor A. Plots what ngspice wrote; the figure names this script as its run.
"""

import argparse
import os
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
UI = 1.0 / 1.2e9
EDGE = 244e-12
TV = 1e-9      # victim pulse, rising 50 % point
TA = 21e-9     # aggressor A pulse


def pulse_pwl(t0):
    pts = [(0.0, 0.0)]
    for c, (a, b) in ((t0, (0.0, 1.0)), (t0 + UI, (1.0, 0.0))):
        for k in range(9):
            x = k / 8
            y = 0.5 - 0.5 * np.cos(np.pi * x)
            pts.append((c - EDGE / 2 + x * EDGE, a + (b - a) * y))
    return " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in pts)


def deck(work):
    return """Chosel channel: curves for docs/channel.png
.param vddq=1.2
.include {root}/benches/channel/channel.spice
.include {root}/benches/channel/driver.spice
Vsv sv 0 dc 0 ac 2
Rsv sv vtx 50
Xsv atx1 vtx btx1 arx1 vrx brx1 chan_dq
R11 atx1 0 50
R12 btx1 0 50
R13 arx1 0 50
R14 vrx 0 50
R15 brx1 0 50
Vsa sa 0 dc 0 ac 2
Rsa sa atx2 50
Xsa atx2 vtx2 btx2 arx2 vrxa brx2 chan_dq
R21 vtx2 0 50
R22 btx2 0 50
R23 arx2 0 50
R24 vrxa 0 50
R25 brx2 0 50
Vcv cv 0 pwl({pv})
Vca ca 0 pwl({pa})
Vq vq 0 {{vddq}}
Xdv cv ptx dram_drv
Xda ca patx dram_drv
Xdb 0 pbtx dram_drv
Xpc patx ptx pbtx parx prx pbrx chan_dq
Rta parx vq 48
Cta parx 0 250f
Rtv prx vq 48
Ctv prx 0 250f
Rtb pbrx vq 48
Ctb pbrx 0 250f
.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 10g
let s21 = db(v(vrx))
let s41 = db(v(vrxa))
wrdata {work}/ac.txt s21 s41
tran 5p 36n 0 2p
linearize v(prx)
wrdata {work}/tran.txt v(prx)
.endc
.end
""".format(root=ROOT, pv=pulse_pwl(TV), pa=pulse_pwl(TA), work=work)


def read(path):
    if not os.path.isfile(path):
        sys.exit("plot_channel: ngspice wrote no %s" % path)
    return np.loadtxt(path, skiprows=1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "channel.png"))
    args = ap.parse_args()
    work = os.path.join(ROOT, "build", "channel", "plot")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "plot.sp"), "w") as fh:
        fh.write(deck(work))
    r = subprocess.run(["ngspice", "-b", os.path.join(work, "plot.sp")], capture_output=True,
                       text=True)
    with open(os.path.join(work, "ngspice.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit("plot_channel: ngspice failed; see %s/ngspice.log" % work)
    ac = read(os.path.join(work, "ac.txt"))
    tr = read(os.path.join(work, "tran.txt"))
    f, s21, s41 = ac[:, 0], ac[:, 1], ac[:, 2]
    t, v = tr[:, 0], tr[:, 1]
    base = v[0]
    p = v - base
    vic = (t > 0) & (t < 20e-9)
    i0 = int(np.argmax(np.where(vic, p, -1)))
    # aggressor A's pulse at the victim (FEXT), aligned to its own launch
    agg = t >= 20e-9
    ta = t[agg] - (TA - TV)
    pa = p[agg]

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    ax1.semilogx(f / 1e9, s21, label="S21, victim")
    ax1.semilogx(f / 1e9, s41, label="S41, neighbour to victim far end")
    l6 = np.interp(0.6e9, f, s21)
    x6 = np.interp(0.6e9, f, s41)
    ax1.plot([0.6, 0.6], [l6, x6], "k.", ms=5)
    ax1.annotate("%.2f dB" % l6, (0.6, l6), textcoords="offset points", xytext=(4, 4),
                 fontsize=7)
    ax1.annotate("%.2f dB" % x6, (0.6, x6), textcoords="offset points", xytext=(4, -10),
                 fontsize=7)
    ax1.axvline(0.6, color="0.7", lw=0.6)
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("dB (50 ohm)")
    ax1.set_ylim(-60, 2)
    ax1.grid(True, which="both", lw=0.3)
    ax1.legend(fontsize=7, loc="lower left")
    ax1.set_title("insertion loss and far-end crosstalk", fontsize=9)

    x = (t - t[i0]) / UI
    ax2.plot(x[vic], 1000 * p[vic], label="victim pulse")
    ax2.plot((ta - t[i0]) / UI, 1000 * pa, label="FEXT pulse from one neighbour")
    for k in range(-1, 8):
        j = int(np.argmin(np.abs(x - k)))
        ax2.plot(x[j], 1000 * p[j], "k.", ms=4)
    ax2.set_xlim(-2, 10)
    ax2.set_xlabel("time from the main cursor (UI at 1.2 Gb/s)")
    ax2.set_ylabel("mV at the controller pin")
    ax2.grid(True, lw=0.3)
    ax2.legend(fontsize=7)
    ax2.set_title("1 UI pulse, 34 ohm driver to 48 ohm receiver", fontsize=9)
    fig.text(0.01, 0.01, "ngspice ac and tran of benches/channel/channel.spice, made by "
             "benches/channel/plot_channel.py", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    fig.savefig(args.out, dpi=80)
    print("wrote %s (%d bytes)" % (args.out, os.path.getsize(args.out)))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Cost of one 300 ns transient of the five lines alone (the lane's channel, without the lane).

    python3 benches/channel/cost_run.py [--stop-ns 300] [--max-step-ps 5] [--out build/channel]

Writes a deck in the output folder: the three DQ lines (PRBS7 on the victim, PRBS15 on each
aggressor) and the DQS pair (a 600 MHz clock, true and complement), each from the bench DRAM
driver (driver.spice) through chan_dq / chan_dqs into an ideal receiver (48 ohm to VDDQ, 250 fF).
Controls have raised-cosine edges (20-80 % in 100 ps), as the stimulus tool writes them. Runs
ngspice once and prints the element count of the channel, the time points and ngspice's own
analysis time. Exits non-zero if ngspice fails or a figure is missing from its output.
"""

import argparse
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
UI = 1.0 / 1.2e9
EDGE = 244e-12


def prbs(taps, nbits, seed, width):
    state = seed
    out = []
    for _ in range(nbits):
        bit = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | bit) & ((1 << width) - 1)
        out.append(bit)
    return out


def pwl(bits, t0):
    """Raised-cosine edges (9 points), 50 % points at t0 + m UI."""
    import math
    pts = [(0.0, float(bits[0]))]
    prev = bits[0]
    for m, b in enumerate(bits):
        if b == prev:
            continue
        c = t0 + m * UI
        for k in range(9):
            x = k / 8
            y = 0.5 - 0.5 * math.cos(math.pi * x)
            pts.append((c - EDGE / 2 + x * EDGE, prev + (b - prev) * y))
        prev = b
    return " ".join("%.5gp %.4f" % (t * 1e12, v) for t, v in pts)


def wrap(text, width=90):
    words = text.split()
    lines, cur = [], ""
    for w in words:
        if len(cur) + len(w) + 1 > width:
            lines.append(cur)
            cur = "+ " + w
        else:
            cur = (cur + " " + w) if cur else w
    lines.append(cur)
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--stop-ns", type=float, default=300.0)
    ap.add_argument("--max-step-ps", type=float, default=5.0)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "channel"))
    args = ap.parse_args()
    chan = os.path.join(HERE, "channel.spice")
    drv = os.path.join(HERE, "driver.spice")
    for f in (chan, drv):
        if not os.path.isfile(f):
            sys.exit("cost_run: missing %s" % f)
    os.makedirs(args.out, exist_ok=True)
    nbits = int(args.stop_ns * 1e-9 / UI) + 2
    t0 = 2e-9
    dq = prbs((7, 6), nbits, 0x7F, 7)
    aga = prbs((15, 14), nbits, 0x1234, 15)
    agb = prbs((15, 14), nbits, 0x4321, 15)
    clk = [m % 2 for m in range(nbits)]
    deck = ["Chosel channel: cost of one transient of the five lines alone",
            ".param vddq=1.2",
            ".include %s" % chan, ".include %s" % drv,
            "Vq vq 0 {vddq}"]
    for name, bits in (("dq", dq), ("aga", aga), ("agb", agb), ("dqst", clk),
                       ("dqsc", [1 - b for b in clk])):
        deck.append(wrap("Vu_%s u_%s 0 PWL(%s)" % (name, name, pwl(bits, t0))))
        deck.append("Xd_%s u_%s %s_tx dram_drv" % (name, name, name))
        deck.append("Rt_%s %s_rx vq 48" % (name, name))
        deck.append("Ct_%s %s_rx 0 250f" % (name, name))
    deck.append("Xdq aga_tx dq_tx agb_tx aga_rx dq_rx agb_rx chan_dq")
    deck.append("Xdqs dqst_tx dqsc_tx dqst_rx dqsc_rx chan_dqs")
    deck += [".control",
             "tran 5p %gn 0 %gp" % (args.stop_ns, args.max_step_ps),
             "rusage totiter traniter tranpoints trantime",
             ".endc", ".end"]
    path = os.path.join(args.out, "cost.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(deck) + "\n")
    start = time.time()
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    wall = time.time() - start
    log = r.stdout + r.stderr
    with open(os.path.join(args.out, "cost.log"), "w") as fh:
        fh.write(log)
    m = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    pts = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if r.returncode != 0 or not m or not pts:
        sys.exit("cost_run: ngspice failed or printed no transient time; see %s/cost.log"
                 % args.out)
    with open(chan) as fh:
        elems = re.search(r"the five lines (\d+)", fh.read())
    print("five lines: %s elements; %g ns at max step %g ps: %s time points, "
          "ngspice transient %.1f s (wall %.1f s)"
          % (elems.group(1) if elems else "?", args.stop_ns, args.max_step_ps,
             pts.group(1), float(m.group(1)), wall))


if __name__ == "__main__":
    main()

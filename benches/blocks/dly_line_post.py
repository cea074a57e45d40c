"""Figures of the dly_line design bench (benches/blocks/dly_line.sp).

Reads dly_line.txt (time, v(in), v(out), i(Vdd)) that the deck wrote in $SIGNOFF_DIR, counts
the pulses of in and out at vdd/2, and prints the bench's figures as `name = number`. The
timeline below is the deck's. A pulse that is missing, or a count that is off, is named and
leaves the summary figures unprinted (design review, R12); the script then exits non-zero.
"""
import os
import sys

import numpy as np

T = 1.6666667e-9
# out pulse n (1-based) is code n - 1; code k rides on strobe pulse p(k)
N_OUT = 128


def strobe_pulse(k):
    return k + 1 + 3 * (k // 16)


# gated steps: the last code before and the first after
EVENTS = [(16 * j - 1, 16 * j) for j in range(1, 8)]
# a stretch of steady pulses between two gated steps
POWER_FROM, POWER_TO = 22 * T, 34 * T
# quiet windows start and end this far from the edges around them (an edge's tail at ss)
EDGE_GUARD = 150e-12


def crossings(t, v, level):
    """Rising and falling crossing times of v through level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    tc = t[idx] + frac * (t[idx + 1] - t[idx])
    rising = above[idx + 1]
    return tc[rising], tc[~rising]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dly_line.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(path, skiprows=1)
    t, vin, vout, idd = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    half = vdd / 2
    in_r, in_f = crossings(t, vin, half)
    out_r, out_f = crossings(t, vout, half)
    misses = []
    if len(out_r) != N_OUT or len(out_f) != N_OUT:
        misses.append("out has %d rising and %d falling edges, %d of each expected (a runt, "
                      "a lost pulse or an extra one)" % (len(out_r), len(out_f), N_OUT))

    def pulse(rises, falls, n, name):
        """Rise and fall of the n-th pulse (1-based), or None, naming what is missing."""
        if n > len(rises):
            misses.append("no rising edge of %s pulse %d (%s)" % ("out" if rises is out_r else "in", n, name))
            return None
        r = rises[n - 1]
        later = falls[falls > r]
        if len(later) == 0:
            misses.append("no falling edge after %s pulse %d (%s)" % ("out" if rises is out_r else "in", n, name))
            return None
        return r, later[0]

    gate_err = 0.0
    quiet = 0.0
    delay = np.full(128, np.nan)
    duty = np.full(128, np.nan)
    edges = {}
    for k in range(128):
        o = pulse(out_r, out_f, k + 1, "code %d" % k)
        i = pulse(in_r, in_f, strobe_pulse(k), "code %d" % k)
        if o is None or i is None:
            continue
        edges[k] = (o, i)
        delay[k] = o[0] - i[0]
        duty[k] = (o[1] - o[0]) - (i[1] - i[0])
        print("code %3d: delay %8.1f ps, duty-cycle error %6.1f ps" % (k, delay[k] * 1e12, duty[k] * 1e12))
    for last, first in EVENTS:
        what = "gated step from code %d to %d" % (last, first)
        if last not in edges or first not in edges:
            misses.append("no pulses around the %s" % what)
            continue
        (a, ai), (b, bi) = edges[last], edges[first]
        wa = ((a[1] - a[0]) - (ai[1] - ai[0])) * 1e12
        wb = ((b[1] - b[0]) - (bi[1] - bi[0])) * 1e12
        gate_err = max(gate_err, abs(wa) * 1e-12, abs(wb) * 1e-12)
        win = (t > a[1] + EDGE_GUARD) & (t < b[0] - EDGE_GUARD)
        if not win.any():
            misses.append("empty quiet window (%s)" % what)
            continue
        q = float(vout[win].max())
        print("%s: quiet window max %.3f V, pulse widths %+.1f and %+.1f ps against in's"
              % (what, q, wa, wb))
        quiet = max(quiet, q)
    # after the sweep nothing may follow the last pulse
    if len(out_f) >= N_OUT:
        win = t > out_f[N_OUT - 1] + EDGE_GUARD
        if not win.any():
            misses.append("no time left after the last pulse")
        else:
            q = float(vout[win].max())
            print("after the sweep: quiet window max %.3f V" % q)
            quiet = max(quiet, q)

    sel = (t >= POWER_FROM) & (t <= POWER_TO)
    power = -np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd

    if misses:
        for m in misses:
            print("dly_line: " + m)
        print("dly_line: %d misses; no summary figures" % len(misses))
        return 1
    steps = np.diff(delay)
    print("range_ps = %.1f" % ((delay[127] - delay[0]) * 1e12))
    print("step_ps = %.1f" % (steps.max() * 1e12))
    print("min_step_ps = %.1f" % (steps.min() * 1e12))
    print("duty_err_ps = %.1f" % (np.abs(duty).max() * 1e12))
    print("gate_width_err_ps = %.1f" % (gate_err * 1e12))
    print("quiet_max_v = %.3f" % quiet)
    print("power_mw = %.3f" % (power * 1e3))
    print("delay0_ps = %.1f" % (delay[0] * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main())

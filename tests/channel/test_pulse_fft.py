#!/usr/bin/env python3
"""The channel's transient pulse response against the one its S-parameters give.

    python3 tests/channel/test_pulse_fft.py [--keep DIR]

One deck, two analyses of the same circuit (benches/channel/channel.spice, chan_dq), 50 ohm at
every port:
  ac    0 to 12.8 GHz in 12.5 MHz steps, a 2 V source behind 50 ohm at one near end, so that
        the far-end voltages are S21 (victim) and S41 (aggressor A to the victim's far end);
  tran  the same source sending a 1 UI pulse at 1.2 Gb/s (raised-cosine edges, 20-80 % in
        100 ps, the stimulus tool's shape), time steps of at most 5 ps (the lane's order).
The reference is the inverse FFT of S21 (and S41) times the spectrum of the 1 V incident pulse,
on an 80 ns circular window. Passes when, over the first 20 ns, the largest difference is at
most TOL (0.2 %) of the main cursor, for the victim's pulse and for aggressor A's far-end
crosstalk pulse. Exits 1 on a failed comparison and 2 on anything that keeps the check from
running (no ngspice, a missing file, a failed simulation, an unread output). Runs in about
12 s (one ngspice run, one thread); last result: 0.014 % (victim), 0.008 % (FEXT).
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time

try:
    import numpy as np
except ImportError:
    print("test_pulse_fft: FAIL: numpy is missing")
    sys.exit(2)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHAN = os.path.join(ROOT, "benches", "channel", "channel.spice")
UI = 1.0 / 1.2e9
EDGE = 244e-12      # raised-cosine edge, full length (20-80 % in 100 ps)
T0 = 1e-9           # 50 % point of the rising edge
DF = 12.5e6         # ac step: an 80 ns window
FMAX = 12.8e9       # ac stop
WINDOW = 1.0 / DF
COMPARE = 20e-9     # compared span
MAX_STEP = 5e-12    # transient's largest step
TOL = 0.002         # of the main cursor


def fail(msg, code=2):
    print("test_pulse_fft: FAIL: %s" % msg)
    sys.exit(code)


def pulse_points():
    """PWL corners of the 1 V incident pulse (9 points a raised-cosine edge)."""
    pts = [(0.0, 0.0)]
    for c, (a, b) in ((T0, (0.0, 1.0)), (T0 + UI, (1.0, 0.0))):
        for k in range(9):
            x = k / 8
            y = 0.5 - 0.5 * np.cos(np.pi * x)
            pts.append((c - EDGE / 2 + x * EDGE, a + (b - a) * y))
    return pts


def deck(out):
    pts = pulse_points()
    # the source is 2 V behind 50 ohm: a 1 V incident wave
    pwl = " ".join("%.6gp %.6g" % (t * 1e12, 2 * v) for t, v in pts)
    nf = int(round(FMAX / DF)) + 1
    return """Chosel channel: pulse response, transient against the S-parameters
.include {chan}
* ac: S21 and S41 (victim's far end, with the victim or aggressor A driven)
Vsv sv 0 dc 0 ac 2
Rsv sv vtx 50
Xv atx1 vtx btx1 arx1 vrx brx1 chan_dq
R11 atx1 0 50
R12 btx1 0 50
R13 arx1 0 50
R14 vrx 0 50
R15 brx1 0 50
Vsa sa 0 dc 0 ac 2
Rsa sa atx2 50
Xa atx2 vtx2 btx2 arx2 vrxa brx2 chan_dq
R21 vtx2 0 50
R22 btx2 0 50
R23 arx2 0 50
R24 vrxa 0 50
R25 brx2 0 50
* tran: the same circuits, pulses from the same sources
Vpv pv 0 pwl({pwl})
Rpv pv ptx 50
Xpv patx1 ptx pbtx1 parx1 prx pbrx1 chan_dq
R31 patx1 0 50
R32 pbtx1 0 50
R33 parx1 0 50
R34 prx 0 50
R35 pbrx1 0 50
Vpa pa 0 pwl({pwl})
Rpa pa patx2 50
Xpa patx2 pvtx2 pbtx2 parx2 prxa pbrx2 chan_dq
R41 pvtx2 0 50
R42 pbtx2 0 50
R43 parx2 0 50
R44 prxa 0 50
R45 pbrx2 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin {nf} 0 {fmax}
wrdata {out}/ac.txt v(vrx) v(vrxa)
tran 5p {stop} 0 {step}
wrdata {out}/tran.txt v(prx) v(prxa)
.endc
.end
""".format(chan=CHAN, pwl=pwl, nf=nf, fmax="%g" % FMAX, out=out, stop="%g" % COMPARE,
           step="%g" % MAX_STEP)


def read_table(path, ncols):
    if not os.path.isfile(path):
        fail("ngspice wrote no %s" % os.path.basename(path))
    rows = []
    with open(path) as fh:
        head = fh.readline()
        if not head.split():
            fail("%s has no header line" % path)
        for ln, line in enumerate(fh, 2):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                fail("%s line %d is not numbers: %r" % (path, ln, line.strip()))
            if len(vals) != ncols:
                fail("%s line %d has %d columns, expected %d" % (path, ln, len(vals), ncols))
            rows.append(vals)
    if len(rows) < 10:
        fail("%s holds %d rows" % (path, len(rows)))
    return np.array(rows)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--keep", help="folder for the deck and its outputs (kept)")
    args = ap.parse_args()
    start = time.time()
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    if not os.path.isfile(CHAN):
        fail("missing %s" % CHAN)
    work = os.path.abspath(args.keep or tempfile.mkdtemp(prefix="chan_fft_"))
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "pulse_fft.sp"), "w") as fh:
        fh.write(deck(work))
    r = subprocess.run(["ngspice", "-b", os.path.join(work, "pulse_fft.sp")],
                       capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "ngspice.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        fail("ngspice failed; see %s/ngspice.log" % work)

    ac = read_table(os.path.join(work, "ac.txt"), 5)
    tr = read_table(os.path.join(work, "tran.txt"), 3)
    f = ac[:, 0]
    nf = int(round(FMAX / DF)) + 1
    if len(f) != nf or abs(f[0]) > 1e-6 or abs(f[1] - DF) > 1e-3 * DF:
        fail("ac grid is not 0..%g Hz in %g Hz steps" % (FMAX, DF))
    s21 = ac[:, 1] + 1j * ac[:, 2]
    s41 = ac[:, 3] + 1j * ac[:, 4]

    # reference: inverse FFT of S times the incident pulse's spectrum, 80 ns window
    nfft = 2 ** 15
    dt = WINDOW / nfft
    t = np.arange(nfft) * dt
    pts = pulse_points()
    inc = np.interp(t, [p[0] for p in pts], [p[1] for p in pts], right=0.0)
    spec = np.fft.rfft(inc)
    results = []
    for name, s, col in (("victim pulse (S21)", s21, 1), ("FEXT pulse from A (S41)", s41, 2)):
        full = np.zeros(nfft // 2 + 1, dtype=complex)
        full[:nf] = s
        ref = np.fft.irfft(full * spec, nfft)
        sel = t <= COMPARE
        sim = np.interp(t[sel], tr[:, 0], tr[:, col])
        results.append((name, ref[sel], sim))
    main_cursor = results[0][1].max()
    if not main_cursor > 0:
        fail("the reference pulse has no positive main cursor")
    ok = True
    for name, ref, sim in results:
        diff = np.abs(sim - ref).max()
        frac = diff / main_cursor
        i = int(np.argmax(np.abs(sim - ref)))
        verdict = "ok" if frac <= TOL else "MISS"
        ok &= frac <= TOL
        print("%-26s peak %.4f V (ref %.4f V); largest difference %.2e V = %.3f %% of the "
              "main cursor at %.3f ns: %s" % (name, np.abs(sim).max(), np.abs(ref).max(), diff,
                                              100 * frac, t[i] * 1e9, verdict))
    print("main cursor %.4f V; tolerance %.1f %% of it; run time %.1f s"
          % (main_cursor, 100 * TOL, time.time() - start))
    if not args.keep:
        shutil.rmtree(work, ignore_errors=True)
    if not ok:
        print("test_pulse_fft: FAIL")
        sys.exit(1)
    print("test_pulse_fft: PASS")


if __name__ == "__main__":
    main()

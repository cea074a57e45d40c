#!/usr/bin/env python3
"""Board channel of the Chosel lane: an RLGC ladder, written as ngspice subcircuits.

    python3 benches/channel/gen_channel.py           writes benches/channel/channel.spice
    python3 benches/channel/gen_channel.py --report  also prints the figures of the ladder
                                                     (nodal analysis of the same elements, in
                                                     numpy) and its error against the same line
                                                     cut 64 times finer

One conductor runs: DRAM package trace (40 ohm) - board trace - connector - board trace -
controller package trace (40 ohm). Each piece is cut into sections; a section is
  series  L + R0 + R-L cells for the skin effect (each cell is R_k in parallel with L_k: its
          resistance appears above R_k / 2 pi L_k, so the resistance climbs and the internal
          inductance falls with frequency, following Rdc + Rs sqrt(f))
  shunt   C + series G-C (Debye) branches for the dielectric loss (tan delta about constant)
and, where a piece says so, part of the section's delay is a lossless T line (pure delay, no
dispersion): the lumped part keeps the loss, the coupling and the rest of L and C.
On the board the three DQ conductors (aggressor A, victim, aggressor B) couple between
neighbours through mutual inductance (K) and mutual capacitance, section by section; the DQS
pair (true, complement) couples the same way, as neighbours. Packages and connector do not
couple. Far-end crosstalk comes from kL - kC (inductive less capacitive coupling, as on a
microstrip), so kC is set below kL.
"""

import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "channel.spice")
C0 = 299792458.0

# ---- the line ---------------------------------------------------------------------------
# Board: microstrip on FR-4 (effective permittivity 3.4), 50 ohm, tan delta 0.02. The
# specification asks 8 dB at 600 MHz over about 30 cm, more than a wide trace loses: the
# trace is narrow (40 um x 18 um copper: Rdc 24 ohm/m) and its skin term Rs (ohm/m at 1 GHz)
# is set for 8.0 dB over the whole channel, finely cut (--report prints it).
# Packages: 40 ohm traces in a laminate (effective permittivity 3.9), narrower still.
# Connector: lumped, one pi: 4.0 pF of pads and via field on each side of 1.8 nH of pins
# (15 ohm, 120 ps). A pulse passing it leaves a part bouncing between it and the 34 ohm
# driver, which comes back twice the DRAM-side delay late (2 x 1.27 ns): a peak about 2.5 UI
# after the main cursor, in the second and third post-cursors. It sits 18.6 cm from the DRAM
# package for that delay. Its capacitance is large on purpose: with 2 or 3 pF the reflection
# melts into the skin-loss tail and leaves no peak (docs/notes/channel-reflection.md).
# Coupling: kL - kC sets the far-end crosstalk (-26 dB at 600 MHz from each neighbour).
LINES = {
    "board": dict(z0=50.0, eeff=3.4, rdc=24.0, rs=191.0, tand=0.020),
    "pkg": dict(z0=40.0, eeff=3.9, rdc=60.0, rs=500.0, tand=0.020),
    "conn": dict(z0=15.0, eeff=4.0, rdc=0.0, rs=0.0, tand=0.0, lumped=True),
}
KL = 0.070   # inductive coupling between neighbours on the board (Lm / L)
KC = 0.035   # capacitive coupling between neighbours on the board (Cm / C)

# pieces of one conductor: name, line, length (m), sections, share of delay in T lines, coupled
# Sections: the fewest that keep the victim's pulse within 1 % of its main cursor of the same
# line cut 64 times finer (9 + 5 on the board: 0.9 %; 7 + 5: 1.0 %; 6 + 4: 1.3 %); 85 % of
# each section's delay is a lossless T line, so that the lumped part adds little dispersion.
PIECES = [
    ("pkg_dram", "pkg", 0.010, 1, 0.85, False),
    ("board_a", "board", 0.186, 9, 0.85, True),
    ("conn", "conn", 0.0180, 1, 0.0, False),
    ("board_b", "board", 0.114, 5, 0.85, True),
    ("pkg_ctl", "pkg", 0.015, 1, 0.85, False),
]

FIT_BAND_HZ = (50e6, 5e9)   # where the skin and dielectric networks follow their targets
F_REF_C = 1e9               # the capacitance is nominal here
SKIN_CELLS = 3              # sqrt(f) within 3 % over the band (2 cells: 16 %)
DEBYE_BRANCHES = 2          # constant tan delta within 17 % over the band

UI = 1.0 / 1.2e9
FMAX = 25e9      # the pulse's spectrum is taken as nothing above this
EDGE = 244e-12   # full length of a raised-cosine edge whose 20-80 % time is 100 ps


# ---- fits ----------------------------------------------------------------------------------
def _band():
    return np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), 200)


def fit_skin(rdc, rs):
    """Corners (Hz, geometric) and R_k (ohm/m) of the R-L cells, so that Re Z follows
    rdc + rs sqrt(f / 1 GHz) over the fit band (least worst relative error on a grid)."""
    if rs == 0.0:
        return [], [], 0.0
    f = _band()
    target = rs * np.sqrt(f / 1e9)
    best = None
    for f1 in np.logspace(7.0, 9.5, 51):
        for q in np.linspace(2.0, 20.0, 37):
            fk = f1 * q ** np.arange(SKIN_CELLS)
            a = np.array([(f / x) ** 2 / (1 + (f / x) ** 2) for x in fk]).T
            w = 1.0 / (target + rdc)
            r, *_ = np.linalg.lstsq(a * w[:, None], target * w, rcond=None)
            if np.any(r <= 0):
                continue
            err = np.abs((a @ r + rdc) / (target + rdc) - 1).max()
            if best is None or err < best[0]:
                best = (err, list(fk), list(r))
    if best is None:
        sys.exit("gen_channel: no skin fit with positive resistances")
    return best[1], best[2], best[0]


def fit_debye(c, tand):
    """Corners (Hz) and C_k (F/m) of the Debye branches, so that G follows 2 pi f C tand over
    the fit band; C_inf (F/m) sets the capacitance to C at F_REF_C."""
    if tand == 0.0:
        return [], [], c, 0.0
    f = _band()
    w_ = 2 * np.pi * f
    target = w_ * c * tand
    best = None
    for f1 in np.logspace(7.5, 10.0, 51):
        for q in np.linspace(2.0, 40.0, 77):
            fk = f1 * q ** np.arange(DEBYE_BRANCHES)
            tau = 1.0 / (2 * np.pi * fk)
            a = np.array([w_ ** 2 * t / (1 + (w_ * t) ** 2) for t in tau]).T
            wt = 1.0 / target
            ck, *_ = np.linalg.lstsq(a * wt[:, None], target * wt, rcond=None)
            if np.any(ck <= 0):
                continue
            err = np.abs(a @ ck / target - 1).max()
            if best is None or err < best[0]:
                best = (err, list(fk), list(ck))
    if best is None:
        sys.exit("gen_channel: no Debye fit with positive capacitances")
    fk, ck = best[1], best[2]
    wr = 2 * np.pi * F_REF_C
    cinf = c - sum(x / (1 + (wr / (2 * np.pi * y)) ** 2) for x, y in zip(ck, fk))
    return fk, ck, cinf, best[0]


_FITS = {}


def line(kind):
    """Per-metre values of a line kind (fits cached)."""
    if kind in _FITS:
        return _FITS[kind]
    p = dict(LINES[kind])
    v = C0 / math.sqrt(p["eeff"])
    p["td"] = 1.0 / v                 # s/m
    p["l"] = p["z0"] / v              # H/m
    p["c"] = 1.0 / (p["z0"] * v)      # F/m
    p["skin_f"], p["skin_r"], p["skin_err"] = fit_skin(p["rdc"], p["rs"])
    p["deb_f"], p["deb_c"], p["cinf"], p["deb_err"] = fit_debye(p["c"], p["tand"])
    _FITS[kind] = p
    return p


# ---- the chain of one bundle -------------------------------------------------------------
def chain(pieces=None, scale=1):
    """Items along the bundle: ('shunt', d) at a node, ('series', d) and ('tline', d) between
    nodes. Shunt halves that meet at a node are merged; T lines that meet are merged."""
    pieces = PIECES if pieces is None else pieces
    items = []

    def add(kind, d):
        if items and items[-1][0] == kind == "shunt" and items[-1][1]["deb_f"] == d["deb_f"]:
            a = items[-1][1]
            a["cinf"] += d["cinf"]
            a["cm"] += d["cm"]
            a["deb_c"] = [x + y for x, y in zip(a["deb_c"], d["deb_c"])]
            return
        if items and items[-1][0] == kind == "tline" and items[-1][1]["z0"] == d["z0"]:
            items[-1][1]["td"] += d["td"]
            return
        items.append((kind, d))

    for name, kind, length, nsec, tshare, coupled in pieces:
        p = line(kind)
        nsec = nsec * scale
        dz = length / nsec
        lump = 1.0 - tshare
        kl = KL / lump if coupled else 0.0
        # a section: T/2 - pi (C/2, series, C/2) - T/2; the T halves of neighbouring sections
        # merge. The Debye branches of a section sit at its far node only, at full value: the
        # dielectric loss is a small part of the whole, and this halves their count.
        half = lambda share: dict(cinf=(p["cinf"] - p["c"] * tshare) * dz / 2,
                                  deb_f=p["deb_f"], deb_c=[x * dz * share for x in p["deb_c"]],
                                  cm=(KC * p["c"] * dz / 2) if coupled else 0.0, piece=name)
        ser = lambda: dict(l=p["l"] * dz * lump, r0=p["rdc"] * dz, skin_f=p["skin_f"],
                           skin_r=[x * dz for x in p["skin_r"]], kl=kl, piece=name)
        tl = lambda: dict(z0=p["z0"], td=p["td"] * dz * tshare / 2, piece=name)
        for s in range(nsec):
            if tshare > 0:
                add("tline", tl())
            add("shunt", half(0.0))
            add("series", ser())
            add("shunt", half(1.0))
            if tshare > 0:
                add("tline", tl())
    worst = max((1 - x[4]) for x in pieces if x[5]) if any(x[5] for x in pieces) else 1
    if KL / worst >= 1 or 2 * KC / worst >= 1:
        sys.exit("gen_channel: coupling too strong for the lumped share of the board")
    return items


# ---- nodal analysis (chain matrices) -------------------------------------------------------
def _series_z(d, w):
    jw = 1j * w
    z = jw * d["l"] + d["r0"]
    for fk, r in zip(d["skin_f"], d["skin_r"]):
        z = z + r * (jw / (2 * np.pi * fk)) / (1 + jw / (2 * np.pi * fk))
    return z


def _shunt_y(d, w):
    jw = 1j * w
    y = jw * d["cinf"]
    for fk, c in zip(d["deb_f"], d["deb_c"]):
        y = y + jw * c / (1 + jw / (2 * np.pi * fk))
    return y


def item_abcd(kind, d, n, w):
    nf = len(w)
    eye = np.eye(n)
    m = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    if kind == "tline":
        th = w * d["td"]
        cs, sn = np.cos(th)[:, None, None], np.sin(th)[:, None, None]
        m[:, :n, :n] = cs * eye
        m[:, n:, n:] = cs * eye
        m[:, :n, n:] = 1j * d["z0"] * sn * eye
        m[:, n:, :n] = 1j * sn / d["z0"] * eye
        return m
    m[:, :n, :n] = eye
    m[:, n:, n:] = eye
    off = np.eye(n, k=1) + np.eye(n, k=-1)
    if kind == "series":
        z = _series_z(d, w)[:, None, None] * eye + (1j * w * d["kl"] * d["l"])[:, None, None] * off
        m[:, :n, n:] = z
    else:
        # Maxwell diagonal C for every conductor: the ground capacitance is C less the
        # mutual ones, so the diagonal is the line's own admittance
        y = _shunt_y(d, w)[:, None, None] * eye - (1j * w * d["cm"])[:, None, None] * off
        m[:, n:, :n] = y
    return m


def abcd(items, n, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    t = None
    for kind, d in items:
        m = item_abcd(kind, d, n, w)
        t = m if t is None else t @ m
    return t


def abcd_fine(n, f, scale=64):
    """The same pieces, all lumped, each section cut `scale` times finer: the distributed line
    that the ladder stands for (chain matrix of one section raised to its count)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    t = None
    for piece in PIECES:
        name, kind, length, nsec, tshare, coupled = piece
        # one section of length / (nsec * scale)
        k = 1 if LINES[kind].get("lumped") else scale
        items = chain([(name, kind, length / (nsec * k), 1, 0.0, coupled)])
        m = abcd(items, n, f)
        m = np.linalg.matrix_power(m, nsec * (1 if LINES[kind].get("lumped") else scale))
        t = m if t is None else t @ m
    return t


def transfer(t, n, f, zs, ys_tx, yl):
    """Far-end voltages per unit source voltage, H[f, rx j, tx i], for sources of impedance zs
    with shunt admittance ys_tx(w) at each tx port and load yl(w) at each rx port."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    eye = np.eye(n)
    ylm = yl(w)[:, None, None] * eye
    ytx = ys_tx(w)[:, None, None] * eye
    v1 = a + b @ ylm
    i1 = c + d @ ylm
    return np.linalg.inv(v1 + zs * (i1 + ytx @ v1))


def sparams(t, n, f, z0=50.0):
    h = transfer(t, n, f, z0, lambda w: np.zeros_like(w), lambda w: np.ones_like(w) / z0)
    return 2 * h


def ctl_wave(t, t0, ui=UI, edge=EDGE):
    """Normalised 1 UI pulse with raised-cosine edges, 50 % points at t0 and t0 + ui."""
    def step(x):
        y = np.clip((x + edge / 2) / edge, 0, 1)
        return 0.5 - 0.5 * np.cos(np.pi * y)
    return step(t - t0) - step(t - t0 - ui)


def lane_response(t_abcd_fn, n, vddq=1.2, dt=2e-12, nfft=2 ** 14):
    """Pulse responses at the controller pins for a 1 UI pulse on one tx pin: 34 ohm driver
    with 250 fF, receiver 48 ohm with 250 fF on every line. Returns t, H-matrix of responses."""
    f = np.fft.rfftfreq(nfft, dt)
    f[0] = 1.0
    band = f <= FMAX
    h = np.zeros((len(f), n, n), dtype=complex)
    h[band] = transfer(t_abcd_fn(f[band]), n, f[band], 34.0, lambda w: 1j * w * 250e-15,
                       lambda w: 1.0 / 48 + 1j * w * 250e-15)
    t = np.arange(nfft) * dt
    spec = np.fft.rfft(ctl_wave(t, 1e-9))
    p = np.fft.irfft(h * spec[:, None, None] * vddq, nfft, axis=0)
    return t, p


def reflection_ui(t, p, ui=UI, eps=1e-3):
    """Main cursor to the largest later peak, as channel.sp computes it: the main lobe has
    ended where the response, having fallen from the main cursor, first rises again by more
    than eps x main cursor above its lowest value since; the largest later peak is the
    largest value after that point (none if it is the record's last point)."""
    i0 = int(np.argmax(p))
    lo, jm = p[i0], None
    for i in range(i0 + 1, len(p)):
        lo = min(lo, p[i])
        if p[i] > lo + eps * p[i0]:
            jm = i
            break
    if jm is None:
        return None, i0, None
    k = jm + int(np.argmax(p[jm:]))
    if k == len(p) - 1:
        return None, i0, None
    return (t[k] - t[i0]) / ui, i0, k


# ---- netlist -----------------------------------------------------------------------------
def fmt(x):
    return "%.6g" % x


def write_subckt(items, n, name, ports_tx, ports_rx, prefixes, out):
    nnodes = sum(1 for k, _ in items if k != "shunt") + 1
    start = len(out)
    out.append(".subckt %s %s %s" % (name, " ".join(ports_tx), " ".join(ports_rx)))
    count = 0

    def node(c, k):
        if k == 0:
            return ports_tx[c]
        if k == nnodes - 1:
            return ports_rx[c]
        return "%s%d" % (prefixes[c], k)

    k = 0          # node index
    piece = None
    shunt_at = -1
    for idx, (kind, d) in enumerate(items):
        if d["piece"] != piece:
            piece = d["piece"]
            out.append("* ---- %s" % piece)
        if kind == "shunt":
            # two shunt items at one node (pieces of other dielectrics meeting) take suffixes
            sfx = "x" if shunt_at == k else ""
            shunt_at = k
            for c in range(n):
                p, a = prefixes[c], node(c, k)
                nm = (1 if c > 0 else 0) + (1 if c < n - 1 else 0)
                out.append("C%s%d%s %s 0 %s" % (p, k, sfx, a, fmt(d["cinf"] - nm * d["cm"])))
                count += 1
                for j, (fk, cc) in enumerate(zip(d["deb_f"], d["deb_c"])):
                    if cc <= 0:
                        continue
                    r = 1.0 / (2 * np.pi * fk * cc)
                    out.append("R%sg%d%s_%d %s %s_g%d%s_%d %s" % (p, k, sfx, j, a, p, k, sfx, j,
                                                                fmt(r)))
                    out.append("C%sg%d%s_%d %s_g%d%s_%d 0 %s" % (p, k, sfx, j, p, k, sfx, j,
                                                               fmt(cc)))
                    count += 2
            if d["cm"] > 0:
                for c in range(n - 1):
                    out.append("C%s%s%d%s %s %s %s" % (prefixes[c], prefixes[c + 1], k, sfx,
                                                      node(c, k), node(c + 1, k),
                                                      fmt(d["cm"])))
                    count += 1
            continue
        for c in range(n):
            p, a, b = prefixes[c], node(c, k), node(c, k + 1)
            if kind == "tline":
                out.append("T%s%d %s 0 %s 0 z0=%s td=%s rel=10" % (p, k, a, b, fmt(d["z0"]),
                                                                    fmt(d["td"])))
                count += 1
                continue
            parts = []
            if d["r0"] > 0:
                parts.append(("R", d["r0"], None))
            for fk, r in zip(d["skin_f"], d["skin_r"]):
                parts.append(("RL", r, r / (2 * np.pi * fk)))
            prev = a
            nxt = b if not parts else "%s_l%d" % (p, k)
            out.append("L%s%d %s %s %s" % (p, k, prev, nxt, fmt(d["l"])))
            count += 1
            for j, (typ, r, l) in enumerate(parts):
                prev = nxt
                nxt = b if j == len(parts) - 1 else "%s_s%d_%d" % (p, k, j)
                if typ == "R":
                    out.append("R%s%d %s %s %s" % (p, k, prev, nxt, fmt(r)))
                    count += 1
                else:
                    out.append("R%ss%d_%d %s %s %s" % (p, k, j, prev, nxt, fmt(r)))
                    out.append("L%ss%d_%d %s %s %s" % (p, k, j, prev, nxt, fmt(l)))
                    count += 2
        if kind == "series" and d["kl"] > 0:
            for c in range(n - 1):
                out.append("K%s%s%d L%s%d L%s%d %s" % (prefixes[c], prefixes[c + 1], k,
                                                      prefixes[c], k, prefixes[c + 1], k,
                                                      fmt(d["kl"])))
                count += 1
        k += 1
    out.append(".ends %s" % name)
    names = [x.split()[0].lower() for x in out[start:] if x and x[0] not in "*."]
    if len(names) != len(set(names)):
        sys.exit("gen_channel: an element name repeats in %s" % name)
    return count


def netlist():
    items = chain()
    body = []
    n1 = write_subckt(items, 3, "chan_dq", ["dqa_tx", "dq_tx", "dqb_tx"],
                      ["dqa_rx", "dq_rx", "dqb_rx"], ["a", "v", "b"], body)
    body.append("")
    n2 = write_subckt(items, 2, "chan_dqs", ["dqst_tx", "dqsc_tx"], ["dqst_rx", "dqsc_rx"],
                      ["t", "c"], body)
    head = [
        "* channel.spice: GENERATED by benches/channel/gen_channel.py; do not edit by hand.",
        "* Made by: python3 benches/channel/gen_channel.py",
        "* The board channel of the Chosel lane, an RLGC ladder (see the generator's header).",
        "* chan_dq: aggressor A, victim DQ, aggressor B; chan_dqs: the DQS pair, built alike.",
        "* tx = DRAM side, rx = controller side; reference node 0.",
        "* Pieces of each conductor (name, line, length m, sections, share of delay in T lines,",
        "* coupled):",
    ]
    for a, b, c, d, e, f in PIECES:
        head.append("*   %-9s %-5s %6.3f %3d %4.2f %s" % (a, b, c, d, e, "yes" if f else "no"))
    for kind in sorted({x[1] for x in PIECES}):
        p = line(kind)
        head.append("* %s: z0 %g ohm, %.1f ps/cm, Rdc %g ohm/m, Rs %g ohm/m at 1 GHz, tan d %g"
                    % (kind, p["z0"], p["td"] * 1e10, p["rdc"], p["rs"], p["tand"]))
    head.append("* board coupling between neighbours: kL = %g, kC = %g" % (KL, KC))
    head.append("* elements: chan_dq %d, chan_dqs %d; the five lines %d" % (n1, n2, n1 + n2))
    head.append("")
    return "\n".join(head + body) + "\n", (n1, n2)


def report():
    for kind in ("board", "pkg"):
        p = line(kind)
        print("%s: skin cells at %s GHz, R within %.1f %% of Rdc + Rs sqrt(f); Debye branches "
              "at %s GHz, G within %.1f %% of 2 pi f C tan d (%g to %g GHz)"
              % (kind, ", ".join("%.3g" % (x / 1e9) for x in p["skin_f"]), 100 * p["skin_err"],
                 ", ".join("%.3g" % (x / 1e9) for x in p["deb_f"]), 100 * p["deb_err"],
                 FIT_BAND_HZ[0] / 1e9, FIT_BAND_HZ[1] / 1e9))
    n = 3
    items = chain()
    s = sparams(abcd(items, n, [600e6]), n, [600e6])
    print("ladder: loss_600MHz_dB %.3f fext_A %.3f fext_B %.3f"
          % (-20 * np.log10(abs(s[0, 1, 1])), 20 * np.log10(abs(s[0, 1, 0])),
             20 * np.log10(abs(s[0, 1, 2]))))
    t, p = lane_response(lambda f: abcd(items, n, f), n)
    _, pf = lane_response(lambda f: abcd_fine(n, f), n)
    v = p[:, 1, 1]
    r, i0, ib = reflection_ui(t, v)
    print("ladder: main cursor %.4f V at %.3f ns, reflection_ui %s" %
          (v[i0], t[i0] * 1e9, "none" if r is None else "%.3f" % r))
    step = int(round(UI / (t[1] - t[0])))
    print("ladder: cursors h-1..h6 (V) " + " ".join("%.4f" % v[i0 + k * step]
                                                     for k in range(-1, 7)))
    vf = pf[:, 1, 1]
    rf, _, _ = reflection_ui(t, vf)
    sf = sparams(abcd_fine(n, [600e6]), n, [600e6])
    print("fine:   loss_600MHz_dB %.3f fext_A %.3f" % (-20 * np.log10(abs(sf[0, 1, 1])),
                                                      20 * np.log10(abs(sf[0, 1, 0]))))
    print("fine:   main cursor %.4f V, reflection_ui %s" % (vf.max(), "none" if rf is None
                                                           else "%.3f" % rf))
    print("ladder against fine: victim pulse max diff %.2f %% of main cursor; "
          "FEXT pulse max diff %.2f %% of main cursor (FEXT peak %.2f %%)"
          % (100 * abs(v - vf).max() / vf.max(),
             100 * abs(p[:, 1, 0] - pf[:, 1, 0]).max() / vf.max(),
             100 * abs(pf[:, 1, 0]).max() / vf.max()))
    s2 = sparams(abcd(chain(), 2, [600e6]), 2, [600e6])[0]
    print("DQS pair: single-ended loss %.3f dB, true-complement FEXT %.3f dB, differential "
          "loss (SDD21) %.3f dB at 600 MHz" % (-20 * np.log10(abs(s2[0, 0])),
                                              20 * np.log10(abs(s2[0, 1])),
                                              -20 * np.log10(abs(s2[0, 0] - s2[0, 1]))))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", action="store_true")
    args = ap.parse_args()
    text, counts = netlist()
    with open(OUT, "w") as fh:
        fh.write(text)
    print("wrote %s (elements: chan_dq %d, chan_dqs %d)" % (OUT, *counts))
    if args.report:
        report()


if __name__ == "__main__":
    main()

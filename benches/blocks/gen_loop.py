#!/usr/bin/env python3
"""Writes the critical loop's two decks: benches/blocks/loop.sp (bench loop_design, ideal slicer
outputs) and, with the first argument `slicers`, benches/blocks/loop_slicers.sp (bench loop, real
slicers and clocks; see slicers_deck below).

Both phases' xbar and muxtree, wired as in cells/rx_lane.spice with its wire loads, with ideal
complementary 600 MHz clocks and ideal slicer outputs. The slicer outputs are made here from a
bit pattern through a three-tap channel: x[n] = a[n] + h1 a[n-1] + h2 a[n-2] + h3 a[n-3],
a = 2 d - 1. The eight ISI levels L_h (h = 4 d[n-1] + 2 d[n-2] + d[n-3]) fall into four groups
of two, each served by one slicer with its threshold at the group's centre, and slicer k of a
phase reads 1 when x[n] > th_k. With h1 = 0.6 the two candidates for d[n-1] = 0 and 1 differ
on every transition (2 h1 > 1: split candidates, R5). Each slicer output changes 310 ps after
its clock's rising edge (the strongarm and SR latch budget at ss).

Usage, from the project's root:
    python3 benches/blocks/gen_loop.py [OUT [NPRBS [SKEW_PS]]]
    python3 benches/blocks/gen_loop.py slicers [OUT]
OUT defaults to benches/blocks/loop.sp (the committed deck), NPRBS (bits of PRBS7) to 19,
SKEW_PS (clk1 late by this much against the complement of clk0; negative: early) to 0.
The deck is generated: edit this file, not the deck.
"""
import os
import sys

from channel_dc import channel_rdc

UI = 833.333e-12            # 1.2 Gb/s
T = 2 * UI                  # 600 MHz slicer clock
T0 = 2.0e-9                 # bit 0's clock edge (phase 0)
TR = 40e-12                 # clock edges, 0 to 100 %
TS = 310e-12                # clock edge to slicer output, 50 %
TSR = 40e-12                # slicer output edge, 0 to 100 %
TMAX = 100e-12              # largest time step (the output is linearised to 1 ps)
H = (0.6, 0.2, 0.1)         # post-cursors, main cursor 1
NSKIP = 4                   # bits before the check (history not yet established)
CDMX = "4f"                 # demux4 d input: its first clocked inverter (demux4_design: 3.3 fF)

# slicer k of each phase -> threshold (the groups {h0,h1} {h2,h3} {h4,h5} {h6,h7}, centred)
TH = {0: [0.4, -0.8, 0.8, -0.4],   # phase 0: slicers 0..3
      1: [-0.4, 0.8, -0.8, 0.4]}   # phase 1


def settle_lines(w, ind, n, scale):
    """ngspice lines, shared by both decks: the last samples of the decision's segment seg (n of
    them) on the wrong side of 90 % and of 50 % of its rail, as tset and t50 (times scale)."""
    w(f"{ind}let idx = vector({n})")
    w(f"{ind}if e eq 1")
    w(f"{ind}  let bad = seg lt 0.9*vd")
    w(f"{ind}  let bad5 = seg lt 0.5*vd")
    w(f"{ind}else")
    w(f"{ind}  let bad = seg gt 0.1*vd")
    w(f"{ind}  let bad5 = seg gt 0.5*vd")
    w(f"{ind}end")
    w(f"{ind}let tset = vecmax(bad*idx){scale}")
    w(f"{ind}let t50 = vecmax(bad5*idx){scale}")


def level(h):
    d1, d2, d3 = (h >> 2) & 1, (h >> 1) & 1, h & 1
    return H[0] * (2 * d1 - 1) + H[1] * (2 * d2 - 1) + H[2] * (2 * d3 - 1)


def assignment(phase):
    """Slicer serving history h: the one whose threshold is nearest L_h."""
    return [min(range(4), key=lambda k: abs(TH[phase][k] - level(h))) for h in range(8)]


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def pattern(nprbs):
    bits = [0, 0, 0, 0, 1, 1, 1, 1]
    # alternating runs; each starts with the last bit of the one before (a double bit), so the
    # phase that carries the ones changes at each join
    for n in (7, 8, 6):
        b = bits[-1]
        for _ in range(n):
            bits.append(b)
            b ^= 1
    bits += prbs7(nprbs)
    bits += [0, 0]
    return bits


# the DQ line's DC resistance, for the eye's middle at DC (U1)
RCH = channel_rdc()

def main():
    root = os.path.dirname(os.path.abspath(__file__))
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "loop.sp")
    nprbs = int(sys.argv[2]) if len(sys.argv) > 2 else 19
    skew = float(sys.argv[3]) * 1e-12 if len(sys.argv) > 3 else 0.0
    bits = pattern(nprbs)
    N = len(bits)
    a_ph = {p: assignment(p) for p in (0, 1)}
    full = [0, 0, 0] + bits            # zeros before bit 0
    s_val = {(p, k): [] for p in (0, 1) for k in range(4)}
    for n in range(N):
        d, d1, d2, d3 = full[n + 3], full[n + 2], full[n + 1], full[n]
        x = (2 * d - 1) + H[0] * (2 * d1 - 1) + H[1] * (2 * d2 - 1) + H[2] * (2 * d3 - 1)
        p = n % 2
        for k in range(4):
            s_val[(p, k)].append((n, 1 if x > TH[p][k] else 0))
        # the assigned slicer decides right with the right history
        k = a_ph[p][4 * d1 + 2 * d2 + d3]
        assert (1 if x > TH[p][k] else 0) == d, (n, k, x)
    tstop = T0 + (N + 2) * UI
    t_first = T0 + NSKIP * UI
    t_last = T0 + N * UI

    L = []
    w = L.append
    w("* loop_design: the critical loop of the decision path, both phases (design bench).")
    w("* GENERATED by benches/blocks/gen_loop.py (python3 benches/blocks/gen_loop.py): edit that.")
    w("* Both phases' xbar and muxtree, wired as in rx_lane with its wire loads; each decision also")
    w(f"* carries a demux4 d input ({CDMX}, estimated). clk0 and clk1 ideal, complementary, 600 MHz,")
    w("* 40 ps edges; slicer outputs ideal, changing 310 ps after their clock's rising edge, made")
    w(f"* from the pattern through a three-tap channel (h1 {H[0]}, h2 {H[1]}, h3 {H[2]}; thresholds")
    w("* at the centres of four groups of two ISI levels; split candidates on every transition).")
    w(f"* Pattern ({N} bits): four 0s, four 1s, alternating runs joined by double bits, PRBS7, 0s.")
    w("* Figures:")
    w(f"*   failures      decisions that leave the bit sent (vdd/2) in their hold window, from bit {NSKIP}")
    w("*   loop_ps       worst over the pattern: slicer clock 50 % to d[n] settled within 10 % of")
    w("*                 its rail at the other phase's dm1 (its 2:1 select), the slicer's 310 ps")
    w("*                 included; judged until the other phase's clock starts to move")
    w("*   loop50_ps     the same to the last 50 % crossing")
    w("*   path_ps       loop_ps less the slicer's 310 ps: crossbar, tree, decision latch, wire")
    w("*   loop_missed   bits whose measure found no samples (each is named); loop_ps is printed")
    w("*                 only when none is missed (R12)")
    w("*   p_xbar_uw, p_muxtree_uw  average power from vdd of one block (mean of the two phases)")
    w("")
    w("Vdd vdd 0 {vdd}")
    for blk in ("x0", "t0", "x1", "t1"):
        w(f"Vdd_{blk} vdd_{blk} 0 {{vdd}}")
    w("Vone one 0 {vdd}")
    w("")
    w("* clocks: 50 % rising edges of clk0 at T0 + 2k UI; clk1 its complement")
    td = (T0 % T) - TR / 2
    pw = T / 2 - TR
    w(f"Vck0 ck0u 0 pulse(0 1 {td:.6e} {TR:.3e} {TR:.3e} {pw:.6e} {T:.6e})")
    w("Eck0 clk0 0 ck0u 0 {vdd}")
    if skew:
        w(f"* clk1 skewed by {skew * 1e12:+.0f} ps")
    w(f"Vck1 ck1u 0 pulse(1 0 {td + skew:.6e} {TR:.3e} {TR:.3e} {pw:.6e} {T:.6e})")
    w("Eck1 clk1 0 ck1u 0 {vdd}")
    w("")
    w("* slicer outputs (ideal), 310 ps after their phase's clock edge")
    for p in (0, 1):
        for k in range(4):
            # before bit 0: the decision of bit -1 (d = 0, zeros before)
            prev = 1 if (-1 - sum(H)) > TH[p][k] else 0
            pts = [(0.0, prev)]
            for n, v in s_val[(p, k)]:
                if v != prev:
                    tc = T0 + n * UI + TS
                    pts.append((tc - TSR / 2, prev))
                    pts.append((tc + TSR / 2, v))
                    prev = v
            body = " ".join(f"{t:.6e} {v}" for t, v in pts)
            w(f"Vs{p}{k} su{p}{k} 0 pwl({body})")
            w(f"Es{p}{k} s{p}{k} 0 su{p}{k} 0 {{vdd}}")
    w("")
    for p in (0, 1):
        a = a_ph[p]
        bitsa = []
        for h in range(7, -1, -1):
            bitsa += ["one" if (a[h] >> 1) & 1 else "0", "one" if a[h] & 1 else "0"]
        w(f"* phase {p}: history h -> slicer " + ", ".join(f"{h}:{a[h]}" for h in range(8))
          + "; thresholds " + ", ".join(f"s{k} {TH[p][k]:+.1f}" for k in range(4)))
        o = 1 - p
        w(f"xx{p} s{p}3 s{p}2 s{p}1 s{p}0 " + " ".join(bitsa))
        w(f"+ y{p}7 y{p}6 y{p}5 y{p}4 y{p}3 y{p}2 y{p}1 y{p}0 vdd_x{p} 0 xbar")
        w(f"xt{p} y{p}7 y{p}6 y{p}5 y{p}4 y{p}3 y{p}2 y{p}1 y{p}0 d{o} clk{p} d{p} vdd_t{p} 0 muxtree")
        w("* wire loads as in rx_lane: slicer outputs 40 um, decisions across 100 um")
        for k in range(4):
            w(f"Cw_s{p}{k} s{p}{k} 0 8f")
        w(f"Cw_d{p} d{p} 0 20f")
        w(f"* demux4 d input (estimate, in place of the block)")
        w(f"Cdmx_d{p} d{p} 0 {CDMX}")
        w("")
    w("Cw_clk0 clk0 0 40f")
    w("Cw_clk1 clk1 0 40f")
    w("")
    w(".control")
    w("save v(vdd) v(d0) v(d1) v(clk0) v(clk1)")
    w("+ vdd_x0#branch vdd_x1#branch vdd_t0#branch vdd_t1#branch")
    w(f"tran 1p {tstop:.6e} 0 {TMAX:.0e}")
    w("linearize v(vdd) v(d0) v(d1) vdd_x0#branch vdd_x1#branch vdd_t0#branch vdd_t1#branch")
    w("let vd = v(vdd)[0]")
    w(f"let ui = {UI:.9e}")
    w(f"let t0 = {T0:.9e}")
    w("let dt = 1e-12")
    # power over the checked bits (uniform grid: the mean is the time average)
    w(f"let i1 = floor({t_first:.6e}/dt + 0.5)")
    w(f"let i2 = floor({t_last:.6e}/dt + 0.5)")
    w("let p_xbar_uw = -1e6*vd*(mean(vdd_x0#branch[i1,i2]) + mean(vdd_x1#branch[i1,i2]))/2")
    w("let p_muxtree_uw = -1e6*vd*(mean(vdd_t0#branch[i1,i2]) + mean(vdd_t1#branch[i1,i2]))/2")
    w("* the bits sent")
    w("compose bits values " + " ".join(str(b) for b in bits))
    w("let nfail = 0")
    w("let nmiss = 0")
    w("let worst = 0")
    w("let worst50 = 0")
    w("let worstbit = -1")
    w(f"let n = {NSKIP}")
    w(f"while n < {N}")
    w("  let ta = t0 + n*ui")
    w("  let ia = floor(ta/dt + 0.5)")
    w("* settling is judged until the other phase's clock starts to move (that phase uses this")
    w("* decision from its edge on, and its edge couples into this net); the decision must then")
    w("* hold, on its side of vdd/2, through the whole hold window up to this phase's next edge")
    w("* (the other phase's dm3 master and this phase's dm2 latch close there)")
    w(f"  let ic = floor((ta + ui - {TR / 2:.3e})/dt + 0.5)")
    w(f"  let ih1 = floor((ta + ui + {TR:.3e})/dt + 0.5)")
    w(f"  let ih2 = floor((ta + 2*ui - {TR / 2:.3e})/dt + 0.5)")
    w("* sentinels before the measures of this bit (R12)")
    w("  let vq = -999")
    w("  let tset = -1")
    w("  let t50 = -1")
    w("  if floor(n/2)*2 eq n")
    w("    let seg = v(d0)[ia,ic]")
    w("    let hold = v(d0)[ih1,ih2]")
    w("  else")
    w("    let seg = v(d1)[ia,ic]")
    w("    let hold = v(d1)[ih1,ih2]")
    w("  end")
    w("  let ns = length(seg)")
    w("  if ns > 10")
    w("    let e = bits[n]")
    w("* the decision held: the hold window's worst sample against the bit sent")
    w("    if e eq 1")
    w("      let vq = vecmin(hold)")
    w("    else")
    w("      let vq = vecmax(hold)")
    w("    end")
    w("    let dec = vq gt vd/2")
    w("    if dec ne e")
    w("      let nfail = nfail + 1")
    w("      let vqmv = vq*1000")
    w("      echo loop: bit $&n sent $&e, not held (worst $&vqmv mV in the hold window)")
    w("    else")
    settle_lines(w, "      ", "ns", "*dt")
    w("      let tps = tset*1e12")
    w("      let t5ps = t50*1e12")
    w("      echo loop: bit $&n sent $&e settled $&tps ps, 50 % at $&t5ps ps")
    w("    end")
    w("  end")
    w("  if vq lt -900")
    w("    let nmiss = nmiss + 1")
    w("    echo loop: bit $&n no samples, measure missed")
    w("  end")
    w("  if tset gt worst")
    w("    let worst = tset")
    w("    let worstbit = n")
    w("  end")
    w("  if t50 gt worst50")
    w("    let worst50 = t50")
    w("  end")
    w("  let n = n + 1")
    w("end")
    w("let loop_ps = worst*1e12")
    w("let loop50_ps = worst50*1e12")
    w(f"let path_ps = loop_ps - {TS * 1e12:.0f}")
    w("echo loop: worst at bit $&worstbit")
    w("echo failures = $&nfail")
    w("echo loop_missed = $&nmiss")
    w("if nmiss eq 0")
    w("  echo loop_ps = $&loop_ps")
    w("  echo loop50_ps = $&loop50_ps")
    w("  echo path_ps = $&path_ps")
    w("end")
    w("echo p_xbar_uw = $&p_xbar_uw")
    w("echo p_muxtree_uw = $&p_muxtree_uw")
    w(".endc")
    w(".end")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")



# ---- the loop bench with real slicers and clocks (bench loop, row critical_loop) -----------
LSB = 5.86e-3                # the DAC's nominal step (dacref: 5.86 mV x vbg / 1.2 V)
VRESET = 34                  # vref's reset code: the first operating point's, before the middle is set
SCODE = [1, 62, 21, 42]      # threshold codes of slicers 0..3, the same in both phases
SLICERS = [(p, k) for p in (0, 1) for k in range(4)]   # xs<p><k>: phase p's slicer k
# history h -> slicer, per phase (why: the deck's header, written by slicers_deck)
ASG = {0: [2, 0, 3, 1, 1, 3, 0, 2],
       1: [3, 1, 2, 0, 0, 2, 1, 3]}
# sections: (label, critical slicer, histories that phase 0 decides in it)
SECTIONS = (("c1", 0, (1, 6)), ("c62", 1, (3, 4)))
P4 = [0, 0, 1, 1]            # the alternating pattern through the decision latches
NPRE = 4                     # preamble: din below every threshold, all decisions 0
NSEC = 12                    # bits a section (8 in the steady pattern: 4 a phase)
NTAIL = 3
VOD = 0.0205                 # the critical slicer's overdrive: 20 mV and a 0.5 mV guard. The held
                             # reference lags the node: with a 0.1 mV guard the source read 19.75 to
                             # 19.98 mV against th 20 ps before the edge (od_src_min, cells of commit
                             # e7d0168: ss 19.98, ss -40 C 19.90, ff 105 C 19.75, ff -40 C 19.75;
                             # runs build/v5_ss, v5_ffhot, v5_ff), up to 0.35 mV short; the guard
                             # covers that with 0.15 mV to spare (docs/notes/loop-op-thresholds.md)
DPRE = -0.150                # preamble din, against code 1's threshold
TS0 = 2.25 * T               # strobe edge (50 %) of bit 0: rising for even bits, falling for odd
DCG = 300e-12                # strobe source to slicer clock, estimated (bench buffer and clkgen:
                             # the clkgen bench reads in to clk0 315 ps at ss, 197 ps at ff)
TDE = 100e-12                # din edges, 0 to 100 %
DSH = 81e-12                 # 3 sigma of clk1's phase-error spread (model's figure at tt)
CLK_DUMMY = "120f"           # load on the clkgen outputs that are not used (clkgen's design load)


def hist(full, n):
    return 4 * full[n + 2] + 2 * full[n + 1] + full[n]


def build_pattern():
    bits, sec = [0] * NPRE, [0] * NPRE
    for si, (_, _, hset) in enumerate(SECTIONS):
        n0 = len(bits)
        for o in range(4):
            cand = bits + [P4[(i + o) % 4] for i in range(NSEC)]
            full = [0, 0, 0] + cand
            hs = {hist(full, n) for n in range(n0 + 4, len(cand)) if n % 2 == 0}
            if hs == set(hset):
                break
        else:
            raise SystemExit(f"no offset of the pattern gives phase 0 histories {hset}")
        bits, sec = cand, sec + [si] * NSEC
    bits += [0] * NTAIL
    sec += [len(SECTIONS) - 1] * NTAIL
    return bits, sec


def plan():
    """din of each bit (above code 0's threshold, V) and what each decision exercises."""
    bits, sec = build_pattern()
    full = [0, 0, 0] + bits
    th = [c * LSB for c in SCODE]
    prev = {0: [0] * 4, 1: [0] * 4}        # each phase's slicer verdicts of its last bit
    rows = []
    for n, d in enumerate(bits):
        p, h = n % 2, hist(full, n)
        kc = SECTIONS[sec[n]][1]
        sel, cnd = ASG[p][h], ASG[p][h ^ 4]
        if n < NPRE:
            x = th[0] + DPRE
        elif sel == kc:
            x = th[kc] + (VOD if d else -VOD)
        else:
            ts, tc = th[sel], th[cnd]
            if d:
                hi = tc if tc > ts else None
                x = ts + 0.04 if hi is None else ((ts + hi) / 2 if hi - ts < 0.08 else ts + 0.04)
            else:
                lo = tc if tc < ts else None
                x = ts - 0.04 if lo is None else ((lo + ts) / 2 if ts - lo < 0.08 else ts - 0.04)
        v = [1 if x > t else 0 for t in th]
        assert v[sel] == d, (n, sel, x)
        toggled = v[sel] != prev[p][sel]
        rows.append(dict(n=n, d=d, p=p, h=h, sel=sel, cnd=cnd, sec=sec[n], x=x,
                         rel=x - th[kc], split=v[cnd] != d, crit=(sel == kc and toggled
                                                                   and n >= NPRE)))
        prev[p] = v
    return rows


def slicers_deck():
    root = os.path.dirname(os.path.abspath(__file__))
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "loop_slicers.sp")
    rows = plan()
    N = len(rows)
    NC = N // 2 + 2
    tstop = TS0 + NC * T + 2 * DSH
    crit = [r for r in rows if r["crit"]]
    ncs = [sum(1 for r in crit if r["sec"] == s) for s in range(len(SECTIONS))]
    nsplit = [sum(1 for r in crit if r["sec"] == s and r["split"]) for s in range(len(SECTIONS))]
    ysave = sorted({(r["p"], r["h"]) for r in crit})

    L = []
    w = L.append
    w("* loop: the critical loop with real slicers and clocks, both phases (bench loop, row critical_loop).")
    w("* GENERATED by benches/blocks/gen_loop.py (python3 benches/blocks/gen_loop.py slicers): edit that.")
    w("*")
    w("* Both phases as in rx_lane from the slicers on: eight slicers (strongarm, srlatch, rdac6) on one")
    w("* din, their DACs on dacref's rails (bgr, vref, dacref as cells), the two crossbars, the two trees")
    w("* with their decision latches and retiming, each decision into a demux4 (phase 1's on clk1, as the")
    w("* architecture's half-rate deadline places it), and rx_lane's wire loads. din comes from an ideal")
    w("* source through 25 ohm (the pin), the pad's cell and calsw's series gate (cal off); no ODT, whose")
    w("* DC current would move din.")
    w("*")
    w("* vref (U1): codes 1 and 62 sit about the vref that training chooses at the corner, the eye's")
    w("* middle. A first operating point solves din's two static levels, DQ driven high and driven low")
    w("* by the DRAM driver (benches/channel/driver.spice, 34 ohm) through the channel's DC resistance")
    w(f"* ({RCH:.2f} ohm, read from benches/channel/channel.spice's pieces) and the front end as rx_lane")
    w("* wires it (pad_esd, odt on, calsw with cal off), two copies of their own beside the bench, and")
    w("* the levels of vref's 64 taps; the control script")
    w(f"* then sets vref's code to the tap nearest the middle of the two levels (code {VRESET}, the reset")
    w("* code, until then) and prints the code, both levels and the tap (vref_code, din_high_v,")
    w("* din_low_v, eye_mid_v, vref_v). At each transient's operating point it reads vref less its tap")
    w("* (vref_op_err_<run>_mv, at most 1 mV) and each of the eight thresholds less its code's tap, the")
    w(f"* ideal DAC's value vref + (code - 31.5) x {LSB * 1e3:.2f} mV about the vref there (the worst,")
    w(f"* th_op_err_<run>_mv, at most half a step, {LSB * 1e3 / 2:.2f} mV; design review V5); a run off")
    w("* either prints no failure count and no loop figures, and names the slicer and code.")
    w("*")
    w("* Clocks: an ideal 600 MHz strobe (40 ps edges) through a bench buffer (the delay line's last two")
    w("* stages) into clkgen A, which gives clk0 and clk150. clk1 comes from a second clkgen, B, fed the")
    w("* same strobe shifted by dsh through its own buffer: clk1's displacement is the phase error of the")
    w("* clkgen paths (printed, pe_nom_*) plus dsh = +81 ps (run late) or -81 ps (run early), 3 sigma of")
    w("* the phase error's spread (the model's figure at tt). The clkgen outputs not used carry 120 fF.")
    w("*")
    w(f"* Threshold codes (both phases): slicer 0 {SCODE[0]}, 1 {SCODE[1]}, 2 {SCODE[2]}, 3 {SCODE[3]}.")
    w("* Pattern 0011 repeated (each phase's decisions alternate, through its decision latch, R5), in two")
    w("* sections. Section c1: the decisions of both phases are served by slicer 0 (code 1), with din at")
    w("* its threshold +-20 mV (so it toggles every cycle); the candidate of each rising decision (the")
    w("* history with d[n-1] flipped) is a slicer at code 42 or 62 and decides 0 (split). A falling")
    w("* decision there cannot be split (its candidate would need a threshold below code 1 - 20 mV).")
    w("* Section c62: the same with slicer 1 (code 62), the falling decisions split (candidate at code 21")
    w("* or 1), the rising ones not. din is the section's critical threshold as it operates (see din")
    w("* below) plus the offsets of the plan, so 20 mV is against the DAC as built and kicked.")
    w(f"* {N} bits: {NPRE} of preamble (din 150 mV below code 1: all 0), {NSEC} in each section, {NTAIL} of tail;")
    w(f"* critical decisions (the slicer at code 1 or 62 selected, its output toggling): c1 {ncs[0]}")
    w(f"* ({nsplit[0]} split), c62 {ncs[1]} ({nsplit[1]} split); the bits at the junctions are decided by other")
    w("* slicers with 40 mV or more.")
    w("* Figures (each run: late, early; each section: c1, c62):")
    w("*   loop_<sec>_<run>_ps  worst over the section's decisions: slicer clock 50 % to d[n] settled within")
    w("*                   10 % of its rail at the other phase's dm1 (the decision net), judged until the")
    w("*                   other phase's clock reaches 10 % (that phase uses it from its edge on)")
    w("*   loop_c1_ps, loop_c62_ps, loop_late_ps, loop_early_ps  the worse of two; loop_ps the worst")
    w("*   failures        decisions that leave the bit sent (vdd/2) in their hold window (the other")
    w("*                   phase's clock at 90 % to this phase's next clock at 10 %), both runs")
    w("*   loop_missed     bits or clock edges whose measure found nothing (each is named)")
    w("*   loop_op_void    checks of the operating point that failed (vref, thresholds), both runs; the")
    w("*                   failure count and the loop figures are printed only when both of these are 0")
    w("*                   (R12, V5)")
    w("*   th_c1_op_<run>_mv, th_c62_op_<run>_mv  the thresholds of codes 1 and 62 (phase 0) at the")
    w("*                   operating point")
    w("*   th_drift_<run>_mv  the largest drift of a threshold over the run, each read 20 ps before its")
    w("*                   own clock's 50 % crossing at the first and the last edge (each is logged)")
    w("*   sq_ps, xbar_ps, tree_ps  the parts of the critical decisions, 50 % to 50 %: clock to the")
    w("*                   selected slicer's q, q to the crossbar's y, y to d (tree and latch); each the")
    w("*                   largest over the critical decisions of both runs (not one decision's split)")
    w("*   pe_nom_<run>_ps clk1 rising less clk0 rising less half a period less dsh, mean of the run")
    w("*   od_min_<run>_mv, od_src_min_<run>_mv  smallest overdrive of a critical decision, din - th and")
    w("*                   source - th, 20 ps before the clock's 50 % crossing (each decision's is logged)")
    w("")
    w(".include $ROOT/cells/slicer.spice")
    w(f".param dsh={DSH:.3e}")
    w("Vdd vdd 0 {vdd}")
    w("Vddq vddq 0 {vddq}")
    w("Vone one 0 {vdd}")
    w("")
    w("* ---- references: bgr, vref, dacref as in rx_lane")
    w("xbgr vdd 0 vbg ibias_dac ibias_dqs bgr")
    w("* ibias_dqs feeds dqs_rx in the lane, absent here")
    w("Rbq ibias_dqs 0 60k")
    w(f"* vref's code: six sources, {VRESET} until the control script sets the eye's middle")
    for i in range(5, -1, -1):
        w(f"Vvc{i} vc{i} 0 {'{vdd}' if (VRESET >> i) & 1 else '0'}")
    w(f"xvref vddq {' '.join(f'vc{i}' for i in range(5, -1, -1))} 0 vref vref")
    w("xdacref vbg ibias_dac vref vhi vlo vdd 0 dacref")
    w("Cw_vref vref 0 20f")
    w("Cw_vhi vhi 0 40f")
    w("Cw_vlo vlo 0 40f")
    w("")
    w("* ---- din: the 20 mV are against the deciding slicer's own threshold as it is at its clock edge.")
    w("* Each bit is decided by one phase, and each section's critical code sits on two DAC nodes, one")
    w("* a phase (xs00/xs10 at code 1, xs01/xs11 at code 62). The comparators' kickback moves each DAC")
    w("* node (0.5 pF on the ladder's megohms) by its own decisions: at ss the two code-62 nodes stood")
    w("* 24 mV apart at bit 21, so a reference common to both phases cannot give 20 mV to each")
    w("* (docs/notes/loop-threshold-per-phase.md). Each node is followed by a track-and-hold on its own")
    w("* slicer's clock: it tracks while that clock is below 15 % of vdd (the precharge) and holds from")
    w("* there through the evaluation, so din follows the threshold up to the edge and then stands")
    w("* still: the kick of the slicer's own evaluation on din and th is not followed. ref<p><s> is")
    w("* phase p's node at section s's code; phs and sec select the bit's phase and section, pat adds")
    w("* the plan's offsets. At the operating point and until 1 ns the reference is rl0 / rh0, set after")
    w("* a first operating point to the thresholds there, then it moves over to the held nodes by 2 ns,")
    w("* in the preamble: din may not follow th at DC, where calsw's shunt (off, but on for a din below")
    w("* 0 V) would close a loop din -> vref -> dacref -> th -> din with a spurious solution.")
    w("Vrl0 rl0 0 0.6")
    w("Vrh0 rh0 0 0.9")
    w("Vwt wt 0 pwl(0 0 1n 0 2n 1)")
    w(".model sw_th sw vt=0.85 vh=0.02 ron=100 roff=1e13")
    for ph in (0, 1):
        w(f"Btk{ph} tk{ph} 0 V = 1 - v(clk{ph})/v(vdd)")
        for si, (_, kc, _) in enumerate(SECTIONS):
            w(f"Bth{ph}{si} thb{ph}{si} 0 V = v(xs{ph}{kc}.th)")
            w(f"Sth{ph}{si} thb{ph}{si} ref{ph}{si} tk{ph} 0 sw_th")
            w(f"Cth{ph}{si} ref{ph}{si} 0 10f")
    secp, patp, phsp = [(0.0, 0.0)], [(0.0, rows[0]["rel"])], [(0.0, 0.0)]
    for r in rows[1:]:
        tb = TS0 + r["n"] * UI + DCG - UI / 2
        a, b = rows[r["n"] - 1], r
        if a["sec"] != b["sec"]:
            secp += [(tb - TDE / 2, a["sec"]), (tb + TDE / 2, b["sec"])]
        phsp += [(tb - TDE / 2, a["p"]), (tb + TDE / 2, b["p"])]
        if abs(a["rel"] - b["rel"]) > 1e-9 or a["sec"] != b["sec"]:
            patp += [(tb - TDE / 2, a["rel"]), (tb + TDE / 2, b["rel"])]
    w("Vsec sec 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in secp) + ")")
    w("Vphs phs 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in phsp) + ")")
    body = " ".join(f"{t:.6e} {v:.6f}" for t, v in patp)
    w(f"Vpat pat 0 pwl({body})")
    w("Bref ref 0 V = (1 - v(phs))*((1 - v(sec))*v(ref00) + v(sec)*v(ref01))"
      " + v(phs)*((1 - v(sec))*v(ref10) + v(sec)*v(ref11))")
    w("Bdin dsrc 0 V = (1 - v(wt))*(v(rl0) + v(sec)*(v(rh0) - v(rl0))) + v(wt)*v(ref) + v(pat)")
    w("Rpin dsrc dq 25")
    w("xpad_dq dq dq_c vddq 0 pad_esd")
    w("xcal dq_c vref 0 one din vdd 0 calsw")
    w("Cw_dqc dq_c 0 20f")
    w("Cw_din din 0 30f")
    w("")
    w("* ---- the eye's middle at DC (U1): DQ driven high and low by the DRAM driver (34 ohm) through")
    w("* the channel's DC resistance and the front end as rx_lane wires it (pad_esd, odt on, calsw")
    w("* with cal off, its shunt on vref);")
    w("* static copies of their own, read at the first operating point only")
    w(".include $ROOT/benches/channel/driver.spice")
    for lv, ctl in (("h", 1), ("l", 0)):
        w(f"Vctl{lv} ctl{lv} 0 {ctl}")
        w(f"Xdrv{lv} ctl{lv} tx{lv} dram_drv")
        w(f"Rch{lv} tx{lv} pin{lv} {RCH:.4f}")
        w(f"xpad{lv} pin{lv} pin{lv}_c vddq 0 pad_esd")
        w(f"xodt{lv} pin{lv}_c 0 vddq 0 odt")
        w(f"xcal{lv} pin{lv}_c vref 0 one din{lv} vdd 0 calsw")
    w("")
    w("* ---- clocks: strobe A (clk0, clk150) and strobe B, shifted by dsh (clk1)")
    td = (TS0 % T) - TR / 2
    pw = T / 2 - TR
    w(f"Vsa sa 0 pulse(0 {{vdd}} {td:.6e} {TR:.3e} {TR:.3e} {pw:.6e} {T:.6e})")
    w(f"Vsb sb 0 pulse(0 {{vdd}} {{{td:.6e} + dsh}} {TR:.3e} {TR:.3e} {pw:.6e} {T:.6e})")
    w("* bench buffers: the delay line's last two stages (0.72/2.15 then 1.32/4.0)")
    for s in ("a", "b"):
        w(f"XB{s}1n b{s}1 s{s} 0 0 sky130_fd_pr__nfet_01v8 w=0.72 l=0.15")
        w(f"XB{s}1p b{s}1 s{s} vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15")
        w(f"XB{s}2n in{s} b{s}1 0 0 sky130_fd_pr__nfet_01v8 w=1.32 l=0.15")
        w(f"XB{s}2p in{s} b{s}1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15")
        w(f"Cw_in{s} in{s} 0 10f")
    trst = 1.6 * T
    w(f"* rst_b released 0.35 T before a clk1 edge (clkgen's recovery)")
    w(f"Vrst rst_b 0 pwl(0 0 {trst:.6e} 0 {trst + 50e-12:.6e} {{vdd}})")
    w("xcga ina rst_b clk0 ck1a clk150 vdd 0 clkgen")
    w("xcgb inb rst_b ck0b clk1 c150b vdd 0 clkgen")
    w(f"Cd_ck1a ck1a 0 {CLK_DUMMY}")
    w(f"Cd_ck0b ck0b 0 {CLK_DUMMY}")
    w("Cd_c150b c150b 0 20f")
    w("* wire loads as in rx_lane")
    w("Cw_clk0 clk0 0 40f")
    w("Cw_clk1 clk1 0 40f")
    w("Cw_clk150 clk150 0 20f")
    w("")
    for p in (0, 1):
        o = 1 - p
        w(f"* ---- phase {p}: history h -> slicer " + ", ".join(f"{h}:{ASG[p][h]}" for h in range(8)))
        for k in range(4):
            cb = ["one" if (SCODE[k] >> i) & 1 else "0" for i in range(5, -1, -1)]
            w(f"xs{p}{k} clk{p} din {' '.join(cb)} vhi vlo s{p}{k} s{p}{k}b vdd 0 slicer")
        ab = []
        for h in range(7, -1, -1):
            ab += ["one" if (ASG[p][h] >> 1) & 1 else "0", "one" if ASG[p][h] & 1 else "0"]
        w(f"xx{p} s{p}3 s{p}2 s{p}1 s{p}0 " + " ".join(ab))
        w(f"+ y{p}7 y{p}6 y{p}5 y{p}4 y{p}3 y{p}2 y{p}1 y{p}0 vdd 0 xbar")
        w(f"xt{p} y{p}7 y{p}6 y{p}5 y{p}4 y{p}3 y{p}2 y{p}1 y{p}0 d{o} clk{p} d{p} vdd 0 muxtree")
        w(f"xd{p} d{p} clk{p} clk150 q{p}_3 q{p}_2 q{p}_1 q{p}_0 vdd 0 demux4")
        for k in range(4):
            w(f"Cw_s{p}{k} s{p}{k} 0 8f")
        w(f"Cw_d{p} d{p} 0 20f")
        w("* demux4 outputs: the logic's inputs, about 10 fF each")
        for i in range(4):
            w(f"Cq{p}_{i} q{p}_{i} 0 10f")
        w("")

    svec = [f"v(s{p}{k})" for p in (0, 1) for k in range(4)]
    yvec = [f"v(y{p}{h})" for p, h in ysave]
    thvec = [f"v(xs{p}{k}.th)" for p, k in SLICERS]
    vecs = ("v(vdd) v(clk0) v(clk1) v(d0) v(d1) v(din) v(dsrc) v(vhi) v(vlo) "
            + " ".join(thvec + svec + yvec))
    w(".control")
    w("* operating points: Newton's method and its gmin and source stepping fail on this deck at some")
    w("* points (ss, -40 C, vref code 14); the transient op that follows them holds the sources at")
    w("* their time-0 values for 200 us, since vref's decap settles through the string and the tap mux")
    w("* with a time constant of about 8 us there (ngspice's default, 10 us, left vref 0.2 V low).")
    w("* Where Newton's method or the stepping converges, it is not used.")
    w("optran 1 1 1 200n 200u 0")
    w(f"* ======== vref at the eye's middle (U1): din's static levels and vref's taps, at code {VRESET}")
    w("op")
    w("let vdh = v(dinh)")
    w("let vdl = v(dinl)")
    w("let vmid = (vdh + vdl)/2")
    w("let taps = vector(64)")
    for c in range(64):
        w(f"let taps[{c}] = v(xvref.t{c})")
    w("let dev = abs(taps - vmid)")
    w("let vcode = 0")
    w("let kc = 63")
    w("while kc ge 0")
    w("  if dev[kc] le dev[vcode]")
    w("    let vcode = kc")
    w("  end")
    w("  let kc = kc - 1")
    w("end")
    w("let vtap = taps[vcode]")
    w("* the thresholds of codes 1 and 62 at the new code: vhi and vlo follow vref (dacref's buffer),")
    w("* so they move by the new tap less vref here; din starts from them (rl0, rh0) until the")
    w("* track-and-hold takes over")
    w("let dvr = vtap - v(vref)")
    w("let thl = v(xs00.th) + dvr")
    w("let thh = v(xs01.th) + dvr")
    w("set thl0 = \"$&thl\"")
    w("set thh0 = \"$&thh\"")
    w("set vtap0 = \"$&vtap\"")
    w("let vtapmv = (vtap - vmid)*1000")
    w("echo loop: din driven high $&vdh V, low $&vdl V, middle $&vmid V, vref code $&vcode,"
      " its tap $&vtapmv mV from the middle")
    w("echo din_high_v = $&vdh")
    w("echo din_low_v = $&vdl")
    w("echo eye_mid_v = $&vmid")
    w("echo vref_code = $&vcode")
    w("echo vref_v = $&vtap")
    w("* the code's bits, set again after each reset")
    for i in range(5, -1, -1):
        w(f"let vb{i} = floor(vcode/{2 ** i}) - 2*floor(vcode/{2 ** (i + 1)})")
        w(f"let vb{i} = vb{i}*v(vdd)")
        w(f"set vb{i} = \"$&vb{i}\"")
    w("set lmiss = 0")
    w("set lvoid = 0")
    w("set lfail = 0")
    w("set pmiss = 0")
    for run, dsh in (("late", DSH), ("early", -DSH)):
        w(f"* ======== run {run}: dsh = {dsh * 1e12:+.0f} ps")
        w(f"alterparam dsh = {dsh:.3e}")
        w("reset")
        for i in range(5, -1, -1):
            w(f"alter @vvc{i}[dc] = $vb{i}")
        w("alter @vrl0[dc] = $thl0")
        w("alter @vrh0[dc] = $thh0")
        w(f"save {vecs} v(vref)")
        w(f"tran 1p {tstop:.6e} 0 20p")
        w("* the transient's operating point: vref against its tap, the thresholds against their codes'")
        w("* taps; an operating point that did not reach them voids the run's figures (R12, V5)")
        w("let nvoid = 0")
        w("let vrop = v(vref)[0]")
        w("let vrerr = (vrop - $vtap0)*1000")
        w("let thlmv = v(xs00.th)[0]*1000")
        w("let thhmv = v(xs01.th)[0]*1000")
        w(f"echo loop: run {run}: vref $&vrop V at the operating point, its tap $vtap0 V")
        w(f"echo vref_op_err_{run}_mv = $&vrerr")
        w("if abs(vrerr) gt 1")
        w(f"  echo loop: run {run}: vref at the operating point is $&vrerr mV from its tap, over 1 mV: figures void")
        w("  let nvoid = nvoid + 1")
        w("end")
        w(f"echo loop: run {run}: thresholds of code 1 $&thlmv mV, code 62 $&thhmv mV at the operating point")
        w(f"echo th_c1_op_{run}_mv = $&thlmv")
        w(f"echo th_c62_op_{run}_mv = $&thhmv")
        w("* each slicer's threshold against its code's tap: the ideal DAC's value of the code about the")
        w(f"* vref there, vref + (code - 31.5) x {LSB * 1e3:.2f} mV (dacref's rails at vref + 32.5 and")
        w("* vref - 31.5 LSB, th = vlo + (vhi - vlo) code / 64, at the nominal LSB), within half a step;")
        w("* the ladder's own tap from vhi and vlo there is logged beside it")
        w("let thmax = 0")
        for p, k in SLICERS:
            c = SCODE[k]
            w(f"let thop = v(xs{p}{k}.th)[0]")
            w(f"let therr = (thop - vrop - ({(c - 31.5) * LSB:.6e}))*1000")
            w(f"let thlerr = (thop - v(vlo)[0] - (v(vhi)[0] - v(vlo)[0])*{c}/64)*1000")
            w("let thopmv = thop*1000")
            w(f"echo loop: run {run}: slicer xs{p}{k} (phase {p} code {c}) threshold $&thopmv mV at the"
              " operating point: $&therr mV off the tap of its code ($&thlerr mV off the ladder tap from vhi"
              " and vlo)")
            w("if abs(therr) gt abs(thmax)")
            w("  let thmax = therr")
            w("end")
            w(f"if abs(therr) gt {LSB * 1e3 / 2:.3f}")
            w(f"  echo loop: run {run}: slicer xs{p}{k} (phase {p} code {c}): its threshold at the operating"
              f" point is $&therr mV off the tap of its code: over half a step ({LSB * 1e3 / 2:.3f} mV): figures void")
            w("  let nvoid = nvoid + 1")
            w("end")
        w(f"echo th_op_err_{run}_mv = $&thmax")
        w("let lv = $lvoid + nvoid")
        w("set lvoid = \"$&lv\"")
        w(f"linearize {vecs}")
        w("let vd = v(vdd)[0]")
        w("let dt = 1e-12")
        w(f"let ui = {UI:.9e}")
        w(f"let dsh = {dsh:.6e}")
        w("let nmiss = 0")
        w("* clock edges of cycle k (10, 50, 90 % rising, sample indices): clk0 after strobe A's rise,")
        w("* clk1 after strobe B's fall, each within one UI")
        for c in (0, 1):
            for lv in (10, 50, 90):
                w(f"let c{c}_{lv} = vector({NC})*0 - 1")
        w("let k = 0")
        w(f"while k < {NC}")
        for c in (0, 1):
            off = f"{TS0:.6e} + k*{T:.6e}" + ("" if c == 0 else f" + ui + dsh")
            w(f"  let i1 = floor(({off})/dt + 0.5)")
            w("  let i2 = i1 + floor(ui/dt)")
            w(f"  let wc = v(clk{c})[i1,i2]")
            w("  let idx = vector(length(wc))")
            w("  if wc[0] lt 0.1*vd")
            w("    if vecmax(wc) gt 0.9*vd")
            for lv in (10, 50, 90):
                w(f"      let c{c}_{lv}[k] = i1 + vecmax((wc lt {lv / 100}*vd)*idx) + 1")
            w("    end")
            w("  end")
        w("  let k = k + 1")
        w("end")
        w(f"let pe = mean(c1_50[2,{NC - 2}] - c0_50[2,{NC - 2}])*dt - ui - dsh")
        w("let pe_ps = pe*1e12")
        w(f"echo pe_nom_{run}_ps = $&pe_ps")
        w("* threshold drift at one phase of the clock: each threshold 20 ps before its own clock's 50 %")
        w("* crossing at that clock's first and last edges of the run (the instant at which the")
        w("* overdrive is read), so that the kickback's dip within a cycle is not read as drift")
        w("let thdmax = 0")
        for c in (0, 1):
            w(f"let kf{c} = -1")
            w(f"let kl{c} = -1")
        w("let k = 0")
        w(f"while k < {NC}")
        for c in (0, 1):
            w(f"  if c{c}_50[k] gt 20")
            w(f"    if kf{c} lt 0")
            w(f"      let kf{c} = k")
            w("    end")
            w(f"    let kl{c} = k")
            w("  end")
        w("  let k = k + 1")
        w("end")
        for c in (0, 1):
            w(f"if kl{c} gt kf{c}")
            w(f"  let jf = c{c}_50[kf{c}] - 20")
            w(f"  let jl = c{c}_50[kl{c}] - 20")
            w("  let tfns = jf*dt*1e9")
            w("  let tlns = jl*dt*1e9")
            for k in range(4):
                nd = f"xs{c}{k}"
                w(f"  let thf = v({nd}.th)[jf]")
                w(f"  let thl = v({nd}.th)[jl]")
                w(f"  let dop = (thf - v({nd}.th)[0])*1000")
                w("  let dr = (thl - thf)*1000")
                w("  let thfmv = thf*1000")
                w(f"  echo loop: run {run}: slicer {nd} (phase {c} code {SCODE[k]}) threshold $&thfmv mV before"
                  f" the first edge of clk{c} at $&tfns ns ($&dop mV from the operating point): drift $&dr mV"
                  " to the last at $&tlns ns")
                w("  if abs(dr) gt abs(thdmax)")
                w("    let thdmax = dr")
                w("  end")
            w("else")
            w(f"  echo loop: run {run}: clk{c} has fewer than two edges, threshold drift not read")
            w("  let nmiss = nmiss + 1")
            w("end")
        w(f"echo th_drift_{run}_mv = $&thdmax")
        w("compose bits values " + " ".join(str(r["d"]) for r in rows))
        w("compose sect values " + " ".join(str(r["sec"]) for r in rows))
        w("compose crit values " + " ".join("1" if r["crit"] else "0" for r in rows))
        w("compose selk values " + " ".join(str(4 * r["p"] + r["sel"]) for r in rows))
        w("compose ysel values " + " ".join(str(8 * r["p"] + r["h"]) for r in rows))
        w("let nfail = 0")
        w("let worst = vector(2)*0")
        w("let sqm = 0")
        w("let xbm = 0")
        w("let trm = 0")
        w("let npm = 0")
        w("let odmin = 1000")
        w("let odsmin = 1000")
        w(f"let n = {NPRE}")
        w(f"while n < {N}")
        w("  let k = floor(n/2)")
        w("  let p = n - 2*k")
        w("  if p eq 0")
        w("    let ia = c0_50[k]")
        w("    let ic = c1_10[k]")
        w("    let ih1 = c1_90[k]")
        w("    let ih2 = c0_10[k+1]")
        w("  else")
        w("    let ia = c1_50[k]")
        w("    let ic = c0_10[k+1]")
        w("    let ih1 = c0_90[k+1]")
        w("    let ih2 = c1_10[k+1]")
        w("  end")
        w("* sentinels before the measures of this bit (R12)")
        w("  let vq = -999")
        w("  let tset = -1")
        w("  if ia gt 0")
        w("  if ic gt ia + 10")
        w("  if ih1 gt 0")
        w("  if ih2 gt ih1 + 10")
        w("    if p eq 0")
        w("      let seg = v(d0)[ia,ic]")
        w("      let hold = v(d0)[ih1,ih2]")
        w("    else")
        w("      let seg = v(d1)[ia,ic]")
        w("      let hold = v(d1)[ih1,ih2]")
        w("    end")
        w("    let e = bits[n]")
        w("    if e eq 1")
        w("      let vq = vecmin(hold)")
        w("    else")
        w("      let vq = vecmax(hold)")
        w("    end")
        w("    let dec = vq gt vd/2")
        settle_lines(w, "    ", "length(seg)", "")
        w("    if dec ne e")
        w("      let nfail = nfail + 1")
        w("      let vqmv = vq*1000")
        w(f"      echo loop: run {run} bit $&n sent $&e, not held (worst $&vqmv mV in the hold window)")
        w("    else")
        w(f"      echo loop: run {run} bit $&n sent $&e settled $&tset ps, 50 % at $&t50 ps")
        w("    end")
        w("    if crit[n] eq 1")
        w("* the overdrive that the selected slicer saw, din - th 20 ps before its clock's 50 % crossing")
        w("* (with the slicers' own kicks on din), and the same at the source (dsrc, ahead of the pin:")
        w("* what the bench sets)")
        w("      let i0 = ia - 20")
        w("      let od = 1000")
        for j in range(8):
            if SCODE[j % 4] in (1, 62):
                w(f"      if selk[n] eq {j}")
                w(f"        let od = (v(din)[i0] - v(xs{j // 4}{j % 4}.th)[i0])*1000*(2*e - 1)")
                w(f"        let ods = (v(dsrc)[i0] - v(xs{j // 4}{j % 4}.th)[i0])*1000*(2*e - 1)")
                w("      end")
        w(f"      echo loop: run {run} bit $&n overdrive $&od mV, at the source $&ods mV")
        w("      if od lt odmin")
        w("        let odmin = od")
        w("      end")
        w("      if ods lt odsmin")
        w("        let odsmin = ods")
        w("      end")
        w("* the parts: the selected slicer's q and the selected y, 50 % crossings after the clock")
        w("      let ks = -1")
        w("      let ky = -1")
        for j in range(8):
            w(f"      if selk[n] eq {j}")
            w(f"        let ws = v(s{j // 4}{j % 4})[ia,ic]")
            w("      end")
        for p, h in ysave:
            w(f"      if ysel[n] eq {8 * p + h}")
            w(f"        let wy = v(y{p}{h})[ia,ic]")
            w("      end")
        w("      if e eq 1")
        w("        if ws[0] lt vd/2")
        w("          let ks = vecmax((ws lt vd/2)*idx)")
        w("        end")
        w("        if wy[0] lt vd/2")
        w("          let ky = vecmax((wy lt vd/2)*idx)")
        w("        end")
        w("      else")
        w("        if ws[0] gt vd/2")
        w("          let ks = vecmax((ws gt vd/2)*idx)")
        w("        end")
        w("        if wy[0] gt vd/2")
        w("          let ky = vecmax((wy gt vd/2)*idx)")
        w("        end")
        w("      end")
        w("      if ks gt 0")
        w("      if ky gt ks")
        w("      if t50 gt ky")
        w("        let psq = ks + 1")
        w("        let pxb = ky - ks")
        w("        let ptr = t50 - ky")
        w("        let npm = npm + 1")
        w(f"        echo loop: run {run} bit $&n parts: clock to q $&psq ps, crossbar $&pxb ps, tree and latch $&ptr ps")
        w("        if psq gt sqm")
        w("          let sqm = psq")
        w("        end")
        w("        if pxb gt xbm")
        w("          let xbm = pxb")
        w("        end")
        w("        if ptr gt trm")
        w("          let trm = ptr")
        w("        end")
        w("      end")
        w("      end")
        w("      end")
        w("    end")
        w("  end")
        w("  end")
        w("  end")
        w("  end")
        w("  if vq lt -900")
        w("    let nmiss = nmiss + 1")
        w(f"    echo loop: run {run} bit $&n no clock edge or no samples, measure missed")
        w("  end")
        w("  let s = sect[n]")
        w("  if tset gt worst[s]")
        w("    let worst[s] = tset")
        w("  end")
        w("  let n = n + 1")
        w("end")
        ncrit = len(crit)
        w(f"if npm ne {ncrit}")
        w(f"  echo loop: run {run}: parts found for $&npm of {ncrit} critical decisions")
        w("  let pm = 1")
        w("else")
        w("  let pm = 0")
        w("end")
        w("let wc1 = worst[0]")
        w("let wc62 = worst[1]")
        w(f"set l_c1_{run} = \"$&wc1\"")
        w(f"set l_c62_{run} = \"$&wc62\"")
        w(f"set sq_{run} = \"$&sqm\"")
        w(f"set xb_{run} = \"$&xbm\"")
        w(f"set tr_{run} = \"$&trm\"")
        w("let lm = $lmiss + nmiss")
        w("set lmiss = \"$&lm\"")
        w("let lf = $lfail + nfail")
        w("set lfail = \"$&lf\"")
        w("let pm2 = $pmiss + pm")
        w("set pmiss = \"$&pm2\"")
        w(f"echo loop: run {run}: $&nfail failures, $&nmiss missed, smallest overdrive of a critical decision $&odmin mV")
        w(f"echo od_min_{run}_mv = $&odmin")
        w(f"echo od_src_min_{run}_mv = $&odsmin")
        w("")
    w("* ======== figures: none of the decisions' figures (failures, loop, parts) from a run with a")
    w("* missed measure or an operating point off its taps")
    w("echo loop_missed = $lmiss")
    w("echo loop_op_void = $lvoid")
    w("let lok = 0")
    w("if $lmiss eq 0")
    w("  if $lvoid eq 0")
    w("    let lok = 1")
    w("  end")
    w("end")
    w("if lok eq 0")
    w("  echo loop: a measure missed or an operating point off its taps: no failure count and no loop figures")
    w("end")
    w("if lok eq 1")
    w("  echo failures = $lfail")
    w("  echo loop_c1_late_ps = $l_c1_late")
    w("  echo loop_c1_early_ps = $l_c1_early")
    w("  echo loop_c62_late_ps = $l_c62_late")
    w("  echo loop_c62_early_ps = $l_c62_early")
    w("  compose lc1 values $l_c1_late $l_c1_early")
    w("  compose lc62 values $l_c62_late $l_c62_early")
    w("  compose llate values $l_c1_late $l_c62_late")
    w("  compose learly values $l_c1_early $l_c62_early")
    w("  let a1 = vecmax(lc1)")
    w("  let a2 = vecmax(lc62)")
    w("  let a3 = vecmax(llate)")
    w("  let a4 = vecmax(learly)")
    w("  compose lall values $l_c1_late $l_c1_early $l_c62_late $l_c62_early")
    w("  let a6 = vecmax(lall)")
    w("  echo loop_c1_ps = $&a1")
    w("  echo loop_c62_ps = $&a2")
    w("  echo loop_late_ps = $&a3")
    w("  echo loop_early_ps = $&a4")
    w("  echo loop_ps = $&a6")
    w("end")
    w("if $pmiss eq 0")
    w("if lok eq 1")
    w("  compose vsq values $sq_late $sq_early")
    w("  compose vxb values $xb_late $xb_early")
    w("  compose vtr values $tr_late $tr_early")
    w("  let b1 = vecmax(vsq)")
    w("  let b2 = vecmax(vxb)")
    w("  let b3 = vecmax(vtr)")
    w("  echo sq_ps = $&b1")
    w("  echo xbar_ps = $&b2")
    w("  echo tree_ps = $&b3")
    w("end")
    w("end")
    w(".endc")
    w(".end")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    for r in rows:
        print(f"bit {r['n']:2d} d {r['d']} p {r['p']} h {r['h']} sel {r['sel']} cand {r['cnd']} "
              f"sec {r['sec']} din {r['x'] * 1000:7.1f} mV over code 0 (rel {r['rel'] * 1000:+6.1f})"
              f"{' split' if r['split'] else ''}{' CRIT' if r['crit'] else ''}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "slicers":
        slicers_deck()
    else:
        main()

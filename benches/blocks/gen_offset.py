#!/usr/bin/env python3
"""Writes benches/blocks/offset.sp, the offset bench (rows offset_residual, offset_before_trim).

The deck holds the DQ front end as cells/rx_lane.spice wires it (pad_esd, odt on, calsw, din's
wire), vref at its reset code, bgr and dacref, and the eight slicers (cells/slicer.spice) on one
din, four clocked by clk0 and four by clk1 (ideal complementary 600 MHz clocks). The pad is
driven through the DRAM driver's 34 ohm from a static level. One run is one mismatch sample.

One transient, one operating point. The whole run is one transient from the operating point
(cal = 1, every slicer at code 32, the pad parked at VDDQ), paused at the first time point past
v(tz) (`stop when v(mark) > 0`, mark = time - v(tz); the control script sets tz, then `resume`)
wherever a decision is read or a source changes. The plan of the run is fixed when the deck is
written: every clock pulse and every drive change has its time in the deck (PWL sources), since
ngspice sets a source's next breakpoint only at its own corners, so a source whose corners are
moved during a run is no longer stepped at them. The control script changes levels only: the code
bits (DC sources), cal, the drive's levels, and the clocks' unused pulses of a window (set to 0).
A number written into a command keeps 6 digits (1 ns, this far into the transient), so the
script keeps times in vectors: pauses through v(tz), readings interpolated between the two time
points around the reading's time (as `meas find at` does).

Between windows the clocks are off (both low, every slicer precharged) for W = 20 us at the new
codes: the ladders and references settle (after a half-scale code change the ladder's output was
within 5 uV of the operating point at the same codes, tt, sample 1), and the window stands in
for the operating point that the bench solved before each transient: with bgr and dacref in
transistors each operating point takes gmin stepping (10 to 30 CPU-s), a settling window about
1 CPU-s (nothing switches; the time step grows to 2 us).

1. Calibration as the logic does it (docs/logic.md, "Calibration"): cal = 1, the pad parked at
   VDDQ (driver off), every slicer's code found by a 6-step successive approximation from code
   32, all eight together. A trial is one window of two clock cycles after W at the trial codes
   (the first from the operating point); the second decision of each slicer is read from its q
   (0.4 T after its clock edge); a '1' (din above the threshold) keeps the trial bit. The first
   decision is not used (docs/notes/offset-first-decision.md).
2. Operation (cal = 0), at threshold codes 1, 31 and 62 (three common modes): slicer s is set to
   code c + (cal_s - 32), clipped to 0..63 (the nearest legal code), so that all eight aim at
   the same threshold. The host's rule (the host code's mapping) puts slicer s at code a_s at
   vref + dac(a_s) - dac(cal_s), dac(k) = (k - 31.5) x 5.86 mV, the DAC's ideal level about
   vref; vref is read at the end of W (clocks off, drive at the first of two levels 20 mV apart
   that map the drive to din). Each slicer's trip on the shared din is found by two ascending
   staircases of the pad level, as before, each in its own window after W:
   - din moves twice a clock period, 583 ps after each phase's edge (that phase has decided)
     and 250 ps before the other phase's edge, so the four slicers of each phase walk their own
     staircase; each level is chosen at a pause after the phase's previous decision, and a
     phase's staircase ends when all four of its slicers have flipped.
   - the first cycle of a window is a warm-up at the first level, its decisions not used (the
     first decision after the clocks start came out wrong on both phases, by up to 12 mV, in
     the fine window of sample 1 at tt).
   - coarse: 3 mV steps at din from 15 mV below the phase's lowest prediction; each slicer's
     flip (the first q = 1) brackets its trip within the two din levels around it; a slicer
     at 1 on the first level reports it, one still at 0 at 15 mV above the phase's highest
     prediction reports that level (residual above 15 mV, over the 12 mV limit), each with a
     line naming it.
   - fine: 0.5 mV steps over the union of the phase's brackets (each widened by 1 mV below and
     2.5 mV above), ascending, jumping over the gaps and over the parts of brackets whose slicer
     has flipped; the trip is the middle of the two din levels around the flip (about 0.25 mV
     from the true trip at most; fine_step_cC prints the widest such step). A slicer at 1 on its
     first fine level, or still at 0 at the top of its bracket, reports the end of its coarse
     bracket farther from the prediction, with a line naming it.
   din is read just before each clock edge (the level that the slicer samples), not computed
   from the drive; the drive aims at its target through the map and an offset learnt from the
   last reading. The residual is |trip - prediction| in mV, worst of eight slicers and three codes.
3. before_mv: the offset before trim, |trip - (vref + dac(a_s))|, each slicer at its code of
   the code-31 windows (a_s = cal_s - 1): the trip there lies within about one LSB of vref,
   the calibration's common mode. Worst of eight.

A reading outside the points simulated, or a pause that the transient does not reach, stops the
run with an error naming the slicer, code and step (an unknown vector): no figure is printed
(review R12). Each reading of a window is printed as a trace line ("offset: trace ...").

Usage, from the project's root:
    python3 benches/blocks/gen_offset.py [OUT]
OUT defaults to benches/blocks/offset.sp (the committed deck). The deck is generated: edit this
file, not the deck.
"""
import sys

T = 1.0 / 600e6          # slicer clock period (600 MHz, half rate of 1.2 Gb/s)
T0 = 0.1e-9              # first rising edge of clk0 in a window (start of its 50 ps edge); clk1 T/2 later
TEDGE = 50e-12           # clock edges, 0 to 100 %
PW = T / 2 - TEDGE - 5e-12   # clock high: each clock falls 5 ps before the other rises, so that no
                         # two breakpoints coincide (docs/notes/coincident-breakpoints.md)
TREAD = 0.4 * T          # q read this long after its clock edge starts (decided and latched)
TMOVE = T / 2 - 250e-12  # din moves this long after a phase's edge: 583 ps to decide, and 250 ps
                         # before the other phase's edge (din settles within about 25 ps)
TRAMP = 20e-12           # level change, 0 to 100 %
TDIN = 5e-12             # din read this long before a clock edge starts
W = 20e-6                # clocks off: ladders and references settle to new codes
Q = 3e-9                 # clocks off: din settles to a new drive level (codes unchanged)
LSB = 5.86e-3            # the DAC's ideal step (dacref: 5.86 mV x vbg / 1.2 V, vbg 1.2 V)
SPAN = 15e-3             # search reach beyond the predictions (above the 12 mV limit)
COARSE = 3e-3            # coarse staircase step at din
FINE = 0.5e-3            # fine staircase step at din
NC = 20                  # clock cycles of a coarse window (3 mV steps over the predictions +-15 mV)
NF = 32                  # clock cycles of a fine window
CODES = (1, 31, 62)
NS = 8
NCHG = 4 + 2 * (NC + NF)  # drive changes of a threshold code: settle, map, first level, 2 a coarse
                         # cycle, the fine window's first level, 2 a fine cycle


def phase(s):
    return 0 if s < 4 else 1


def schedule():
    """The fixed time plan: calibration windows (2 cycles), then for each code the settling
    window, the map's second level, the first level, the coarse window (NC cycles), a settling
    window at the fine window's first level and the fine window (NF cycles)."""
    cal = []
    t = 0.0
    for i in range(6):
        if i > 0:
            t = cal[-1] + T0 + 2.1 * T + W
        cal.append(t)
    ops = []
    tend = cal[-1] + T0 + 2.1 * T
    for c in CODES:
        tset = tend
        tmap = tset + W
        tfirst = tmap + Q
        tsc = tfirst + Q
        tendc = tsc + T0 + NC * T + 0.1 * T
        tsf = tendc + W
        tend = tsf + T0 + NF * T + 0.1 * T
        ops.append(dict(c=c, tset=tset, tmap=tmap, tfirst=tfirst, tsc=tsc, tendc=tendc,
                        tsf=tsf, tend=tend))
    return cal, ops


def clock_pulses(cal, ops, p):
    """Rising-edge start times of clock p (0 or 1), every window."""
    edges = []
    for ts in cal:
        edges += [ts + T0 + p * T / 2 + k * T for k in range(2)]
    for o in ops:
        edges += [o["tsc"] + T0 + p * T / 2 + k * T for k in range(NC)]
        edges += [o["tsf"] + T0 + p * T / 2 + k * T for k in range(NF)]
    return edges


def clock_pwl(edges):
    """(time, level 0/1, pulse start) corners of a clock made of the given pulses."""
    pts = [(0.0, 0, 0.0)]
    for e in edges:
        pts += [(e, 0, e), (e + TEDGE, 1, e), (e + TEDGE + PW, 1, e), (e + 2 * TEDGE + PW, 0, e)]
    return pts


def drive_changes(ops):
    """Start times of the drive's level changes, NCHG a code."""
    out = []
    for o in ops:
        out += [o["tset"] + 1e-9, o["tmap"] + 0.1e-9, o["tfirst"] + 0.1e-9]
        for k in range(NC):
            e0 = o["tsc"] + T0 + k * T
            out += [e0 + TMOVE, e0 + T / 2 + TMOVE]
        out += [o["tendc"] + 1e-9]
        for k in range(NF):
            e0 = o["tsf"] + T0 + k * T
            out += [e0 + TMOVE, e0 + T / 2 + TMOVE]
    return out


def fmt(x):
    return f"{x:.12e}"


def header(cal, ops):
    e0 = clock_pulses(cal, ops, 0)
    e1 = clock_pulses(cal, ops, 1)
    ch = drive_changes(ops)

    def pwl_line(name, node, pts):
        body = " ".join(f"{fmt(t)} {'{vdd}' if v else '0'}" for t, v, _ in pts)
        return f"{name} {node} 0 pwl({body})"

    drv = ["0 {vddq}"] + [f"{fmt(t)} {{vddq}} {fmt(t + TRAMP)} {{vddq}}" for t in ch]
    return f"""offset: slicer offsets before and after trim, the eight slicers on one din (one mismatch sample)
* Generated by benches/blocks/gen_offset.py (edit that, not this deck); the method and the
* figures are described there. Figures (mV):
*   before_mv        worst of eight |trip - ideal threshold| before trim, each slicer at its code of
*                    the code-31 window (cal_s - 1), trip within about one LSB of vref
*   residual_mv      worst of eight slicers and codes 1, 31, 62 of |trip - host prediction| after trim
*   cal_sS           slicer S's calibration code; before_sS its offset before trim
*   res_cC_sS        slicer S's residual at threshold code C; res_cC the worst of eight
*   vref_cC          vref at the end of the settling window (V); fine_step_cC the widest final
*                    bracket (the resolution, mV); cycles_cC the bisection's clock cycles
* Slicers 0..3 on clk0 (phase 0), 4..7 on clk1 (phase 1); 600 MHz, ideal clocks.
.include $ROOT/cells/slicer.spice
Vvdd vdd 0 {{vdd}}
Vvddq vddq 0 {{vddq}}
Vodt vddq_odt 0 {{vddq}}
Vodten odt_en_b 0 0

* ---- DRAM driver: 34 ohm from a static level. The corners are the plan's level changes (20 ps
* ramps); the control script rewrites their levels at each pause
Vdrv drv 0 pwl({" ".join(drv)})
Rdrv drv dq 34
* ---- DQ front end as in cells/rx_lane.spice; cal = 1 at the start (calibration)
Vcal cal 0 {{vdd}}
Vcalb cal_b 0 0
xpad_dq dq dq_c vddq 0 pad_esd
xodt_dq dq_c odt_en_b vddq_odt 0 odt
xcal dq_c vref cal cal_b din vdd 0 calsw
Cw_dqc dq_c 0 20f
Cw_din din 0 30f

* ---- references as in cells/rx_lane.spice; vref at its reset code 34 (100010)
xbgr vdd 0 vbg ibias_dac ibias_dqs bgr
* ibias_dqs feeds dqs_rx in the lane: its diode load, as a resistor, so the output is not open
Rbd ibias_dqs 0 60k
Vr1 vr_one 0 {{vdd}}
Vr0 vr_zero 0 0
xvref vddq vr_one vr_zero vr_zero vr_zero vr_one vr_zero 0 vref vref
xdacref vbg ibias_dac vref vhi vlo vdd 0 dacref
Cw_vref vref 0 20f
Cw_vhi vhi 0 40f
Cw_vlo vlo 0 40f

* ---- clocks: ideal, complementary, low at the operating point and between windows (every slicer
* precharged); the plan's pulses, {len(e0)} each (the control script zeroes a window's unused ones)
{pwl_line("Vclk0", "clk0", clock_pwl(e0))}
{pwl_line("Vclk1", "clk1", clock_pwl(e1))}
* ---- pauses: the transient stops at the first time point past v(tz) (set by the control script)
Vtz tz 0 1
Rtz tz 0 1meg
Bmark mark 0 v = time - v(tz)
Rmark mark 0 1meg
"""


def slicers():
    out = ["* ---- eight slicers on din: 0..3 on clk0, 4..7 on clk1; codes from their own sources",
           "* (code 32 at the start); q carries the crossbar's inputs and wire, 25 fF"]
    for s in range(NS):
        clk = "clk0" if phase(s) == 0 else "clk1"
        bits = " ".join(f"k{s}_{b}" for b in range(5, -1, -1))
        out.append(f"xs{s} {clk} din {bits} vhi vlo q{s} qb{s} vdd 0 slicer")
        out.append(f"Cq{s} q{s} 0 25f")
        for b in range(5, -1, -1):
            val = "{vdd}" if b == 5 else "0"
            out.append(f"Vk{s}_{b} k{s}_{b} 0 {val}")
    out.append("* the run starts from one state: each SR latch, bistable at the operating point,")
    out.append("* holds q = 0 there")
    out.append(".ic " + " ".join(f"v(q{s})=0" for s in range(NS)))
    return "\n".join(out) + "\n"


def fail(name):
    """A line that stops the run with an error naming what failed (an unknown vector)."""
    return f"let fail = offset_{name}"


def pause(texpr, what):
    """Lines that run the transient on to the first time point past texpr (an expression)."""
    return [f"let tz = {texpr}",
            "alter vtz = tz",
            "resume",
            "let tnow = time[length(time) - 1]",
            "if tnow < tz",
            "  " + fail(f"transient_ended_before_{what}"),
            "end"]


def drive_set(jexpr, vexpr):
    """Lines that give the drive level vexpr from its change jexpr on (the change's ramp ends
    there; the levels before it are kept)."""
    return [f"let jj = {jexpr}",
            f"let dnew = {vexpr}",
            "let dpwl = dpwl*(1 - dodd) + dodd*(dpwl*(dcix lt 2*jj + 2) + dnew*(dcix ge 2*jj + 2))",
            "alter @vdrv[pwl] = dpwl"]


def read(vec, node, texpr, what):
    """Lines that read node at time texpr (an expression) into vector vec, interpolated between
    the two time points around it (as `meas find at` does; a number in a command keeps 6 digits,
    1 ns this far into the transient, so the time stays a vector). A time outside the points
    simulated stops the run."""
    return [f"let tq = {texpr}",
            "let ii = length(time) - 1",
            "while (ii > 0) & (time[ii] > tq)",
            "  let ii = ii - 1",
            "end",
            "if (time[ii] > tq) | (ii > length(time) - 2)",
            "  " + fail(f"no_reading_{what}"),
            "end",
            "let fr = (tq - time[ii])/(time[ii + 1] - time[ii])",
            f"let {vec} = {node}[ii] + fr*({node}[ii + 1] - {node}[ii])"]


def control_vectors(cal, ops):
    """The control script's copies of the plan: the drive's PWL (times and levels), and for each
    clock its PWL with each corner's pulse start (to zero a window's unused pulses)."""
    ch = drive_changes(ops)
    dv = [0.0, 1.0]
    for t in ch:
        dv += [t, 1.0, t + TRAMP, 1.0]
    n = len(dv)
    out = []

    def compose(name, vals):
        """name = vals, composed in pieces of 200 (a longer control line is not read whole)."""
        out.append(f"let {name} = vector({len(vals)})")
        for i0 in range(0, len(vals), 200):
            part = vals[i0:i0 + 200]
            out.append("compose cpart values " + " ".join(
                fmt(v) if isinstance(v, float) else str(v) for v in part))
            out.extend(["let jc = 0",
                        f"while jc < {len(part)}",
                        f"  let {name}[{i0} + jc] = cpart[jc]",
                        "  let jc = jc + 1",
                        "end"])

    # levels start at VDDQ: dpwl holds 1 at the levels, scaled below
    compose("dpwl", dv)
    out += [f"let dix = vector({n})", "let dodd = dix - 2*floor(dix/2)",
            "let dcix = floor(dix/2)"]   # odd entries are levels; the corner of each entry
    out.append("let dpwl = dpwl*(1 - dodd) + dodd*dpwl*v(vddq)[0]")
    for p in (0, 1):
        pts = clock_pwl(clock_pulses(cal, ops, p))
        vals, odd, start = [], [], []
        for t, v, e in pts:
            vals += [t, float(v)]
            odd += [0, 1]
            start += [e, e]
        compose(f"ck{p}", vals)
        out += [f"let ckix = vector({len(vals)})", f"let ckodd{p} = ckix - 2*floor(ckix/2)"]
        compose(f"ckst{p}", start)
        out.append(f"let ck{p} = ck{p}*(1 - ckodd{p}) + ckodd{p}*ck{p}*$vddv")
    return out


def clocks_zero_after(texpr):
    """Lines that zero both clocks' pulses that start after texpr (and before the next window's)."""
    out = [f"let tzz = {texpr}", "let tzz2 = tzz + 3*" + fmt(T)]
    for p in (0, 1):
        out += [f"let ck{p} = ck{p}*(1 - ckodd{p}*(ckst{p} gt tzz)*(ckst{p} lt tend))",
                f"alter @vclk{p}[pwl] = ck{p}"]
    return out


def start(cal):
    t1 = cal[0] + T0 + 1.95 * T
    return ["* ==== the transient: from the operating point (cal = 1, code 32, pad at VDDQ),",
            "* paused at the first time point past v(tz)",
            f"alter vtz = {fmt(t1)}",
            "stop when v(mark) > 0",
            "tran 1n 1m 0 2u",
            "let tnow = time[length(time) - 1]",
            f"if tnow < {fmt(t1)}",
            "  " + fail("transient_ended_before_calibration"),
            "end",
            "let x = v(vdd)[0]", "set vddv = \"$&x\"",
            "let x = v(vddq)[0]", "set vddqv = \"$&x\"",
            "let vh = v(vdd)[0]/2",
            "let x = v(vref)[0]", "set vref_cal = \"$&x\"",
            "echo \"vref_cal = $vref_cal\""]


def set_codes(var):
    """Lines that set every slicer's code sources from the variables var0..var7."""
    out = []
    for s in range(NS):
        for b in range(6):
            out.append(f"let x = $vddv*(floor(${var}{s}/{2**b}) - 2*floor(${var}{s}/{2**(b + 1)}))")
            out.append(f"alter vk{s}_{b} = $&x")
    return out


def op_codes(c):
    """Lines that set the codes a_s of threshold code c and their predictions' offsets."""
    out = []
    for s in range(NS):
        out += [f"let x = $cal{s} + {c - 32}",
                "if x < 0", "  let x = 0", "end",
                "if x > 63", "  let x = 63", "end",
                f"set a{s} = \"$&x\"",
                f"let x = ($a{s} - $cal{s})*{LSB}",
                f"set dp{s} = \"$&x\""]
    return out + set_codes("a")


def next_setup(ci, ops):
    """At the end of a window: codes, cal and the first drive level of threshold code ci."""
    c = ops[ci]["c"]
    out = [f"* ---- set-up of threshold code {c}: codes, drive at the map's first level"]
    if ci == 0:
        out += ["alter vcal = 0", "alter vcalb = $vddv"]
    out += op_codes(c)
    out += [f"let vb1 = (($vref_cal + {(c - 32) * LSB:.6e})*82 - 34*$vddqv)/48 - 0.01"]
    out += drive_set(f"{ci * NCHG}", "vb1")
    return out


def calibration(cal, ops):
    out = ["* ==== 1. calibration: cal = 1, pad parked at VDDQ (driver off), SAR from code 32"]
    for s in range(NS):
        out.append(f"set cal{s} = 0")
    bits = (32, 16, 8, 4, 2, 1)
    for i, m in enumerate(bits):
        ts = cal[i]
        out.append(f"* trial bit {m}: window at {ts:.6e} s")
        for s in range(NS):
            out.append(f"let x = $cal{s} + {m}")
            out.append(f"set try{s} = \"$&x\"")
        if i > 0:
            out += pause(fmt(ts + T0 + 1.95 * T), f"calibration_bit_{m}")
        for s in range(NS):
            out += read("xq", f"v(q{s})", fmt(ts + T0 + phase(s) * T / 2 + T + TREAD),
                        f"calibration_bit_{m}_slicer_{s}")
            out += ["if xq > vh", f"  set cal{s} = $try{s}", "end"]
        if i + 1 < len(bits):
            for s in range(NS):
                out += [f"let x = $cal{s} + {bits[i + 1]}", f"set try{s} = \"$&x\""]
            out += set_codes("try")
    for s in range(NS):
        out.append(f"let x = $cal{s}")
        out.append(f"echo \"cal_s{s} = $&x\"")
        out.append("if (x < 1) | (x > 62)")
        out.append(f"  echo \"offset: slicer {s}: calibration code $&x is outside 1..62 (cal_fail in the logic)\"")
        out.append("end")
    return out + next_setup(0, ops)


def window_loop(c, ci, kind, ncyc, on_read, next_target, jbase):
    """The loop of one clocked window: at each phase's read (cycle k), din and the four decisions
    are read, on_read(p) updates the slicers, next_target(p) sets tg{p} (or act{p} = 0), and the
    drive takes that level 583 ps after the phase's edge (change jbase + 2k + 1 + p)."""
    out = ["let k = 0", "let act0 = 1", "let act1 = 1",
           f"while (k < {ncyc}) & ((act0 > 0) | (act1 > 0))"]
    body = []
    for p in (0, 1):
        body += [f"* phase {p}",
                 f"let ep = ts + {T0 + p * T / 2:.9e} + k*{fmt(T)}"]
        body += pause(f"ep + {TREAD + 2e-12:.9e}", f"code_{c}_{kind}_phase_{p}")
        body += read("dd", "v(din)", f"ep - {TDIN:.0e}", f"code_{c}_{kind}_phase_{p}_din")
        body += [f"let doff{p} = dd - tg{p} + du{p}"]
        for s in range(4 * p, 4 * p + 4):
            body += read(f"xq{s}", f"v(q{s})", f"ep + {TREAD:.6e}", f"code_{c}_{kind}_slicer_{s}")
        body += ["let x0 = tg" + str(p), f"let x1 = 1e3*doff{p}"]
        body += [f"echo \"offset: trace {kind} code {c} cycle $&k phase {p}: target $&x0 din $&dd (offset $&x1 mV) q "
                 + " ".join(f"$&xq{s}" for s in range(4 * p, 4 * p + 4)) + "\""]
        # cycle 0 is the warm-up: its decisions are not used (the first decision after the
        # clocks start is wrong: docs/notes/offset-first-decision.md), its level is kept
        body += ["if k > 0"] + ["  " + x for x in on_read(p)]
        body += [f"  if act{p} > 0"] + ["    " + x for x in next_target(p)] + ["  end", "end"]
        body += [f"let dprev{p} = dd"]
        body += [f"let du{p} = doff{p}"]
        body += drive_set(f"{jbase} + 2*k + {1 + p}", f"vb1 + (tg{p} - doff{p} - din_a)/gain")
    out += ["  " + x for x in body]
    out += ["  let k = k + 1", "end",
            "let cyc = k",
            f"echo \"cycles_{kind}_c{c} = $&cyc\""]
    # the window's unused pulses: zeroed (phase 1's last pulse may be high: only later ones)
    out += clocks_zero_after(f"ts + {T0:.6e} + (k - 1)*{fmt(T)} + {T / 2 + TEDGE:.6e}")
    return out


def coarse_read(c):
    def f(p):
        out = []
        for s in range(4 * p, 4 * p + 4):
            out += [f"if (st[{s}] = 0) & (xq{s} > vh)",
                    "  if k = 1",
                    f"    let st[{s}] = 2",
                    f"    let trip[{s}] = dd",
                    f"    echo \"offset: slicer {s} code $a{s} (threshold code {c}): no trip in the coarse staircase, decided 1 at its first level after the warm-up, $&dd V; reported at that end\"",
                    "  else",
                    f"    let st[{s}] = 1",
                    f"    let chi[{s}] = dd",
                    f"    let clo[{s}] = dprev{p}",
                    f"    let x0 = clo[{s}]",
                    f"    echo \"offset: code {c} slicer {s} at code $a{s}: coarse bracket $&x0 to $&dd V\"",
                    "  end",
                    "end"]
        # the staircase's end: a slicer still at 0 there reports it
        out += [f"if tg{p} > fhi{p} - 1e-6"]
        for s in range(4 * p, 4 * p + 4):
            out += [f"  if st[{s}] = 0",
                    f"    let st[{s}] = 3",
                    f"    let trip[{s}] = dd",
                    f"    echo \"offset: slicer {s} code $a{s} (threshold code {c}): no trip in the coarse staircase up to $&dd V; reported at that end\"",
                    "  end"]
        out += ["end"]
        return out
    return f


def coarse_next(p):
    out = ["let nw = 0"]
    for s in range(4 * p, 4 * p + 4):
        out += [f"if st[{s}] = 0", "  let nw = nw + 1", "end"]
    out += ["if nw = 0", f"  let act{p} = 0", "else", f"  let tg{p} = tg{p} + {COARSE:.6e}", "end"]
    return out


def fine_read(c):
    def f(p):
        out = []
        for s in range(4 * p, 4 * p + 4):
            out += [f"if st[{s}] = 1",
                    f"  if fst[{s}] = 1",
                    f"    if xq{s} > vh",
                    f"      let fst[{s}] = 2",
                    f"      let trip[{s}] = (dd + dprev{p})/2",
                    f"      let fstep = max(fstep, dd - dprev{p})",
                    "    else",
                    f"      if tg{p} > whi[{s}] - 1e-6",
                    f"        let fst[{s}] = 3",
                    "      end",
                    "    end",
                    "  end",
                    f"  if (fst[{s}] = 0) & (tg{p} > wlo[{s}] - 1e-6)",
                    f"    if xq{s} > vh",
                    f"      let fst[{s}] = 3",
                    "    else",
                    f"      let fst[{s}] = 1",
                    "    end",
                    "  end",
                    "end"]
        return out
    return f


def snap(p, vexpr):
    """The first level of phase p's fine grid at or above vexpr."""
    return f"g0{p} + {FINE:.6e}*ceil(({vexpr} - g0{p})/{FINE:.6e} - 1e-3)"


def fine_next(p):
    out = ["let nx = 1e3"]
    for s in range(4 * p, 4 * p + 4):
        out += [f"if st[{s}] = 1",
                f"  if (fst[{s}] = 1) & (tg{p} + {FINE:.6e} < whi[{s}] + 1e-6)",
                f"    let nx = min(nx, tg{p} + {FINE:.6e})",
                "  end",
                f"  if fst[{s}] = 0",
                f"    let nx = min(nx, max(tg{p} + {FINE:.6e}, {snap(p, f'wlo[{s}]')}))",
                "  end",
                "end"]
    out += ["if nx > 10", f"  let act{p} = 0", "else", f"  let tg{p} = nx", "end"]
    return out


def operation(ops):
    out = ["* ==== 2. operation: cal = 0, din through the pad, ODT and series gate",
           "set before_all = 0", "set residual_all = 0"]
    for ci, o in enumerate(ops):
        c = o["c"]
        jb = ci * NCHG
        out.append(f"* ---- threshold code {c}: settling from {o['tset']:.6e} s, coarse window at "
                   f"{o['tsc']:.6e} s, fine window at {o['tsf']:.6e} s")
        out += pause(fmt(o["tmap"]), f"code_{c}_settle")
        out += ["let din_a = v(din)[length(time) - 1]",
                "let vref_op = v(vref)[length(time) - 1]",
                f"echo \"vref_c{c} = $&vref_op\""]
        out += drive_set(f"{jb + 1}", "vb1 + 0.02")
        out += pause(fmt(o["tfirst"]), f"code_{c}_map")
        out += ["let gain = (v(din)[length(time) - 1] - din_a)/0.02"]
        out += [f"let pv = vector({NS})", f"let trip = vector({NS})", f"let st = 0*vector({NS})",
                f"let fst = 0*vector({NS})", f"let clo = vector({NS})", f"let chi = vector({NS})",
                f"let wlo = vector({NS})", f"let whi = vector({NS})"]
        for s in range(NS):
            out += [f"let pv[{s}] = vref_op + $dp{s}"]
        for p in (0, 1):
            out += [f"let flo{p} = vecmin(pv[{4 * p},{4 * p + 3}]) - {SPAN:.6e}",
                    f"let fhi{p} = vecmax(pv[{4 * p},{4 * p + 3}]) + {SPAN:.6e}",
                    f"let tg{p} = flo{p}", f"let du{p} = 0", f"let doff{p} = 0"]
        # coarse window: both phases at their first level (phase 0 from the change before the
        # window, phase 1 from the window's first change)
        out += drive_set(f"{jb + 2}", "vb1 + (flo0 - din_a)/gain")
        out += drive_set(f"{jb + 3}", "vb1 + (flo1 - din_a)/gain")
        out += [f"let ts = {fmt(o['tsc'])}", f"let tend = {fmt(o['tendc'])}"]
        out += window_loop(c, ci, "coarse", NC, coarse_read(c), coarse_next, jb + 3)
        # fine windows: each flipped slicer's bracket widened 1 mV below and 2.5 mV above
        out += ["let fstep = 0"]
        for s in range(NS):
            out += [f"let wlo[{s}] = clo[{s}] - {2 * FINE + 1e-5:.6e}",
                    f"let whi[{s}] = chi[{s}] + {5 * FINE + 1e-5:.6e}"]
        for p in (0, 1):
            out += [f"let g0{p} = 1e3", f"let act{p} = 0"]
            for s in range(4 * p, 4 * p + 4):
                out += [f"if st[{s}] = 1", f"  let g0{p} = min(g0{p}, clo[{s}] - {2 * FINE:.6e})", "end"]
            out += [f"if g0{p} > 10", f"  let g0{p} = tg{p}", "end",
                    f"let tg{p} = g0{p}", f"let du{p} = doff{p}"]
        out += drive_set(f"{jb + 3 + 2 * NC}", "vb1 + (tg0 - doff0 - din_a)/gain")
        out += drive_set(f"{jb + 4 + 2 * NC}", "vb1 + (tg1 - doff1 - din_a)/gain")
        out += [f"let ts = {fmt(o['tsf'])}", f"let tend = {fmt(o['tend'])}"]
        out += window_loop(c, ci, "fine", NF, fine_read(c), fine_next, jb + 4 + 2 * NC)
        for s in range(NS):
            out += [f"if (st[{s}] = 1) & ((fst[{s}] < 1.5) | (fst[{s}] > 2.5))",
                    f"  echo \"offset: slicer {s} code $a{s} (threshold code {c}): the fine staircase does not bracket the coarse trip; reported at the end of its coarse bracket farther from the prediction\"",
                    f"  if abs(clo[{s}] - pv[{s}]) > abs(chi[{s}] - pv[{s}])",
                    f"    let trip[{s}] = clo[{s}]",
                    "  else",
                    f"    let trip[{s}] = chi[{s}]",
                    "  end",
                    "end"]
        out += ["let x = 1e3*fstep", f"echo \"fine_step_c{c} = $&x\"", "let rc = 0"]
        for s in range(NS):
            out += [f"let x = 1e3*abs(trip[{s}] - pv[{s}])",
                    f"echo \"res_c{c}_s{s} = $&x\"",
                    "let rc = max(rc, x)"]
            if c == 31:
                out += [f"let x = 1e3*abs(trip[{s}] - vref_op - ($a{s} - 31.5)*{LSB})",
                        f"echo \"before_s{s} = $&x\"",
                        "let x = max($before_all, x)", "set before_all = \"$&x\""]
        out += [f"echo \"res_c{c} = $&rc\"",
                "let x = max($residual_all, rc)", "set residual_all = \"$&x\""]
        if ci + 1 < len(ops):
            out += next_setup(ci + 1, ops)
    out += ["echo \"before_mv = $before_all\"",
            "echo \"residual_mv = $residual_all\""]
    return out


def control(cal, ops):
    out = [".control",
           "save v(vdd) v(vddq) v(din) v(vref) v(mark) v(clk0) v(clk1) "
           + " ".join(f"v(q{s})" for s in range(NS))]
    out += start(cal)
    out += control_vectors(cal, ops)
    out += calibration(cal, ops)
    out += operation(ops)
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "benches/blocks/offset.sp"
    cal, ops = schedule()
    with open(path, "w") as f:
        f.write(header(cal, ops))
        f.write("\n")
        f.write(slicers())
        f.write("\n")
        f.write(control(cal, ops))


if __name__ == "__main__":
    main()

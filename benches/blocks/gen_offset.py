#!/usr/bin/env python3
"""Writes the decks of the offset bench (rows offset_residual, offset_before_trim); benches/offset.sh
runs them, one mismatch sample a run.

The circuit, as cells/rx_lane.spice wires it: the references (bgr, vref at the code chosen below,
dacref), the DQ front end (pad_esd, odt on, calsw, the wires of dq_c and din) driven through the
DRAM driver's 34 ohm from a DC source, ideal complementary 600 MHz clocks, and the eight slicers
(cells/slicer.spice) on the one din, 0..3 on clk0 and 4..7 on clk1: each slicer decides with its
neighbours' kickback on din, in calibration and in operation (M5).

Three decks (benches/offset.sh runs them), the same circuit in the same order, so that under
--samples all three draw the same mismatch sample; only the values of vref's code parameters
(vrbit0..vrbit5, which its code sources take) differ:
- offset_dc.sp: vref's code for the run, by the eye's middle at DC (eye_middle_vref_code: the code
  whose vref level lies nearest the middle of din's two static levels, DQ driven low and high;
  the architecture asks for the codes about the vref that training chooses at the corner, U1, and
  a bench may not read another's results). A DC sweep of the driver, 0 and VDDQ, with cal = 0;
  it prints vref_code, din_lo_v, din_hi_v and din_mid_v. Its solution is not used further: an op
  solved after another analysis lands tens of microvolts from a cold op's (the check below).
  Then, for the check, the circuit reset to its sources' values (cal = 1, the driver parked at
  VDDQ) with vref's code parameters at the chosen code, and one op from a cold start, as
  offset_op.sp's: vref's 64 taps there (taps_for_check).
- offset_op.sp: the circuit at the calibration's start (cal = 1, codes 32, driver parked at
  VDDQ, vref at the chosen code), one op from a cold start (source stepping), `print all` into
  offset_op.txt; vref_v, and a check that vref is its code's tap (within 1 mV).
- offset_run.sp: the same circuit with the nodes of bgr and dacref (but those inside their
  resistors) and the nets vbg, ibias_dac, vref, vhi and vlo held by .ic lines at that solution
  (offset_ic.inc, benches/nodeset.sh): each
  transient's operating point holds them there and releases them at time 0, so that no operating
  point goes through gmin stepping (docs/notes/dacref-dc-sweep.md). The codes and cal move vhi,
  vlo and vref by microvolts only, by the dac bench (the ladders' current) and the frontend bench
  (calsw's leakage out of vref, 15 uV at ss). Each slicer's threshold at the run's first
  operating point (th_sS, the state of offset_op.sp's op) must lie within 10 uV of
  offset_op.sp's (benches/offset.sh): the check that both decks drew the same sample.
offset_dc.sp and offset_op.sp each solve from a cold start, by Newton and then source stepping;
where that finds no operating point, benches/offset.sh runs the deck's copy offset_dc_gmin.sp or
offset_op_gmin.sp (gmin stepping first) in its place. No deck falls back to ngspice's transient
operating point, whose state after a fixed time is not a DC solution (HOMOTOPY, RUN_HOMOTOPY;
docs/notes/offset-bench-op-fallback.md). vref's 64 taps in offset_dc.sp's last op and
offset_op.sp's op, the same circuit in the same state, each from a cold start, must agree within
10 uV (benches/offset.sh), the same check between those two decks (docs/notes/offset-taps-check-state.md).

The run (offset_run.sp's control script):
1. Calibration as the logic does it (docs/logic.md, "Calibration"): cal = 1, din on vref through
   the shunt, the driver parked at VDDQ (off); every slicer's code found by a 6-step successive
   approximation from code 32, all eight together. A trial is one transient from the operating
   point at the trial codes (the ladders and references settled): two clock cycles, the second
   decision of each slicer read from q 0.4 T after its edge, the transient ending 10 ps after
   the last reading; a '1' (din above the threshold)
   keeps the trial bit. The first decision after an operating point is not used
   (docs/notes/offset-first-decision.md).
2. Operation (cal = 0), at threshold codes 1, 31 and 62 (three common modes, M5) about the chosen
   vref. The calibration keeps a trial bit when the slicer decides 1, so it ends at the largest
   code whose threshold lies below vref: the zero-offset code lies between cal_s and cal_s + 1,
   and the offset is taken at the middle, half an LSB above cal_s (the host's rule, U3). Slicer s
   is set to the code nearest threshold code c by that rule, a_s = c + (cal_s - 31) (c - 31.5 +
   cal_s + 0.5), clipped to 0..63, and the host's rule predicts its trip at
   p_s = vref + dac(a_s) - (dac(cal_s) + dac(cal_s + 1))/2 = vref + (a_s - cal_s - 0.5) x 5.86 mV
   (the DAC's ideal step), vref read at the search's own operating point. The trips are searched on the shared din within one
   transient from the operating point, din moved twice a clock period: a level for phase 0's
   edge and one for phase 1's, each set 0.35 T after the other phase's edge (that phase has
   decided; din then settles for 250 ps before the edge that samples it). The control script
   pauses the transient there (`stop when time > t`), reads the decisions of the phase to be
   served (0.4 T after its last edge) and din just before that edge, and sets the driver for its
   next level (`alter`), then resumes.
   Each slicer keeps a bracket [lo, hi] of its trip, at first p_s -+ 16 mV (beyond the 12 mV
   limit); a decision at din x moves hi down to x (a 1) or lo up to x (a 0), for every slicer of
   the phase. Only what the figures need is searched: a slicer's residual lies between its
   bracket's nearest and farthest points from p_s, and a slicer whose farthest does not exceed
   the largest nearest of the eight cannot be the code's worst (at code 31 the same for the
   offset before trim, about vref + dac(a_s)). A phase's next level lies in the widest bracket
   (wider than 0.5 mV) among its slicers that can still be the worst: its middle, or, for a
   slicer that is a candidate by its residual alone, at p_s -+ (lr - 0.5 mV) (lr the largest
   nearest point) where its bracket reaches beyond that bound (next_level), so that a slicer
   within lr is left after one level each side; aimed through the
   front end's map from drive to din (din = VDDQ - kmap (VDDQ - drive), kmap from the search's
   operating point, the warm-up level of phase 0 aimed through the ODT's nominal 48 ohm) and
   corrected by the last reading. A phase with none left is done; the run stops when both are, or after NMAX levels a
   phase. The first decision of each phase (the warm-up level) is not used. The driver's new
   level reaches it through 1 kohm and 20 fF (20 ps).
   The codes are searched in the order 1, 31, 62, and a slicer whose farthest point does not
   exceed the largest nearest point of the codes already searched cannot be the run's worst
   either: it is left as it is (at code 31 while it can still be the worst offset before trim,
   it is searched on). So codes 31 and 62, whose residuals are the smaller, end after a few levels.
   The trip is the middle of its bracket: to 0.25 mV for the slicers that can be the run's worst
   (step_mv prints their widest bracket, the resolution of residual_mv), a bound for the others,
   each named in the log with its bracket ("left at its bracket"); step_cC is the widest bracket of
   a slicer that can be the code's own worst, the resolution of res_cC (several mV at code 62 when
   that code cannot hold the run's worst). A slicer searched to its end without a 1 (or a 0)
   reports the search's end (16 mV from p_s, above the 12 mV limit) with a line naming it;
   decisions not monotonic in din (a 1 below a 0) report the end farther from p_s, with a line. The trips follow the decisions before them by up
   to about 1 mV at code 1 (docs/notes/offset-bench-search.md).
   The residual is |trip - p_s| in mV, worst of eight slicers and three codes.
3. before_mv: the offset before trim, |trip - (vref + dac(a_s))|, dac(a) = (a - 31.5) x 5.86 mV,
   each slicer at its code of threshold code 31 (a_s = cal_s): the trip there lies within
   about one LSB of vref, the calibration's common mode. Worst of eight.

Every reading starts from a sentinel; a decision or level that the transient does not give stops
the run with an error naming the slicer, code and step (an unknown vector and a line that
benches/offset.sh fails on), so that no figure is printed (review R12).

Usage (benches/offset.sh calls it in the run folder):
    python3 benches/blocks/gen_offset.py ROOT HEADER NETLIST VDD VDDQ [TMAX_PS]
        writes offset_dc.sp and offset_dc_gmin.sp
    python3 benches/blocks/gen_offset.py --vref CODE ROOT HEADER NETLIST VDD VDDQ [TMAX_PS]
        writes offset_op.sp, offset_op_gmin.sp and offset_run.sp with vref at CODE (offset_dc.sp's
        vref_code)
The decks are generated: edit this file, not the decks.
"""
import sys

from channel_dc import channel_rdc

RCH = channel_rdc()      # the DQ line's DC resistance (ohm), in series with the driver (U1)

T = 1.0 / 600e6          # slicer clock period (600 MHz, half rate of 1.2 Gb/s)
T0 = 0.1e-9              # first rising edge of clk0 (start of its 50 ps edge); clk1 at T0 + T/2
TEDGE = 50e-12           # clock edges, 0 to 100 %
TREAD = 0.4 * T          # q read this long after its clock edge starts (decided, latched)
TSET = 0.35 * T          # a level set this long after the other phase's edge
TDIN = 5e-12             # din read this long before a clock edge starts
LSB = 5.86e-3            # the DAC's ideal step (dacref: 5.86 mV x vbg / 1.2 V, vbg 1.2 V)
SPAN = 16e-3             # search reach about each prediction (above the 12 mV limit)
RES = 0.5e-3             # a bracket this wide is done
MARGIN = 0.5e-3          # a level aimed at a bound p_s -+ lr lies this far inside it (din lands
                         # within about 0.1 mV of its aim)
NMAX = 20                # levels a phase at most, after its warm-up (a count, not a time)
CODES = (1, 31, 62)
NS = 8
# the cold operating points of offset_dc.sp and offset_op.sp. The homotopy is set by ngspice's
# `optran` command (its first three entries: Newton first, gmin stepping, source stepping; a step
# of 0 turns off ngspice's transient operating point, on by default, which after 10 us of a
# transient takes the state it reached for the operating point: at ss sample 5 that left vbg 50 mV
# and vref's taps 15 to 122 uV from the DC solution, and the decks' check stopped the run;
# docs/notes/offset-bench-op-fallback.md). First attempt: Newton, then source stepping (the default,
# Newton then dynamic and true gmin stepping, took about 1,950 iterations at ss; source stepping
# about 500, to the same solution within 8 nV: docs/notes/offset-bench-minute.md). Where that finds
# no operating point, benches/offset.sh runs the deck's _gmin copy: Newton, gmin stepping, then
# source stepping. Either gives a DC solution, or none and an error.
OP_OPTIONS = "klu noinit"
HOMOTOPY = {"": "optran 1 0 1 0 1u 0", "_gmin": "optran 1 1 1 0 1u 0"}
# the run's transients: ngspice's own homotopy for their operating points (Newton, gmin stepping,
# source stepping), without the transient operating point, whose state would not hold the
# references' .ic nodes: an operating point not found is an error, not a start elsewhere
RUN_HOMOTOPY = "optran 1 1 1 0 1u 0"
# the run's transients. Device bypass (a device whose terminal voltages moved less than the
# Newton tolerance keeps its last evaluation): 2% more iterations, 17% fewer instructions a
# calibration trial (cachegrind), the same codes and trips within 0.01 mV at ss sample 1
# (docs/notes/offset-bench-cut3.md). One charge tolerance at every corner, 3 fC (3e-15 C), chosen
# by runs of samples 1 to 4 at tt, ss and ff with 1, 3, 10, 30 and 100 fC (docs/notes/
# offset-bench-cut3.md, "One charge tolerance"): with the same calibration codes 3 fC gave the
# trips of 1 fC within 0.02 mV at ff, where ngspice's own 10 fC moved the residual at code 62 by
# 2.3 and 4.9 mV and 30 and 100 fC by more; at tt and ss 10 fC and 3 fC agreed within 0.12 mV
RUN_OPTIONS = "klu noinit bypass=1"
CHGTOL = 3e-15
TMAX_DEFAULT = 50e-12    # largest time step (20 ps gave the same codes and trips: docs/notes/offset-bench-search.md; 100 ps did not: offset-bench-minute.md)


def phase(s):
    return 0 if s < 4 else 1


def tedge(p, k):
    """Start of phase p's clock edge k (k = 0 is the first edge of a transient)."""
    return T0 + p * T / 2 + k * T


def circuit(root, vref_code):
    o = [f".include {root}/cells/slicer.spice",
         "Vvdd vdd 0 {vdd}",
         "Vvddq vddq 0 {vddq}",
         "* the ODT on its own supply (as in rx_lane), on",
         "Vodt vddq_odt 0 {vddq}",
         "Vodten odt_en_b 0 0",
         "* cal and cal_b: calibration at the start",
         "Vcal cal 0 {vdd}",
         "Vcalb cal_b 0 0",
         "",
         f"* ---- references as in cells/rx_lane.spice; vref's code from its own sources (code {vref_code})",
         "xbgr vdd 0 vbg ibias_dac ibias_dqs bgr",
         "* ibias_dqs feeds dqs_rx in the lane: its diode load, as a resistor, so the output is not open",
         "Rbd ibias_dqs 0 60k"]
    # the code as parameters, which offset_dc.sp sets by alterparam before its reset
    o.append(".param " + " ".join(f"vrbit{b}=" + ("{vdd}" if vref_code >> b & 1 else "0")
                                  for b in range(5, -1, -1)))
    for b in range(5, -1, -1):
        o.append(f"Vvr{b} vr{b} 0 {{vrbit{b}}}")
    o += ["xvref vddq vr5 vr4 vr3 vr2 vr1 vr0 0 vref vref",
          "xdacref vbg ibias_dac vref vhi vlo vdd 0 dacref",
          "Cw_vref vref 0 20f",
          "Cw_vhi vhi 0 40f",
          "Cw_vlo vlo 0 40f",
          "",
          f"* ---- DRAM driver: 34 ohm and the channel's DC resistance ({RCH:.2f} ohm, read from the",
          "* ---- channel's pieces in benches/channel/channel.spice) from a DC level that the control",
          "* script sets; each new level",
          "* reaches the driver through 1 kohm and 20 fF (20 ps), so that ngspice steps through it",
          "* smoothly in place of meeting a jump at the next time point",
          "Vdrv drs 0 {vddq}",
          "Rdf drs drf 1k",
          "Cdf drf 0 20f",
          "Edrv drv 0 drf 0 1",
          f"Rdrv drv dq {34 + RCH:.4f}",
          "* ---- DQ front end as in cells/rx_lane.spice",
          "xpad_dq dq dq_c vddq 0 pad_esd",
          "xodt_dq dq_c odt_en_b vddq_odt 0 odt",
          "xcal dq_c vref cal cal_b din vdd 0 calsw",
          "Cw_dqc dq_c 0 20f",
          "Cw_din din 0 30f",
          "",
          "* ---- clocks: ideal, complementary, both low at the operating point (every slicer",
          "* precharged). clk1 is VDD - clk0 from the middle of clk0's first high phase on (0 before),",
          "* so that only clk0's corners are breakpoints: two pulse sources put theirs within a",
          "* rounding of each other, where ngspice takes steps of 1e-15 s or stops",
          "* (docs/notes/coincident-breakpoints.md); 5 ps apart they cost about 20 time points an edge",
          "* (docs/notes/offset-bench-minute.md)",
          f"Vclk0 clk0 0 pulse(0 {{vdd}} {T0:.6e} {TEDGE:.0e} {TEDGE:.0e} {T / 2 - TEDGE:.6e} {T:.6e})",
          f"Bclk1 clk1 0 V = time < {T0 + T / 4:.6e} ? 0 : {{vdd}} - v(clk0)",
          "",
          "* ---- eight slicers on din: 0..3 on clk0, 4..7 on clk1; codes from their own sources",
          "* (code 32 at the start); q carries the crossbar's inputs and wire, 25 fF"]
    for s in range(NS):
        clk = "clk0" if phase(s) == 0 else "clk1"
        bits = " ".join(f"k{s}_{b}" for b in range(5, -1, -1))
        o.append(f"xs{s} {clk} din {bits} vhi vlo q{s} qb{s} vdd 0 slicer")
        o.append(f"Cq{s} q{s} 0 25f")
        for b in range(5, -1, -1):
            o.append(f"Vk{s}_{b} k{s}_{b} 0 " + ("{vdd}" if b == 5 else "0"))
    o.append("* every transient starts from the same state: each SR latch, bistable at the operating")
    o.append("* point, holds q = 0 there")
    o.append(".ic " + " ".join(f"v(q{s})=0" for s in range(NS)))
    return "\n".join(o) + "\n"


# what a transient keeps. ngspice's `delete all`, which each search's pauses use to drop the last
# `stop`, drops the `save` lines too, after which a transient keeps every node (some 6,000 vectors:
# twice the CPU a time point, docs/notes/offset-bench-minute.md): each search sets it again
SAVE = "save v(vref) v(din) " + " ".join(f"v(q{s}) v(xs{s}.th)" for s in range(NS))


def set_codes(var, vdd):
    """Lines that set every slicer's code sources from the variables var0..var7."""
    out = []
    for s in range(NS):
        for b in range(6):
            out.append(f"let x = {vdd}*(floor(${var}{s}/{2**b}) - 2*floor(${var}{s}/{2**(b + 1)}))")
            out.append(f"alter vk{s}_{b} = $&x")
    return out


def calibration(vdd, vddq, tmax):
    out = ["* ==== 1. calibration: cal = 1, din on vref, driver parked at VDDQ, SAR from code 32",
           f"alter vcal = {vdd}", "alter vcalb = 0", f"alter vdrv = {vddq}"]
    for s in range(NS):
        out.append(f"set cal{s} = 0")
    tstop = tedge(1, 1) + TREAD + 10e-12   # just past the last reading
    for m in (32, 16, 8, 4, 2, 1):
        out.append(f"* trial bit {m}")
        for s in range(NS):
            out.append(f"let x = $cal{s} + {m}")
            out.append(f"set try{s} = \"$&x\"")
        out += set_codes("try", vdd)
        out.append(f"tran 5p {tstop:.6e} 0 {tmax:.0e}")
        if m == 32:
            # the same state as offset_op.sp's op: vref there, and each threshold (the check
            # that both decks drew the same mismatch sample)
            out += ["let x = v(vref)[0]", "set vref_cal = \"$&x\"", "echo \"vref_cal = $vref_cal\""]
            out += [f"let x = v(xs{s}.th)[0]\necho \"th_s{s} = $&x\"" for s in range(NS)]
        for s in range(NS):
            out += ["let x_q = -1",
                    f"meas tran x_q find v(q{s}) at={tedge(phase(s), 1) + TREAD:.9e}",
                    "if x_q < -0.5",
                    f"  echo \"offset: calibration, slicer {s}, trial bit {m}: not read\"",
                    f"  let fail = offset_no_decision_calibration_s{s}_bit{m}",
                    "end",
                    f"if x_q > {vdd / 2}",
                    f"  set cal{s} = $try{s}",
                    "end"]
        out.append("destroy all")
    for s in range(NS):
        out += [f"let x = $cal{s}", f"echo \"cal_s{s} = $&x\"",
                "if (x < 1) | (x > 62)",
                f"  echo \"offset: slicer {s}: calibration code $&x is outside 1..62 (cal_fail in the logic)\"",
                "end"]
    return out


def all_of(terms):
    """A control-language condition that holds when every one of terms does: each term in its
    own parentheses, joined by &."""
    return " & ".join(f"({t})" for t in terms)


def next_level(p, c, vddq):
    """Lines (inside the search's transient) that set $lv{p} to the drive of phase p's next level.
    Only the figures' worst cases are resolved: a slicer's residual |trip - p_s| lies between
    rmn (its bracket's nearest point to p_s) and rmx (its farthest); a slicer whose rmx does not
    exceed the largest rmn of all eight cannot be the code's worst, and is left as it is. The next
    level lies in the widest bracket (wider than RES) among phase p's slicers that can still be the
    worst residual, or at code 31 the worst offset before trim (the same with vref + dac(a_s) in
    place of p_s): its middle, or, for a slicer that is a candidate by its residual alone, where
    the bracket reaches beyond p_s -+ lr (lr the largest nearest point), at p_s -+ (lr - MARGIN)
    on its side farther beyond, when that lies inside the bracket: a slicer whose trip lies within
    lr is then left after one level each side, where halving took one more level for each half
    of the bracket. None left: the phase is done, and keeps its level."""
    ss = [s for s in range(NS) if phase(s) == p]
    out = metrics(c, glob=True)
    out += ["let wmax = -1", f"let tgt = tgt{p}"]
    for s in ss:
        cand = f"(rmx{s} > lr)" + (f" | (bmx{s} > lb)" if c == 31 else "")
        out += [f"if ({cand}) & (hi{s} - lo{s} > {RES + 1e-6:.6e})",
                f"  if hi{s} - lo{s} > wmax",
                f"    let wmax = hi{s} - lo{s}",
                f"    let tgt = (hi{s} + lo{s})/2"]
        # the bound that would leave it: p_s -+ (lr - MARGIN), on the side farther beyond lr
        bnd = ["      let bup = pc{s} + lr - {m}".format(s=s, m=f"{MARGIN:.6e}"),
               "      let bdn = pc{s} - lr + {m}".format(s=s, m=f"{MARGIN:.6e}"),
               f"      if hi{s} - bup >= bdn - lo{s}",
               f"        if (bup > lo{s} + {RES / 2:.6e}) & (bup < hi{s} - {RES / 2:.6e})",
               "          let tgt = bup",
               "        end",
               "      else",
               f"        if (bdn > lo{s} + {RES / 2:.6e}) & (bdn < hi{s} - {RES / 2:.6e})",
               "          let tgt = bdn",
               "        end",
               "      end"]
        # a candidate by its residual alone (at code 31: not by its offset before trim), with a
        # largest nearest point far enough from p_s to aim inside it
        resonly = all_of([f"lr > {2 * MARGIN:.6e}"] + ([f"bmx{s} <= lb"] if c == 31 else []))
        out += [f"    if {resonly}"] + bnd + ["    end", "  end", "end"]
    out += ["if wmax < 0",
            f"  let done{p} = 1",
            "else",
            f"  let done{p} = 0",
            "end",
            f"let tgt{p} = tgt",
            f"let x = {vddq} - ({vddq} - tgt)/kmap + corr{p}",
            f"set lv{p} = \"$&x\""]
    return out


def metrics(c, glob=False):
    """Lines that set, for every slicer, rmn and rmx (and at code 31 bmn and bmx), and lr and lb,
    the largest rmn and bmn of the eight; with glob, lr is at least resmin, the largest rmn of the
    codes searched before (a slicer within it cannot be the run's worst residual)."""
    out = ["let lr = resmin" if glob else "let lr = 0", "let lb = 0"]
    for s in range(NS):
        out += [f"let rmx{s} = max(abs(lo{s} - pc{s}), abs(hi{s} - pc{s}))",
                f"let rmn{s} = max(0, max(lo{s} - pc{s}, pc{s} - hi{s}))",
                f"if hi{s} < lo{s}",
                f"  let rmn{s} = rmx{s}",
                "end",
                f"let lr = max(lr, rmn{s})"]
        if c == 31:
            out += [f"let bmx{s} = max(abs(lo{s} - qc{s}), abs(hi{s} - qc{s}))",
                    f"let bmn{s} = max(0, max(lo{s} - qc{s}, qc{s} - hi{s}))",
                    f"if hi{s} < lo{s}",
                    f"  let bmn{s} = bmx{s}",
                    "end",
                    f"let lb = max(lb, bmn{s})"]
    return out


def read_phase(p, k, c, vdd, vddq):
    """Lines that read phase p's decision at its edge k and update its slicers' brackets."""
    ss = [s for s in range(NS) if phase(s) == p]
    te = tedge(p, k)
    out = ["let x_d = -1", f"meas tran x_d find v(din) at={te - TDIN:.9e}",
           "if x_d < 0",
           f"  echo \"offset: code {c}, phase {p}, level {k}: din not read\"",
           f"  let fail = offset_no_din_c{c}_p{p}_k{k}",
           "end",
           # the drive's correction from this reading: aim at the target next time
           f"let corr{p} = corr{p} + ({vddq} - x_d)/kmap - ({vddq} - tgt{p})/kmap"]
    for s in ss:
        out += ["let x_q = -1", f"meas tran x_q find v(q{s}) at={te + TREAD:.9e}",
                "if x_q < -0.5",
                f"  echo \"offset: code {c}, slicer {s}, level {k}: not read\"",
                f"  let fail = offset_no_decision_c{c}_s{s}_k{k}",
                "end",
                f"if x_q > {vdd / 2}",
                f"  let hi{s} = min(hi{s}, x_d)",
                f"  let h1{s} = 1",
                "else",
                f"  let lo{s} = max(lo{s}, x_d)",
                f"  let l0{s} = 1",
                "end",
                f"echo \"offset: trace code {c} slicer {s} level {k} din $&x_d q $&x_q\""]
    return out


def operation(vdd, vddq, tmax):
    tstop = tedge(1, NMAX + 1) + TREAD + 0.05 * T
    out = ["* ==== 2. operation: cal = 0, din through the pad, ODT and series gate",
           "alter vcal = 0", f"alter vcalb = {vdd}",
           "set before_all = 0", "set residual_all = 0",
           # the largest nearest residual of every code searched so far: no slicer whose farthest
           # lies within it can be the worst of the run
           "set resmin = 0"]
    for c in CODES:
        out.append(f"* ---- threshold code {c}")
        for s in range(NS):
            out += [f"let x = $cal{s} + {c - 31}",
                    "if x < 0", "  let x = 0", "end",
                    "if x > 63", "  let x = 63", "end",
                    f"set a{s} = \"$&x\""]
        out += set_codes("a", vdd)
        # phase 0's warm-up level, before the transient: the middle of its predictions with the
        # calibration's vref, aimed through the ODT's nominal 48 ohm against the driver's 34 ohm
        # and the channel's DC resistance
        ss0 = [s for s in range(NS) if phase(s) == 0]
        out += ["let x = (" + " + ".join(f"$a{s} - $cal{s} - 0.5" for s in ss0) + f")/{len(ss0)}",
                f"let x = $vref_cal + x*{LSB}",
                f"let x = {vddq} - ({vddq} - x)*{48 + 34 + RCH:.4f}/48",
                "set vd0 = \"$&x\"", "alter vdrv = $vd0",
                "delete all", SAVE,
                f"stop when time > {tedge(0, 0) + TSET:.9e}",
                f"tran 5p {tstop:.6e} 0 {tmax:.0e}",
                # the transient's operating point (its first point): vref at this code, and the
                # front end's map from drive to din (din = VDDQ - kmap (VDDQ - drive))
                "let x = v(vref)[0]", "set vref_op = \"$&x\"", f"echo \"vref_c{c} = $vref_op\"",
                f"let kmap = ({vddq} - v(din)[0])/({vddq} - $vd0)"]
        for s in range(NS):
            out += [f"let x = $vref_op + ($a{s} - $cal{s} - 0.5)*{LSB}", f"set p{s} = \"$&x\""]
        # the search's state, in the transient's plot
        out += ["let corr0 = 0", "let corr1 = 0",
                "let done0 = 0", "let done1 = 0", "let stopped = 0", "let resmin = $resmin"]
        out += ["let tgt0 = 0", "let tgt1 = 0"]
        for s in range(NS):
            out += [f"let lo{s} = $p{s} - {SPAN}", f"let hi{s} = $p{s} + {SPAN}",
                    f"let l0{s} = 0", f"let h1{s} = 0", f"let pc{s} = $p{s}",
                    f"let qc{s} = $vref_op + ($a{s} - 31.5)*{LSB}"]
        # phase 1's warm-up level (no decision of its own yet): the middle of its brackets
        out += next_level(1, c, vddq)
        out += ["let done1 = 0", "alter vdrv = $lv1", "delete all",
                f"stop when time > {tedge(1, 0) + TSET:.9e}", "resume"]
        # the pauses: after phase 1's edge k, serve phase 0 (its decision at edge k, k >= 1);
        # after phase 0's edge k + 1, serve phase 1 (its decision at edge k)
        for k in range(0, NMAX + 1):
            for p in (0, 1):
                # this pause follows the other phase's edge; it serves phase p for its edge k + 1
                out.append(f"* pause: serve phase {p} for its edge {k + 1}")
                out.append("if stopped = 0")
                body = []
                if k >= 1:
                    body += read_phase(p, k, c, vdd, vddq)
                body += next_level(p, c, vddq)
                if k == 0:
                    body.append(f"let done{p} = 0")
                body += [f"alter vdrv = $lv{p}"]
                nxt = tedge(p, k + 1) + TSET   # after phase p's edge k + 1: serve the other
                last = (k == NMAX and p == 1)
                if last:
                    body.append("let stopped = 1")
                else:
                    body += ["if (done0 > 0) & (done1 > 0)",
                             "  let stopped = 1",
                             "else",
                             "  delete all",
                             f"  stop when time > {nxt:.9e}",
                             "  resume",
                             "end"]
                out += ["  " + b for b in body]
                out.append("end")
        # the trips: a slicer left unresolved because it cannot be the worst reports the middle
        # of its bracket (a bound, named in the log); one searched to its end without a 1 (or a 0)
        # reports that end
        out += metrics(c, glob=True)
        for s in range(NS):
            cand = f"(rmx{s} > lr)" + (f" | (bmx{s} > lb)" if c == 31 else "")
            out += [f"* slicer {s}", f"let pp = $p{s}",
                    f"let trip = (lo{s} + hi{s})/2",
                    f"if ({cand}) | (hi{s} - lo{s} <= {RES + 1e-6:.6e})",
                    f"  if h1{s} = 0",
                    f"    echo \"offset: slicer {s} code $a{s} (threshold code {c}): never decided 1, up to $&hi{s} V; reported there\"",
                    f"    let trip = hi{s}",
                    "  else",
                    f"    if l0{s} = 0",
                    f"      echo \"offset: slicer {s} code $a{s} (threshold code {c}): never decided 0, down to $&lo{s} V; reported there\"",
                    f"      let trip = lo{s}",
                    "    else",
                    f"      if hi{s} < lo{s}",
                    f"        echo \"offset: slicer {s} code $a{s} (threshold code {c}): decisions not monotonic in din (1 at $&hi{s} V, 0 at $&lo{s} V); reported at the one farther from the prediction\"",
                    f"        if abs(lo{s} - pp) > abs(hi{s} - pp)",
                    f"          let trip = lo{s}",
                    "        else",
                    f"          let trip = hi{s}",
                    "        end",
                    "      end",
                    "    end",
                    "  end",
                    "else",
                    f"  echo \"offset: slicer {s} code $a{s} (threshold code {c}): left at its bracket (cannot be the worst), reported at its middle\"",
                    "end",
                    f"set trip{s} = \"$&trip\"",
                    f"echo \"offset: code {c} slicer {s} bracket $&lo{s} $&hi{s} V\""]
        # the resolution of the code's own worst figures: the widest bracket of a slicer that can
        # still be the code's worst (the others' figures are bounds, their brackets in the log)
        out += metrics(c)
        out += ["let sc = 0"]
        for s in range(NS):
            cand = f"(rmx{s} > lr + 1e-6)" + (f" | (bmx{s} > lb + 1e-6)" if c == 31 else "")
            out += [f"if {cand}", f"  let sc = max(sc, 1e3*abs(hi{s} - lo{s}))", "end"]
        out += ["set sc = \"$&sc\"", "let x = max($resmin, lr)", "set resmin = \"$&x\""]
        # the brackets, kept for the run's own resolution (step_mv)
        for s in range(NS):
            out += [f"set lo_c{c}_s{s} = \"$&lo{s}\"", f"set hi_c{c}_s{s} = \"$&hi{s}\""]
        out += ["let x = time[length(time) - 1]", f"echo \"offset: code {c}: search ended at $&x s\"",
                "delete all", "destroy all", "let rc = 0"]
        for s in range(NS):
            out += [f"set p_c{c}_s{s} = $p{s}",
                    f"let x = 1e3*abs($trip{s} - $p{s})",
                    f"echo \"res_c{c}_s{s} = $&x\"",
                    "let rc = max(rc, x)"]
            if c == 31:
                out += [f"let x = 1e3*abs($trip{s} - $vref_op - ($a{s} - 31.5)*{LSB})",
                        f"echo \"before_s{s} = $&x\"",
                        "let x = max($before_all, x)", "set before_all = \"$&x\""]
        out += [f"echo \"res_c{c} = $&rc\"",
                f"echo \"step_c{c} = $sc\"",
                "let x = max($residual_all, rc)", "set residual_all = \"$&x\""]
    # the resolution of residual_mv: the widest bracket of a slicer, at any code, that can still be
    # the run's worst (its farthest point beyond the largest nearest of all)
    out += ["let sm = 0"]
    for c in CODES:
        for s in range(NS):
            out += [f"let lo = $lo_c{c}_s{s}", f"let hi = $hi_c{c}_s{s}", f"let pp = $p_c{c}_s{s}",
                    "if max(abs(lo - pp), abs(hi - pp)) > $resmin + 1e-6",
                    "  let sm = max(sm, 1e3*abs(hi - lo))",
                    "end"]
    out += ["echo \"step_mv = $&sm\"",
            "echo \"before_mv = $before_all\"",
            "echo \"residual_mv = $residual_all\""]
    return out


VREF_RESET = 34           # vref's reset code: offset_dc.sp's DC levels are solved there
VREF_CHECK = 1e-3        # vref at the chosen code against its tap (V): the taps are the cell's levels


def eye_middle_vref_code():
    """Control lines (after a DC sweep of the driver from 0 to VDDQ, cal = 0) that choose the
    bench's vref code by the eye's middle at DC.

    Rule: din's two static levels are its DC solution with DQ driven low and driven high by the
    DRAM driver (0 or VDDQ behind its 34 ohm, as benches/channel/driver.spice models it) and the
    channel's DC resistance (RCH, from the channel's pieces) through the front end at the corner
    (pad, ODT on, calsw's series gate with cal = 0); their middle is
    the eye's at DC. The code chosen is the one whose vref level lies nearest that middle, the
    levels being the vref cell's taps t0..t63 in the same solution (the code selects tap t_k;
    offset_op.sp, at the chosen code, checks vref against its tap). Of two codes as near, the
    lower.
    Prints vref_code, din_lo_v, din_hi_v and din_mid_v; leaves the code in the vector best."""
    out = ["let din_lo = v(din)[0]", "let din_hi = v(din)[1]",
           "if din_hi <= din_lo",
           "  echo \"offset: din driven high ($&din_hi V) is not above din driven low ($&din_lo V)\"",
           "  let fail = offset_din_levels_not_ordered",
           "end",
           "let din_mid = (din_lo + din_hi)/2",
           "let best = 0", "let dbest = abs(v(xvref.t0)[0] - din_mid)"]
    for k in range(1, 64):
        out += [f"let d = abs(v(xvref.t{k})[0] - din_mid)",
                "if d < dbest", f"  let best = {k}", "  let dbest = d", "end"]
    out += ["set vref_code = \"$&best\"",
            "echo \"vref_code = $vref_code\"",
            "echo \"din_lo_v = $&din_lo\"", "echo \"din_hi_v = $&din_hi\"",
            "echo \"din_mid_v = $&din_mid\""]
    return out


def taps_for_check(vdd, homotopy):
    """Control lines (after eye_middle_vref_code) that print tap_0..tap_63 (V), vref's taps in
    offset_op.sp's state, which benches/offset.sh compares with that deck's: the check that both
    drew the same mismatch sample. `reset` puts every source back to the circuit's values (cal = 1,
    the driver parked at VDDQ, as offset_op.sp has them) and keeps the parameters that alterparam
    set (vref's code, from best) and the run's mismatch sample; the op then starts cold, as
    offset_op.sp's does, with the deck's homotopy again (reset drops it). Read at the sweep's first
    point (cal = 0, din low) as before, the taps stood 31.4 uV from offset_op.sp's at sf, 105 C
    (the shunt's off leakage out of vref's tap into din), and an op solved after the sweep lands
    up to 14 uV from a cold one: both beyond the check's 10 uV, which a different sample's draw
    passes by about 1 mV (docs/notes/offset-taps-check-state.md)."""
    out = ["* ---- vref's taps for the check, in offset_op.sp's state, from a cold start"]
    for b in range(6):
        out += [f"let x = {vdd}*(floor(best/{2**b}) - 2*floor(best/{2**(b + 1)}))",
                f"alterparam vrbit{b} = $&x"]
    out += ["reset", homotopy, "op"]
    for k in range(64):
        out += [f"let x = v(xvref.t{k})", f"echo \"tap_{k} = $&x\""]
    return out


def dc_deck(header, netlist, root, vdd, vddq, homotopy):
    ctl = [".control", "set noaskquit", homotopy,
           "* din's two static levels: cal = 0, the driver at 0 and at VDDQ",
           "alter vcal = 0", f"alter vcalb = {vdd}",
           f"dc vdrv 0 {vddq} {vddq}"]
    ctl += eye_middle_vref_code()
    ctl += taps_for_check(vdd, homotopy)
    ctl += ["rusage all", ".endc", ".end"]
    return (f"offset: the eye's middle at DC, vref's code for the run\n"
            f"* Generated by benches/blocks/gen_offset.py (edit that, not this deck)\n"
            f".include \"{header}\"\n.include \"{netlist}\"\n"
            + circuit(root, VREF_RESET)
            + f".option {OP_OPTIONS}\n" + "\n".join(ctl) + "\n")


def op_deck(header, netlist, root, vref_code, homotopy):
    ctl = [".control", "set noaskquit", homotopy, "op", "print all > offset_op.txt",
           # the chosen code's tap in the same solution: vref must be its tap
           "let vr = v(vref)", f"let tap = v(xvref.t{vref_code})",
           "echo \"vref_v = $&vr\"",
           f"if abs(vr - tap) > {VREF_CHECK:.0e}",
           f"  echo \"offset: vref $&vr V at code {vref_code} is not its tap's $&tap V\"",
           "  let fail = offset_vref_not_its_tap",
           "end",
           "rusage all", ".endc", ".end"]
    return (f"offset: operating point at the calibration's start, printed whole\n"
            f"* Generated by benches/blocks/gen_offset.py (edit that, not this deck)\n"
            f".include \"{header}\"\n.include \"{netlist}\"\n"
            + circuit(root, vref_code)
            + f".option {OP_OPTIONS}\n" + "\n".join(ctl) + "\n")


def run_deck(header, netlist, root, vdd, vddq, tmax, vref_code):
    ctl = [".control", "set noaskquit", RUN_HOMOTOPY, SAVE]
    ctl += calibration(vdd, vddq, tmax)
    ctl += operation(vdd, vddq, tmax)
    ctl += ["rusage all", ".endc", ".end"]
    return (f"offset: slicer offsets before and after trim, the eight slicers on one din (one mismatch sample)\n"
            f"* Generated by benches/blocks/gen_offset.py (edit that, not this deck); the method and\n"
            f"* the figures are described there.\n"
            f".include \"{header}\"\n.include \"{netlist}\"\n"
            + circuit(root, vref_code)
            + "* the references held at their solution through every operating point (offset_op.sp)\n"
            + f".include offset_ic.inc\n.option {RUN_OPTIONS} chgtol={CHGTOL:.0e}\n"
            + "\n".join(ctl) + "\n")


def main():
    args = sys.argv[1:]
    vref_code = None
    if args[:1] == ["--vref"]:
        if len(args) < 2 or not args[1].isdigit() or not 0 <= int(args[1]) <= 63:
            sys.exit("gen_offset.py: --vref needs vref's code, 0..63")
        vref_code = int(args[1])
        args = args[2:]
    if len(args) not in (5, 6):
        sys.exit(__doc__)
    root, header, netlist, vdd, vddq = args[:5]
    tmax = float(args[5]) * 1e-12 if len(args) == 6 else TMAX_DEFAULT
    vdd, vddq = float(vdd), float(vddq)
    if vref_code is None:
        for suffix, homotopy in HOMOTOPY.items():
            with open(f"offset_dc{suffix}.sp", "w") as f:
                f.write(dc_deck(header, netlist, root, vdd, vddq, homotopy))
        return
    for suffix, homotopy in HOMOTOPY.items():
        with open(f"offset_op{suffix}.sp", "w") as f:
            f.write(op_deck(header, netlist, root, vref_code, homotopy))
    with open("offset_run.sp", "w") as f:
        f.write(run_deck(header, netlist, root, vdd, vddq, tmax, vref_code))


if __name__ == "__main__":
    main()

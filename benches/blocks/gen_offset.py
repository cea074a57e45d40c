#!/usr/bin/env python3
"""Writes the decks of the offset bench (rows offset_residual, offset_before_trim); benches/offset.sh
runs them, one mismatch sample a run.

The circuit. The references as cells/rx_lane.spice wires them (bgr, vref at its reset code 34,
dacref), ideal complementary 600 MHz clocks (clk0, clk1), and eight slicers (cells/slicer.spice),
0..3 on clk0 and 4..7 on clk1. Each slicer has its own copy of the DQ front end (pad_esd, odt on,
calsw, the wires of dq_c and din) driven through the DRAM driver's 34 ohm from its own source,
so that the eight slicers can be searched at once, each on its own din. Against the lane, where
one din carries all eight inputs, this leaves out the other slicers' kickback on a slicer's din
(the three others of its phase deciding at the same edge, the four of the other phase half a
period away); the other seven inputs' capacitance is kept as a fixed 100 fF on each din (7 x the
comparator's 14.2 fF, strongarm bench), so that a slicer's own kickback lands on about the load
that it meets in the lane. The references come first in the deck, then the slicers with their
front ends, in a fixed order: the kit draws each device's mismatch in the order of the netlist,
so the operating-point deck and the run deck (the same circuit) draw the same sample.

Two decks (benches/offset.sh runs them):
- offset_op.sp: the circuit at the calibration's start (cal = 1, codes 32, drivers parked at
  VDDQ), one op solved from a cold start (gmin stepping), `print all` into offset_op.txt.
- offset_run.sp: the same circuit, with the nodes of bgr and dacref and the nets vbg, ibias_dac,
  vref, vhi and vlo held by .ic lines at that solution (offset_ic.inc, benches/nodeset.sh):
  every transient's operating point holds them there and releases them at time 0, so that no
  operating point goes through gmin stepping (docs/notes/dacref-dc-sweep.md). The codes and cal
  move vhi, vlo and vref by microvolts only (the ladders' current; calsw's leakage).

The run (offset_run.sp's control script):
1. Calibration as the logic does it (docs/logic.md, "Calibration"): cal = 1, each din on vref
   through its calsw shunt, the drivers parked at VDDQ; every slicer's code found by a 6-step
   successive approximation from code 32, all eight together. A trial is one transient from the
   operating point at the trial codes (the ladders and references settled): two clock cycles,
   the second decision of each slicer read from q; a '1' (din above the threshold) keeps the
   trial bit. The first decision after an operating point is not used
   (docs/notes/offset-first-decision.md).
2. Operation (cal = 0), at threshold codes 1, 31 and 62 (three common modes, M5): slicer s is
   set to code a_s = c + (cal_s - 32), clipped to 0..63, and its trip is predicted by the host's
   rule at p_s = vref + dac(a_s) - dac(cal_s) = vref + (a_s - cal_s) x 5.86 mV (the DAC's ideal
   step), vref read at the operating point. Each slicer's trip on its own din is found by a
   6-step successive approximation of din within one transient from the operating point: one
   warm-up cycle (its decision not used), then decisions 1 to 6, din at p_s, then moved by
   -+8, 4, 2, 1 and 0.5 mV after decisions 1 to 5 (down after a 1). The bench moves din itself:
   a sample-and-hold per slicer and decision (ideal: a B current source charging 10 fF from q for
   150 ps, 0.4 T after that slicer's clock edge, when q has latched), and a B-source driver at
   base + g x sum(+-step), the sign from each held decision (a hold at vdd/2 adds nothing until
   it samples). base and g come from an operating point of the front end at the code (din
   against the drive through the 34 ohm and the ODT). din changes 0.4 to 0.5 T after the slicer's
   edge and settles long before its next one; it is read from the transient just before each of
   the slicer's edges (the level that it samples), not computed from the drive. The trip is the
   middle of the highest din decided 0 and the lowest decided 1 (resolution step_cC: their
   distance, about 0.5 mV). A slicer decided the same way at all six reports the end of the
   search (about 16 mV from p_s, above the 12 mV limit), with a line naming it; decisions that
   are not monotonic in din (a 1 below a 0) report the end of the bracket farther from p_s, with
   a line naming them.
   The residual is |trip - p_s| in mV, worst of eight slicers and three codes.
3. before_mv: the offset before trim, |trip - (vref + dac(a_s))|, dac(a) = (a - 31.5) x 5.86 mV,
   each slicer at its code of threshold code 31 (a_s = cal_s - 1): the trip there lies within
   about one LSB of vref, the calibration's common mode. Worst of eight.

Every reading starts from a sentinel; a decision or level that the transient does not give stops
the run with an error naming the slicer, code and step (an unknown vector), so that no figure is
printed (review R12).

Usage (benches/offset.sh calls it in the run folder):
    python3 benches/blocks/gen_offset.py ROOT HEADER NETLIST VDD VDDQ [TMAX_PS]
The decks are generated: edit this file, not the decks.
"""
import sys

T = 1.0 / 600e6          # slicer clock period (600 MHz, half rate of 1.2 Gb/s)
T0 = 0.1e-9              # first rising edge of clk0 (start of its 50 ps edge); clk1 at T0 + T/2
TEDGE = 50e-12           # clock edges, 0 to 100 %
TREAD = 0.4 * T          # q read (and held) this long after its clock edge starts: decided, latched
TSH = 150e-12            # sample-and-hold window (its control at 1 for this long)
TSHR = 20e-12            # its control's edges
GSH = 1e-3               # hold's conductance while sampling (into 10 fF: 10 ps)
TDIN = 5e-12             # din read this long before a clock edge starts
LSB = 5.86e-3            # the DAC's ideal step (dacref: 5.86 mV x vbg / 1.2 V, vbg 1.2 V)
STEPS = (8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3)   # din moves after decisions 1..5 (search +-16 mV)
ND = len(STEPS) + 1      # decisions a search
CODES = (1, 31, 62)
NS = 8
CIN_OTHERS = "100f"      # the other seven comparators' inputs on din (7 x 14.2 fF)


def phase(s):
    return 0 if s < 4 else 1


def tedge(s, k):
    """Start of slicer s's clock edge k (k = 0 is the first edge of a transient)."""
    return T0 + phase(s) * T / 2 + k * T


def circuit(root, vdd):
    o = [f".include {root}/cells/slicer.spice",
         "Vvdd vdd 0 {vdd}",
         "Vvddq vddq 0 {vddq}",
         "* the ODTs on their own supply (as in rx_lane), on",
         "Vodt vddq_odt 0 {vddq}",
         "Vodten odt_en_b 0 0",
         "* cal and cal_b: calibration at the start",
         "Vcal cal 0 {vdd}",
         "Vcalb cal_b 0 0",
         "",
         "* ---- references as in cells/rx_lane.spice; vref at its reset code 34 (100010)",
         "xbgr vdd 0 vbg ibias_dac ibias_dqs bgr",
         "* ibias_dqs feeds dqs_rx in the lane: its diode load, as a resistor, so the output is not open",
         "Rbd ibias_dqs 0 60k",
         "Vr1 vr_one 0 {vdd}",
         "Vr0 vr_zero 0 0",
         "xvref vddq vr_one vr_zero vr_zero vr_zero vr_one vr_zero 0 vref vref",
         "xdacref vbg ibias_dac vref vhi vlo vdd 0 dacref",
         "Cw_vref vref 0 20f",
         "Cw_vhi vhi 0 40f",
         "Cw_vlo vlo 0 40f",
         "",
         "* ---- clocks: ideal, complementary, both low at the operating point (every slicer",
         "* precharged); each falls 5 ps before the other rises, so that no two breakpoints coincide",
         "* (docs/notes/coincident-breakpoints.md)",
         f"Vclk0 clk0 0 pulse(0 {{vdd}} {T0:.6e} {TEDGE:.0e} {TEDGE:.0e} {T / 2 - TEDGE - 5e-12:.6e} {T:.6e})",
         f"Vclk1 clk1 0 pulse(0 {{vdd}} {T0 + T / 2:.6e} {TEDGE:.0e} {TEDGE:.0e} {T / 2 - TEDGE - 5e-12:.6e} {T:.6e})",
         "",
         "* ---- the search's hold controls: phase P's decision k held 0.4 T after its edge k",
         "Vmid mid 0 {vdd/2}"]
    for p in (0, 1):
        for k in range(1, ND):
            t1 = T0 + p * T / 2 + k * T + TREAD
            o.append(f"Vsh{p}_{k} sh{p}_{k} 0 pwl(0 0 {t1:.6e} 0 {t1 + TSHR:.6e} 1 "
                     f"{t1 + TSH:.6e} 1 {t1 + TSH + TSHR:.6e} 0)")
    o.append("")
    o.append("* ---- eight slicers, each with its own front end and driver; codes from their own")
    o.append("* sources (32 at the start); q carries the crossbar's inputs and wire, 25 fF")
    for s in range(NS):
        clk = "clk0" if phase(s) == 0 else "clk1"
        p = phase(s)
        bits = " ".join(f"k{s}_{b}" for b in range(5, -1, -1))
        terms = " + ".join(
            f"{STEPS[k - 1] * 1e3:g}*(1 - 2*v(h{s}_{k})/{vdd})" for k in range(1, ND))
        o += [f"* slicer {s} (phase {p})",
              f"Vb{s} b{s} 0 {{vddq}}",
              f"Vg{s} g{s} 0 0",
              f"Bdrv{s} drv{s} 0 V = v(b{s}) + v(g{s})*({terms})",
              f"Rdrv{s} drv{s} dq{s} 34",
              f"xpad{s} dq{s} dqc{s} vddq 0 pad_esd",
              f"xodt{s} dqc{s} odt_en_b vddq_odt 0 odt",
              f"xcal{s} dqc{s} vref cal cal_b din{s} vdd 0 calsw",
              f"Cw_dqc{s} dqc{s} 0 20f",
              f"Cw_din{s} din{s} 0 30f",
              f"Cn_din{s} din{s} 0 {CIN_OTHERS}",
              f"xs{s} {clk} din{s} {bits} vhi vlo q{s} qb{s} vdd 0 slicer",
              f"Cq{s} q{s} 0 25f"]
        for b in range(5, -1, -1):
            o.append(f"Vk{s}_{b} k{s}_{b} 0 " + ("{vdd}" if b == 5 else "0"))
        for k in range(1, ND):
            o += [f"Bsh{s}_{k} 0 h{s}_{k} I = {GSH:g}*v(sh{p}_{k})*(v(q{s}) - v(h{s}_{k}))",
                  f"Ch{s}_{k} h{s}_{k} 0 10f",
                  f"Rh{s}_{k} h{s}_{k} mid 1e12"]
    o.append("* every transient starts from the same state: each SR latch, bistable at the operating")
    o.append("* point, holds q = 0 there")
    o.append(".ic " + " ".join(f"v(q{s})=0" for s in range(NS)))
    return "\n".join(o) + "\n"


def set_codes(var, vdd):
    """Lines that set every slicer's code sources from the variables var0..var7."""
    out = []
    for s in range(NS):
        for b in range(6):
            out.append(f"let x = {vdd}*(floor(${var}{s}/{2**b}) - 2*floor(${var}{s}/{2**(b + 1)}))")
            out.append(f"alter vk{s}_{b} = $&x")
    return out


def calibration(vdd, vddq, tmax):
    out = ["* ==== 1. calibration: cal = 1, din on vref, drivers parked at VDDQ, SAR from code 32",
           f"alter vcal = {vdd}", "alter vcalb = 0"]
    for s in range(NS):
        out += [f"alter vb{s} = {vddq}", f"alter vg{s} = 0", f"set cal{s} = 0"]
    tstop = T0 + T + T / 2 + TREAD + 0.05 * T
    for m in (32, 16, 8, 4, 2, 1):
        out.append(f"* trial bit {m}")
        for s in range(NS):
            out.append(f"let x = $cal{s} + {m}")
            out.append(f"set try{s} = \"$&x\"")
        out += set_codes("try", vdd)
        out.append(f"tran 5p {tstop:.6e} 0 {tmax:.0e}")
        if m == 32:
            out += ["let x = v(vref)[0]", "set vref_cal = \"$&x\"", "echo \"vref_cal = $vref_cal\""]
        for s in range(NS):
            out += [f"let x_q = -1",
                    f"meas tran x_q find v(q{s}) at={tedge(s, 1) + TREAD:.9e}",
                    "if x_q < -0.5",
                    f"  echo \"offset: calibration, slicer {s}, trial bit {m}: no decision read\"",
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


def operation(vdd, vddq, tmax):
    tstop = tedge(NS - 1, ND) + TREAD + 0.05 * T
    out = ["* ==== 2. operation: cal = 0, din through the pad, ODT and series gate",
           "alter vcal = 0", f"alter vcalb = {vdd}",
           "set before_all = 0", "set residual_all = 0"]
    for c in CODES:
        out.append(f"* ---- threshold code {c}")
        for s in range(NS):
            out += [f"let x = $cal{s} + {c - 32}",
                    "if x < 0", "  let x = 0", "end",
                    "if x > 63", "  let x = 63", "end",
                    f"set a{s} = \"$&x\""]
        out += set_codes("a", vdd)
        # the front end's map from drive to din at this common mode: an operating point (a
        # transient of one step, so that the references are held) with every driver at the level
        # that the ODT's nominal 48 ohm would give din at vref + dac(c)
        vguess = f"(($vref_cal + {(c - 31.5) * LSB:.6e})*82 - 34*{vddq})/48"
        out += [f"let x = {vguess}", "set vd1 = \"$&x\""]
        for s in range(NS):
            out += [f"alter vb{s} = $vd1", f"alter vg{s} = 0"]
        out += ["tran 5p 50p 0 20p", "let x = v(vref)[0]", "set vref_op = \"$&x\"",
                f"echo \"vref_c{c} = $vref_op\""]
        for s in range(NS):
            # din = vddq - (vddq - drive) x k, k from this point
            out += [f"let x = ({vddq} - v(din{s})[0])/({vddq} - $vd1)", f"set k{s} = \"$&x\"",
                    f"let x = $vref_op + ($a{s} - $cal{s})*{LSB}", f"set p{s} = \"$&x\"",
                    f"let x = {vddq} - ({vddq} - $p{s})/$k{s}", f"alter vb{s} = $&x",
                    f"let x = 1e-3/$k{s}", f"alter vg{s} = $&x"]
        out += ["destroy all", f"tran 5p {tstop:.6e} 0 {tmax:.0e}"]
        for s in range(NS):
            out += [f"* slicer {s}", "let lo = -1e3", "let hi = 1e3", "let nlev = 0"]
            for k in range(1, ND + 1):
                out += ["let x_q = -1", "let x_d = -1",
                        f"meas tran x_q find v(q{s}) at={tedge(s, k) + TREAD:.9e}",
                        f"meas tran x_d find v(din{s}) at={tedge(s, k) - TDIN:.9e}",
                        "if (x_q < -0.5) | (x_d < 0)",
                        f"  echo \"offset: code {c}, slicer {s}, decision {k}: not read\"",
                        f"  let fail = offset_no_decision_c{c}_s{s}_d{k}",
                        "end",
                        f"if x_q > {vdd / 2}",
                        "  let hi = min(hi, x_d)",
                        "else",
                        "  let lo = max(lo, x_d)",
                        "end",
                        f"echo \"offset: trace code {c} slicer {s} decision {k} din $&x_d q $&x_q\""]
            out += [f"let pp = $p{s}",
                    "if lo < -1e2",
                    f"  echo \"offset: slicer {s} code $a{s} (threshold code {c}): decided 1 at every level, down to $&hi V; reported there\"",
                    "  let trip = hi",
                    "  let stp = 0",
                    "else",
                    "  if hi > 1e2",
                    f"    echo \"offset: slicer {s} code $a{s} (threshold code {c}): decided 0 at every level, up to $&lo V; reported there\"",
                    "    let trip = lo",
                    "    let stp = 0",
                    "  else",
                    "    if hi < lo",
                    f"      echo \"offset: slicer {s} code $a{s} (threshold code {c}): decisions not monotonic in din (1 at $&hi V, 0 at $&lo V); reported at the one farther from the prediction\"",
                    "      if abs(lo - pp) > abs(hi - pp)",
                    "        let trip = lo",
                    "      else",
                    "        let trip = hi",
                    "      end",
                    "      let stp = 0",
                    "    else",
                    "      let trip = (lo + hi)/2",
                    "      let stp = hi - lo",
                    "    end",
                    "  end",
                    "end",
                    f"set trip{s} = \"$&trip\"",
                    "let x = 1e3*stp", f"set stp{s} = \"$&x\""]
        out += ["destroy all", "let rc = 0", "let sc = 0"]
        for s in range(NS):
            out += [f"let x = 1e3*abs($trip{s} - $p{s})",
                    f"echo \"res_c{c}_s{s} = $&x\"",
                    "let rc = max(rc, x)",
                    f"let sc = max(sc, $stp{s})"]
            if c == 31:
                out += [f"let x = 1e3*abs($trip{s} - $vref_op - ($a{s} - 31.5)*{LSB})",
                        f"echo \"before_s{s} = $&x\"",
                        "let x = max($before_all, x)", "set before_all = \"$&x\""]
        out += [f"echo \"res_c{c} = $&rc\"",
                f"echo \"step_c{c} = $&sc\"",
                "let x = max($residual_all, rc)", "set residual_all = \"$&x\""]
    out += ["echo \"before_mv = $before_all\"",
            "echo \"residual_mv = $residual_all\""]
    return out


def op_deck(header, netlist, root, vdd):
    return (f"offset: operating point at the calibration's start, printed whole\n"
            f"* Generated by benches/blocks/gen_offset.py (edit that, not this deck)\n"
            f".include \"{header}\"\n.include \"{netlist}\"\n"
            + circuit(root, vdd)
            + ".option klu noinit\n.control\nset noaskquit\nop\nprint all > offset_op.txt\n.endc\n.end\n")


def run_deck(header, netlist, root, vdd, vddq, tmax):
    ctl = [".control", "set noaskquit",
           "save v(vref) " + " ".join(f"v(din{s}) v(q{s})" for s in range(NS))]
    ctl += calibration(vdd, vddq, tmax)
    ctl += operation(vdd, vddq, tmax)
    ctl += ["rusage all", ".endc", ".end"]
    return (f"offset: slicer offsets before and after trim, each slicer on its own din (one mismatch sample)\n"
            f"* Generated by benches/blocks/gen_offset.py (edit that, not this deck); the method and\n"
            f"* the figures are described there.\n"
            f".include \"{header}\"\n.include \"{netlist}\"\n"
            + circuit(root, vdd)
            + "* the references held at their solution through every operating point (offset_op.sp)\n"
            + ".include offset_ic.inc\n.option klu noinit\n"
            + "\n".join(ctl) + "\n")


def main():
    if len(sys.argv) not in (6, 7):
        sys.exit(__doc__)
    root, header, netlist, vdd, vddq = sys.argv[1:6]
    tmax = float(sys.argv[6]) * 1e-12 if len(sys.argv) == 7 else 20e-12
    vdd, vddq = float(vdd), float(vddq)
    with open("offset_op.sp", "w") as f:
        f.write(op_deck(header, netlist, root, vdd))
    with open("offset_run.sp", "w") as f:
        f.write(run_deck(header, netlist, root, vdd, vddq, tmax))


if __name__ == "__main__":
    main()

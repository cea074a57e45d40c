#!/usr/bin/env python3
"""Writes benches/blocks/offset.sp, the offset bench (rows offset_residual, offset_before_trim).

The deck holds the DQ front end as cells/rx_lane.spice wires it (pad_esd, odt on, calsw, din's
wire), vref at its reset code, bgr and dacref, and the eight slicers (cells/slicer.spice) on one
din, four clocked by clk0 and four by clk1 (ideal complementary 600 MHz clocks). The pad is
driven through the DRAM driver's 34 ohm from a static level (a PWL source that the control
script rewrites: a staircase, one level a clock cycle). One run is one mismatch sample:

1. Calibration as the logic does it (docs/logic.md, "Calibration"): cal = 1, the pad parked at
   VDDQ (driver off), every slicer's code found by a 6-step successive approximation from code
   32, all eight together. A trial is one short transient from the operating point at the trial
   codes (the DACs and vref settled): two clock cycles, the second decision of each slicer read
   from its q; a '1' (din above the threshold) keeps the trial bit. The first decision after the
   operating point is not used: phase 0's first decision came out wrong by more than 8.8 mV
   (all slicers at code 30 without mismatch at tt, din 8.8 mV above th, q = 0), phase 1's and
   every later one right.
2. Operation (cal = 0), at threshold codes 1, 31 and 62 (three common modes): slicer s is set to
   code c + (cal_s - 32), clipped to 0..63 (the nearest legal code), so that all eight aim at
   the same threshold. The host's rule (the host code's mapping) puts slicer s at code a_s at
   vref + dac(a_s) - dac(cal_s), dac(k) = (k - 31.5) x 5.86 mV, the DAC's ideal level about
   vref; vref is read at the operating point. Each slicer's trip on the shared din is found by
   two staircases of the pad level, each level held one clock cycle and read by both phases:
   - coarse: 3 mV steps at din from 15 mV below the lowest prediction to 15 mV above the
     highest; each slicer's flip (the first q rising) brackets its trip within 3 mV;
   - fine: 0.5 mV steps at din over the union of the eight brackets (each widened by 1 mV
     below and 2.5 mV above), in ascending order, jumping over the gaps, the drive mapped to din
     by the coarse transient's own readings; the trip is the middle of the two din levels
     around the flip (about 0.25 mV from the true trip at most; fine_step_cC prints the step).
   A bisection of the pad would serve one slicer a transient; the staircases serve all eight
   in two transients a common mode (one tt sample: 26 to 51 fine levels a code). din is read
   just before each clock edge (the level that the slicer samples), not computed from the
   drive. A level changes 0.85 of a period after clk0's edge: phase 1 has had 583 ps to decide (near its trip
   too) and din 250 ps to settle before phase 0's next edge.
   The residual is |trip - prediction| in mV, worst of eight slicers and three codes.
3. before_mv: the offset before trim, |trip - (vref + dac(a_s))|, each slicer at its code of
   the code-31 staircase (a_s = cal_s - 1): the trip there lies within about one LSB of vref,
   the calibration's common mode. Worst of eight.

A slicer that never trips in the coarse staircase reports the staircase's end (its residual
then exceeds 15 mV, above the 12 mV limit) with a line naming the slicer and code; each measure
starts from a sentinel (-1). A slicer whose flip the fine staircase misses (its trip has moved
out of the coarse bracket, widened by 1 mV below and 2.5 mV above) reports the end of its coarse
bracket farther from the prediction, with a line naming it: the trips drift by a few mV over the
first tens of ns of every transient (docs/notes/offset-bench-drift.md), so a slicer measured late
in the fine staircase can trip higher than it did in the coarse one.

Usage, from the project's root:
    python3 benches/blocks/gen_offset.py [OUT]
OUT defaults to benches/blocks/offset.sp (the committed deck). The deck is generated: edit this
file, not the deck.
"""
import sys

T = 1.0 / 600e6          # slicer clock period (600 MHz, half rate of 1.2 Gb/s)
T0 = 0.1e-9              # first rising edge of clk0 (start of its 50 ps edge); clk1 at T0 + T/2
TEDGE = 50e-12           # clock edges, 0 to 100 %
TREAD = 0.4 * T          # q read this long after its clock edge starts (decided and latched)
TSTEP = 0.85 * T         # a new level this long after clk0's edge: 583 ps after phase 1's edge
                         # (decided, also within a fraction of a step of its trip), 250 ps before
                         # phase 0's next edge (din settles within about 25 ps)
TRAMP = 20e-12           # level change, 0 to 100 %
TDIN = 5e-12             # din read this long before a clock edge starts
LSB = 5.86e-3            # the DAC's ideal step (dacref: 5.86 mV x vbg / 1.2 V, vbg 1.2 V)
COARSE = 3e-3            # coarse staircase step at din
SPAN = 15e-3             # coarse staircase reach beyond the predictions (above the 12 mV limit)
FINE = 0.5e-3            # fine staircase step at din
TMAX = 20e-12            # largest time step
CODES = (1, 31, 62)
NS = 8


def phase(s):
    return 0 if s < 4 else 1


def header():
    return f"""offset: slicer offsets before and after trim, the eight slicers on one din (one mismatch sample)
* Generated by benches/blocks/gen_offset.py (edit that, not this deck); the method and the
* figures are described there. Figures (mV):
*   before_mv        worst of eight |trip - ideal threshold| before trim, each slicer at its code of
*                    the code-31 staircase (cal_s - 1), trip within about one LSB of vref
*   residual_mv      worst of eight slicers and codes 1, 31, 62 of |trip - host prediction| after trim
*   cal_sS           slicer S's calibration code; before_sS its offset before trim
*   res_cC_sS        slicer S's residual at threshold code C; res_cC the worst of eight
*   vref_cC          vref at the operating point (V); fine_step_cC the largest din step between the
*                    two levels around a flip in the fine staircase (the resolution, mV)
* Slicers 0..3 on clk0 (phase 0), 4..7 on clk1 (phase 1); 600 MHz, ideal clocks.
.include $ROOT/cells/slicer.spice
Vvdd vdd 0 {{vdd}}
Vvddq vddq 0 {{vddq}}
Vodt vddq_odt 0 {{vddq}}
Vodten odt_en_b 0 0

* ---- DRAM driver: 34 ohm from a static level, rewritten by the control script (staircases)
Vdrv drv 0 pwl(0 {{vddq}})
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

* ---- clocks: ideal, complementary, both low at the operating point (every slicer precharged);
* each falls 5 ps before the other rises, so that no two breakpoints coincide (a "Timestep too
* small" at coincident edge points: docs/notes/coincident-breakpoints.md)
Vclk0 clk0 0 pulse(0 {{vdd}} {T0:.6e} {TEDGE:.0e} {TEDGE:.0e} {T/2 - TEDGE - 5e-12:.6e} {T:.6e})
Vclk1 clk1 0 pulse(0 {{vdd}} {T0 + T/2:.6e} {TEDGE:.0e} {TEDGE:.0e} {T/2 - TEDGE - 5e-12:.6e} {T:.6e})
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
    out.append("* every transient starts from the same state: each SR latch, bistable at the operating")
    out.append("* point, holds q = 0 there (the state that the staircases' first level leaves)")
    out.append(".ic " + " ".join(f"v(q{s})=0" for s in range(NS)))
    return "\n".join(out) + "\n"


def set_codes(var):
    """Lines that set every slicer's code sources from the variables var0..var7."""
    out = []
    for s in range(NS):
        for b in range(6):
            out.append(f"let x = $vddv*(floor(${var}{s}/{2**b}) - 2*floor(${var}{s}/{2**(b + 1)}))")
            out.append(f"alter vk{s}_{b} = $&x")
    return out


def tedge(s, k):
    """Start of slicer s's clock edge at staircase step k (an expression)."""
    return f"({T0:.6e} + {phase(s) * T / 2:.6e} + ({k})*{T:.6e})"


def calibration():
    out = ["* ==== 1. calibration: cal = 1, pad parked at VDDQ (driver off), SAR from code 32",
           "alter vcal = $vddv", "alter vcalb = 0", "alter @vdrv[pwl] = [ 0 $vddqv ]"]
    for s in range(NS):
        out.append(f"set cal{s} = 0")
    tstop = T0 + T + 0.95 * T
    for m in (32, 16, 8, 4, 2, 1):
        out.append(f"* trial bit {m}")
        for s in range(NS):
            out.append(f"let x = $cal{s} + {m}")
            out.append(f"set try{s} = \"$&x\"")
        out += set_codes("try")
        out.append(f"tran 5p {tstop:.6e} 0 {TMAX:.0e}")
        for s in range(NS):
            tr = f"{tedge(s, 1)} + {TREAD:.6e}"
            out.append(f"let x_q{s} = -1")
            out.append(f"let tq = {tr}")
            out.append(f"meas tran x_q{s} find v(q{s}) at=$&tq")
            out.append(f"if x_q{s} < -0.5")
            out.append(f"  let fail = offset_no_decision_in_calibration_slicer_{s}")
            out.append("end")
            out.append(f"if x_q{s} > $vh")
            out.append(f"  set cal{s} = $try{s}")
            out.append("end")
        out.append("destroy all")
    for s in range(NS):
        out.append(f"let x = $cal{s}")
        out.append(f"echo \"cal_s{s} = $&x\"")
        out.append(f"if (x < 1) | (x > 62)")
        out.append(f"  echo \"offset: slicer {s}: calibration code $&x is outside 1..62 (cal_fail in the logic)\"")
        out.append("end")
    return out


def op_din(tag, vb):
    """An operating point with the driver at level vb (a variable name): din and vref."""
    return [f"alter @vdrv[pwl] = [ 0 ${vb} ]", "op",
            "let x = v(din)", f"set din_{tag} = \"$&x\"",
            "let x = v(vref)", f"set vref_{tag} = \"$&x\"",
            "destroy all"]


def build_pwl(nvar, levvar):
    """Lines that build the driver's staircase from din targets lev0..lev(n-1) (vectors in the
    current plot: levvar is a vector of din targets, nvar its length) through the local map
    drive = vb1 + (din - din1) / g, into the variable pl."""
    return [f"let vdr = $vb1 + ({levvar} - $din_a)/$gain",
            "let x = vdr[0]",
            "set pl = ( 0 $&x )",
            "let k = 1",
            f"while k < {nvar}",
            f"  let ta = {T0:.6e} + k*{T:.6e} - {T - TSTEP:.6e}",
            f"  let tb = ta + {TRAMP:.0e}",
            "  let va = vdr[k - 1]",
            "  let vb = vdr[k]",
            "  set pl = ( $pl $&ta $&va $&tb $&vb )",
            "  let k = k + 1",
            "end",
            f"let x = {T0:.6e} + ({nvar} - 1)*{T:.6e} + {0.95 * T:.6e}",
            "set tstop = \"$&x\""]


def operation():
    out = ["* ==== 2. operation: cal = 0, din through the pad, ODT and series gate",
           "alter vcal = 0", "alter vcalb = $vddv",
           "set before_all = 0", "set residual_all = 0"]
    for c in CODES:
        out.append(f"* ---- threshold code {c}")
        # codes a_s and predictions (relative to vref: (a_s - cal_s) x LSB)
        for s in range(NS):
            out += [f"let x = $cal{s} + {c - 32}",
                    "if x < 0", "  let x = 0", "end",
                    "if x > 63", "  let x = 63", "end",
                    f"set a{s} = \"$&x\"",
                    f"let x = ($a{s} - $cal{s})*{LSB}",
                    f"set dp{s} = \"$&x\""]
        out += set_codes("a")
        # the local map from drive to din, at the common mode: two operating points 20 mV apart
        # (drive), guessed from the divider of 34 ohm and the ODT's 48 ohm
        out += [f"let x = (($vref_cal + {(c - 32) * LSB:.6e})*82 - 34*$vddqv)/48 - 0.01",
                "set vb1 = \"$&x\"", "let x = x + 0.02", "set vb2 = \"$&x\""]
        out += op_din("a", "vb1") + op_din("b", "vb2")
        out += ["let x = ($din_b - $din_a)/0.02", "set gain = \"$&x\"",
                f"set vref_op = $vref_a",
                f"echo \"vref_c{c} = $vref_op\""]
        # predictions and the coarse staircase's range
        out += ["let pmin = 1e3", "let pmax = -1e3"]
        for s in range(NS):
            out += [f"let x = $vref_op + $dp{s}", f"set p{s} = \"$&x\"",
                    "let pmin = min(pmin, x)", "let pmax = max(pmax, x)"]
        out += [f"let nc = ceil((pmax - pmin + {2 * SPAN:.6e})/{COARSE:.6e}) + 1",
                f"let lev = pmin - {SPAN:.6e} + {COARSE:.6e}*vector(nc)",
                "set nc = \"$&nc\""]
        out += build_pwl("nc", "lev")
        out += ["let x = vdr[0]", "set vd_first = \"$&x\"",
                "let x = vdr[nc - 1]", "set vd_last = \"$&x\""]
        out += ["alter @vdrv[pwl] = [ $pl ]",
                "tran 5p $tstop 0 " + f"{TMAX:.0e}",
                "let nc = $nc"]
        # coarse flips
        for s in range(NS):
            te0 = tedge(s, 0)
            out += [f"* slicer {s}",
                    f"let tq = {te0} + {TREAD:.6e}",
                    f"let x_q = -1", f"meas tran x_q find v(q{s}) at=$&tq",
                    f"let te = {te0} - {TDIN:.0e}",
                    "let x_d = -1", "meas tran x_d find v(din) at=$&te",
                    "set lo_end = \"$&x_d\"",
                    f"let te = {tedge(s, 'nc - 1')} - {TDIN:.0e}",
                    "let x_d = -1", "meas tran x_d find v(din) at=$&te",
                    "set hi_end = \"$&x_d\"",
                    "if x_q > $vh",
                    f"  set st{s} = -1",
                    f"  set trip{s} = $lo_end",
                    f"  echo \"offset: slicer {s} code $a{s} (threshold code {c}): no trip in the coarse staircase, decided 1 from its start at $lo_end V; reported at that end\"",
                    "else",
                    "  let x_flip = -1",
                    f"  meas tran x_flip when v(q{s})=$vh rise=1 from=$&tq",
                    "  if x_flip < 0",
                    f"    set st{s} = 1",
                    f"    set trip{s} = $hi_end",
                    f"    echo \"offset: slicer {s} code $a{s} (threshold code {c}): no trip in the coarse staircase up to $hi_end V; reported at that end\"",
                    "  else",
                    f"    set st{s} = 0",
                    f"    let k = floor((x_flip - {te0})/{T:.6e})",
                    f"    let te = {te0} + k*{T:.6e} - {TDIN:.0e}",
                    "    let x_d = -1", "    meas tran x_d find v(din) at=$&te",
                    f"    set hi{s} = \"$&x_d\"",
                    f"    let te = te - {T:.6e}",
                    "    let x_d = -1", "    meas tran x_d find v(din) at=$&te",
                    f"    set lo{s} = \"$&x_d\"",
                    f"    echo \"offset: code {c} slicer {s} at code $a{s}: coarse bracket $lo{s} to $hi{s} V\"",
                    "  end",
                    "end"]
        # the map from drive to din for the fine staircase, from din as the slicers sample it in
        # the coarse transient (first and last level, at phase 0's edges): the operating
        # points' din differs from it by about 1 mV (the clocked slicers' average load on din)
        out += [f"let te = {tedge(0, 0)} - {TDIN:.0e}",
                "let x_d = -1", "meas tran x_d find v(din) at=$&te", "set din_a = \"$&x_d\"",
                f"let te = {tedge(0, 'nc - 1')} - {TDIN:.0e}",
                "let x_e = -1", "meas tran x_e find v(din) at=$&te",
                "let x = (x_e - x_d)/($vd_last - $vd_first)", "set gain = \"$&x\"",
                "set vb1 = $vd_first"]
        out.append("destroy all")
        # fine staircase over the union of the brackets
        out += ["let flo = 1e3", "let fhi = -1e3", "let nok = 0"]
        for s in range(NS):
            out += [f"if $st{s} = 0",
                    f"  let flo = min(flo, $lo{s})", f"  let fhi = max(fhi, $hi{s})",
                    "  let nok = nok + 1",
                    "end"]
        out += ["if nok > 0",
                f"  let ng = ceil((fhi - flo)/{FINE:.6e}) + 8",
                f"  let grid = flo - {2 * FINE:.6e} + {FINE:.6e}*vector(ng)",
                "  let keep = 0*grid"]
        for s in range(NS):
            out += [f"  if $st{s} = 0",
                    f"    let keep = keep + (grid >= $lo{s} - {2 * FINE + 1e-5:.6e})*(grid <= $hi{s} + {5 * FINE + 1e-5:.6e})",
                    "  end"]
        # the kept grid levels, ascending; each slicer's first step (first level at or above
        # its bracket's lower end less one fine step)
        out += ["  let nf = 0",
                "  let j = 0",
                "  let flev = 0*grid",
                "  while j < ng",
                "    if keep[j] > 0",
                "      let flev[nf] = grid[j]",
                "      let nf = nf + 1",
                "    end",
                "    let j = j + 1",
                "  end",
                "  set nf = \"$&nf\"",
                "  let x0 = flev[0]", "  let x1 = flev[nf - 1]",
                f"  echo \"offset: code {c}: fine staircase of $nf levels from $&x0 to $&x1 V\""]
        for s in range(NS):
            out += [f"  set kf{s} = -1",
                    f"  if $st{s} = 0",
                    "    let j = nf - 1",
                    "    while j >= 0",
                    f"      if flev[j] >= $lo{s} - {2 * FINE + 1e-5:.6e}",
                    f"        set kf{s} = \"$&j\"",
                    "      end",
                    "      let j = j - 1",
                    "    end",
                    "  end"]
        out += ["  let flev2 = flev[0,nf - 1]"]
        out += ["  " + x for x in build_pwl("nf", "flev2")]
        out += ["  alter @vdrv[pwl] = [ $pl ]",
                "  tran 5p $tstop 0 " + f"{TMAX:.0e}",
                "  let fstep = 0"]
        for s in range(NS):
            out += [f"  if $st{s} = 0",
                    f"    let tq = {tedge(s, f'$kf{s}')} + {TREAD:.6e}",
                    "    let x_q = -1", f"    meas tran x_q find v(q{s}) at=$&tq",
                    "    let x_flip = -1",
                    f"    meas tran x_flip when v(q{s})=$vh rise=1 from=$&tq",
                    "    if (x_q > $vh) | (x_q < -0.5) | (x_flip < 0)",
                    f"      echo \"offset: slicer {s} code $a{s} (threshold code {c}): the fine staircase does not bracket the coarse trip (q $&x_q at its start, flip at $&x_flip s); reported at the end of its coarse bracket farther from the prediction\"",
                    f"      if abs($lo{s} - $p{s}) > abs($hi{s} - $p{s})",
                    f"        set trip{s} = $lo{s}",
                    "      else",
                    f"        set trip{s} = $hi{s}",
                    "      end",
                    "    else",
                    f"      let k = floor((x_flip - {tedge(s, 0)})/{T:.6e})",
                    f"      let te = {tedge(s, 0)} + k*{T:.6e} - {TDIN:.0e}",
                    "      let x_d = -1", "      meas tran x_d find v(din) at=$&te",
                    "      let dhi = x_d",
                    f"      let te = te - {T:.6e}",
                    "      let x_d = -1", "      meas tran x_d find v(din) at=$&te",
                    "      let dlo = x_d",
                    "      let fstep = max(fstep, dhi - dlo)",
                    "      let x = (dhi + dlo)/2",
                    f"      set trip{s} = \"$&x\"",
                    "    end",
                    "  end"]
        out += ["  let x = 1e3*fstep",
                f"  echo \"fine_step_c{c} = $&x\"",
                "  destroy all",
                "end"]
        # residuals; the offset before trim from the code-31 staircase
        out.append("let rc = 0")
        for s in range(NS):
            out += [f"let x = 1e3*abs($trip{s} - $p{s})",
                    f"echo \"res_c{c}_s{s} = $&x\"",
                    "let rc = max(rc, x)"]
            if c == 31:
                out += [f"let x = 1e3*abs($trip{s} - $vref_op - ($a{s} - 31.5)*{LSB})",
                        f"echo \"before_s{s} = $&x\"",
                        "let x = max($before_all, x)", "set before_all = \"$&x\""]
        out += [f"echo \"res_c{c} = $&rc\"",
                "let x = max($residual_all, rc)", "set residual_all = \"$&x\"",
                "destroy all"]
    out += ["echo \"before_mv = $before_all\"",
            "echo \"residual_mv = $residual_all\""]
    return out


def control():
    out = [".control",
           "save v(vdd) v(vddq) v(din) v(vref) " + " ".join(f"v(q{s})" for s in range(NS)),
           "* supplies and the calibration's vref at the operating point (cal = 1, code 32 everywhere)",
           "op",
           "let x = v(vdd)", "set vddv = \"$&x\"",
           "let x = v(vddq)", "set vddqv = \"$&x\"",
           "let x = v(vdd)/2", "set vh = \"$&x\"",
           "let x = v(vref)", "set vref_cal = \"$&x\"",
           "echo \"vref_cal = $vref_cal\"",
           "destroy all"]
    out += calibration()
    out += operation()
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "benches/blocks/offset.sp"
    with open(path, "w") as f:
        f.write(header())
        f.write("\n")
        f.write(slicers())
        f.write("\n")
        f.write(control())


if __name__ == "__main__":
    main()

# loop: codes 1 and 62 about the eye's middle, and the cold corner that it fails

## What changed in the bench

The design review's U1 asks that the loop bench place threshold codes 1 and 62 about the vref
that training chooses at the corner, not about the reset code 34. A bench may not read another
bench's results, so the loop bench (`benches/blocks/loop_slicers.sp`, written by
`benches/blocks/gen_loop.py`) now finds the code itself, in its control script, before its two
transients:

- din's two static levels: two static copies of the front end as rx_lane wires it (pad_esd, odt
  on, calsw with cal off, its shunt gate on vref), each driven by the DRAM driver model
  (`benches/channel/driver.spice`, 34 ohm to 0 or VDDQ), solved at the first operating point;
  the channel between the driver and the pad is left out;
- the levels of vref's 64 taps at that operating point (the vref cell at the corner), and the
  code whose tap is nearest the middle of the two levels;
- the code is set on six sources at vref's code inputs (34 until then) before each transient;
  the thresholds that din starts from (rl0, rh0) are the first operating point's, moved by the new
  tap less vref there.

It prints `din_high_v`, `din_low_v`, `eye_mid_v`, `vref_code`, `vref_v` (the tap) and, for each
run, `vref_op_err_<run>_mv`, vref at the transient's operating point less its tap. The 20 mV
overdrive, the track-and-hold reference, the pattern, the clocks and the figures are as they were.
The threshold drift lines now read from the transient's first point; the separate operating point
of each run, which only read the thresholds, is gone.

## Operating points at ss, -40 C

At ss, -40 C the rule gives code 14. A deck with vref's code inputs set to 14 (the whole bench,
one op, `build/loopcm_dbg/run3.sp`, not kept) failed Newton's method, dynamic and true gmin
stepping and source stepping; ngspice left the last iterate, with vref at 0.519 V and vbg at
1.24 V. A transient op of 10 us (ngspice's default length) ended at the same vref, 0.519 V, with
tap 14 at 0.699 V: vref's decap (7 MIM of 1.82 pF) charges through the string and a tap mux whose
lvt PMOS pass about 0.72 V from a gate at 0, which at ss and -40 C gives a time constant of about
8 us. With 200 us (`optran 1 1 1 200n 200u 0`, `run7.sp`, 215 CPU-s for the op with the failed
stepping before it) vref read 0.721035 V against the tap's 0.721048 V, vbg 1.19904 V. The bench
sets that transient op as the last fallback; where Newton's method or the stepping converges it is
not used. In the bench runs below no transient op ran: at ss, -40 C the transients' operating
points converged by true gmin stepping (din then starts 150 mV under the lower threshold, not at
0.45 V as in the probe), and vref stood within 0.03 mV of its tap at every point
(`vref_op_err`).

## The codes found, against the trained lane

Runs of the bench on commit 45ebacd's cells (the comparator's fix of
docs/notes/loop-never-rising.md), each `signoff sim signoff/lane.toml loop` with the corner and
temperature named, `-j 1`, its own out folder:

| point | din high / low | middle | code (tap) | code 1 / 62 thresholds | trained lane | run |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.200 / 0.4986 V | 0.8493 V | 34 (0.8490 V) | 670.5 / 1027.8 mV | 40 | `build/loopcm_tt` (`--corner tt --at temp=27`) |
| ss, 105 C | 1.140 / 0.4327 V | 0.7864 V | 29 (0.7852 V) | 607.9 / 962.8 mV | 35 | `build/loopcm_ss2` (`--corner ss --at temp=105`) |
| ss, -40 C | 1.140 / 0.3036 V | 0.7218 V | 14 (0.7210 V) | 542.7 / 899.6 mV | (training fails) | `build/loopcm_sscold` (`--corner ss --at temp=-40`) |
| ff, 105 C | 1.260 / 0.5742 V | 0.9171 V | 39 (0.9150 V) | 736.9 / 1093.5 mV | 46 at ff, -40 C | `build/loopcm_ffhot2` (`--corner ff --at temp=105`) |

The trained codes are those of the CI run of commit 8236f9e (tt 40, ss 35, ff 46; the locked ff
corner is at -40 C, so the hot point has no trained code). The rule sits six codes under training
at tt and at ss. Two parts that the DC rule leaves out move the middle: the channel's own DC
resistance in series with the driver's 34 ohm, which lifts din's low level, and the eye's middle
at the sampling instant, where ISI and the DFE's taps shape the levels that training centres on.
The channel's DC resistance from the figures in its model's header (benches/channel/channel.spice:
pkg 60 ohm/m over 25 mm, board 24 ohm/m over 300 mm) is about 8.7 ohm; with it in series with the
driver, the same divider (the terminations below) and vref's string (a tap at VDDQ (154.667 + c) /
266.667) give code 42 at tt, 37 at ss, 47 at ff, 105 C and 20 at ss, -40 C: two codes over
training at tt and ss, where the rule as built is six under. That is arithmetic on the printed
levels, not a run; the bench keeps the rule as asked (driver, pad, ODT, calsw).

From the two levels, the termination (driver's side taken as 34 ohm): 47.8 ohm at tt, 55.6 ohm at
ss, 40.6 ohm at ff, 105 C, and 93.7 ohm at ss, -40 C. That last one is the ODT's enable PMOS
losing its drive cold (design review T4; signoff/pending, link-ss-cold): din's low level falls to
0.30 V, the middle to 0.72 V, and code 1 to 0.543 V, under the 0.60 to 1.10 V that the
architecture gives the comparator.

What moved against the reset code: at tt nothing (the rule gives 34); at ss code 1 from about
0.628 V to 0.608 V and code 62 from about 0.985 V to 0.963 V; at ss, -40 C by about 85 mV down
(code 1 from 0.628 V at code 34 to 0.543 V); at ff, 105 C about 24 mV up (code 62 at 1.094 V).

## Loop figures

Same runs (CPU: user time of the whole `signoff sim`, from `/usr/bin/time -v`; two runs side by
side on a loaded machine):

| point | failures | loop_ps (c1 late / early, c62 late / early) | sq_ps | xbar_ps | tree_ps | od_min late / early | CPU |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 0 | 477 (477 / 473, 458 / 465) | 219 | 118 | 142 | 8.30 / 8.53 mV | 588 s |
| ss, 105 C | 0 | 665 (665 / 659, 632 / 634) | 322 | 152 | 209 | 10.64 / 11.01 mV | 562 s |
| ss, -40 C | 26 | 886 (886 / 880, 886 / 881), set by failing decisions | not printed | | | 14.34 / 14.51 mV | 622 s |
| ff, 105 C | 0 | 385 (383 / 382, 377 / 385) | 168 | 98 | 117 | 0.42 / 0.73 mV | 607 s |
| ss, -40 C, vref code 34 (the bench before this change) | 0 | 798 (798 / 763, 782 / 721) | 493 | 154 | 210 | 13.66 / 13.83 mV | 829 s |

At tt the slow rising code-62 decision of docs/notes/loop-never-rising.md (406 ps from clock to q
on the cells before commit 45ebacd) is gone: the code-62 decisions take 188 to 193 ps, every
critical decision at most 219 ps (run `build/loopcm_tt`).

The rows critical_loop_cold and loop_failures_cold (ss, `at = {temp = [-40]}`) and
critical_loop_hot and loop_failures_hot (ff, `at = {temp = [105]}`) bring the loop bench to three
runs in a whole `signoff run` (ss, ss -40 C, ff 105 C), about 20 CPU-minutes more at the 10 a run
above. One run serves both rows of a point: a scratch configuration with one small deck and two
rows at the same `at` point ran the deck once (one run folder, one ngspice run). `signoff run
--only` takes groups, not rows, so the rows were run through `signoff sim` at the same points.
`signoff sim CONFIG loop --corner C` runs the bench at every `at` point of the rows as well, at a
corner that no loop row names (the sweep's ff_hot went on to ff_hot at -40 C and 105 C and was
stopped); `--at temp=T` gives one run.

## ss, -40 C: the rows critical_loop_cold and loop_failures_cold miss

At code 14 (code 1 at 0.543 V, code 62 at 0.900 V) 13 decisions of each run leave the bit sent.
The first is bit 8, phase 0's first falling decision at code 1 (din 19.8 mV under its threshold
20 ps before the edge; 20.3 mV at the source): d0 stays at 1.72 V through its hold window and the
bench found no clock to q for it (the selected slicer's q did not cross vdd/2 before the other
phase's clock). Bits 10, 11, 14, 15 and 17 (rising, code 1) and the falling 19, 20, 23, 24, 27,
28 and 29 follow on wrong histories: in the c62 section the selected code-62 slicer's q falls
203 to 212 ps after its clock and the crossbar's y 128 to 132 ps later, but d crosses vdd/2
376 to 553 ps after y, in the hold window, since the other phase's decision that steers the tree
is itself wrong or late. The parts are found for 4 of the 16 critical decisions of a run, so
sq_ps, xbar_ps and tree_ps are not printed. loop_ps, 886 ps, is set by failing decisions, about
the end of the judged window; of the decisions that held, the slowest took 680 ps (bit 30, the tail) and
648 to 652 ps (bit 6, a junction bit decided by another slicer with 40 mV or more).

With vref at the reset code 34 (code 1 at about 0.628 V) the same cells decide every bit at
ss, -40 C and read 798 ps, 48 ps over the 750: the comparator's clock to q 491 to 493 ps on the
falling code-1 decisions of phase 0 (bits 8 and 12), the crossbar 107 to 110 ps, the tree and
latch 121 to 176 ps (run `build/loopcm_sscold34`; the note's screening with an ideal 1.5 kohm
read 809 ps). On the worst decision (bit 12 of the late run) the parts are 493 + 107 + 176 ps to
d's 50 % crossing and 798 ps to 10 % of its rail, so the comparator's clock to q would have to
come down by about 50 ps there for the row at that code.

The same bench with vref's code forced (a scratch copy of the deck with one line added after the
code is found, run as bench loop28n through the scratch configuration; run
`build/loopcm_sscold28n`, 583 CPU-s): at code 28, code 1's threshold at 602.5 mV, the edge of the
comparator's covered range, 9 decisions fail (4 late, 5 early), loop_ps 886. The code-1
decisions are the slow ones: clock to q 617 to 676 ps on the falling ones (bits 8, 9, 12, 13),
463 to 536 ps on the rising ones, against 491 to 493 ps at code 34 (code 1 at about 0.628 V);
the code-62 decisions (0.959 V) take 210 to 252 ps. So 25 mV less common mode costs about 180 ps
of the comparator's time at ss, -40 C, and at 0.60 V the comparator alone takes most of the
cycle: the 0.60 V end of the range that the architecture gives it is not held cold. At code 20, the code that the rule would give with the
channel's 8.7 ohm (code 1 at 568.3 mV; run `build/loopcm_sscold20n`, 595 CPU-s), the same 26
decisions fail as at code 14.

Read from these runs, not probed further (no waveforms were kept): two faults meet at this point.
The termination cold (T4) puts the eye's middle at 0.72 V and code 1 at 0.54 V, under the
comparator's covered range; and the comparator is too slow at the low common mode cold even
inside that range (0.63 V: 798 ps, 0.60 V: 9 failures). Mending the ODT's enable switch
(link-ss-cold) alone would raise din's low level toward 0.43 V (the ss, 105 C termination of
56 ohm gives 0.4327 V), the middle toward 0.79 V and code 1 toward 0.61 V: between the code-28
and code-34 runs, which fail or miss by 48 ps. The comparator's time at 0.60 to 0.63 V at ss,
-40 C is the part that the row needs in any case; the cells are not changed here (other work
changes the comparator and the crossbar).

## The channel's DC resistance in the rule (commit 2b313d6)

The rule as first built (above) sat six codes under the trained lane at tt and ss. The channel
between the driver and the pad carries about 8.7 ohm at DC, which lifts din's low level; the
bench now puts that resistance in series with each static copy's driver, read from the channel
model's own pieces (benches/blocks/channel_dc.py: each piece's length times its line's Rdc per
metre in benches/channel/channel.spice's header, 8.70 ohm), and the offset bench uses the same
function. Runs on the cells of commit 45ebacd (`signoff sim signoff/lane.toml loop --corner C`,
`--at temp=105` for ff, each its own out folder; `--corner tt` and `--corner ss` also ran the
rows' temperatures, of which the extra tt points and ss at 105 C repeated or were stopped):

| point | din high / low | code (trained) | code 1 / 62 thresholds | failures | loop_ps (c1 late / early, c62 late / early) | sq / xbar / tree ps | od_min late / early | run |
|---|---|---|---|---|---|---|---|---|
| tt | 1.200 / 0.5666 V | 42 (40) | 706.5 / 1063.8 mV | 0 | 474 (465 / 464, 467 / 474) | 206 / 117 / 143 | 7.83 / 8.08 mV | `build/m_loop_tt` |
| ss | 1.140 / 0.4956 V | 37 (35) | 642.1 / 997.0 mV | 0 | 642 (642 / 638, 601 / 609) | 293 / 153 / 210 | 10.34 / 10.71 mV | `build/m_loop_ss` |
| ss, -40 C | 1.140 / 0.3647 V | 21 (training fails) | 572.6 / 929.5 mV | **26** | **886** (886 / 880, 886 / 881) | not printed | 14.14 / 14.32 mV | `build/m_loop_ss` (ss_temp_-40) |
| ff, 105 C | 1.260 / 0.6458 V | 47 (46 at ff, -40 C) | 774.7 / 1131.4 mV | 0 | 386 (381 / 380, 379 / 386) | 165 / 98 / 116 | -0.16 / 0.19 mV | `build/m_loop_ffhot` |

The rule now sits two codes over the trained lane at tt and ss (one over the ff corner's code,
which is trained at -40 C). At ff, 105 C code 62 decides at 1.131 V, over the 1.10 V end of the
range that the architecture gives the comparator, with no failed decision and 386 ps. At ss,
-40 C code 1 sits at 0.573 V, under that range, and the same 26 decisions fail as at codes 14 and
20: the termination cold (T4) and the comparator's time at the low common mode cold, as above.

## Runs

From the worktree's root, on commit 45ebacd's cells:
- `signoff sim signoff/lane.toml loop --corner tt --at temp=27 -j 1 --out build/loopcm_tt`
- `signoff sim signoff/lane.toml loop --corner ss --at temp=105 -j 1 --out build/loopcm_ss2`
- `signoff sim signoff/lane.toml loop --corner ss --at temp=-40 -j 1 --out build/loopcm_sscold`
- `signoff sim signoff/lane.toml loop --corner ff --at temp=105 -j 1 --out build/loopcm_ffhot2`
- `signoff sim build/loopcm_old/old.toml loop34 --corner ss --at temp=-40 -j 1 --out
  build/loopcm_sscold34`: the bench of commit 45ebacd (vref at code 34), through a scratch
  configuration that includes signoff/lane.toml and adds that deck as bench loop34 (not kept)
- `signoff sim build/loopcm_old/old.toml loop28n --corner ss --at temp=-40 -j 1 --out
  build/loopcm_sscold28n` and the same with loop20n and `build/loopcm_sscold20n`: today's deck with
  `let vcode = 28` (20) after the code is found (scratch decks, not kept)
- probes of the operating point at ss, -40 C: `build/loopcm_dbg/` (not kept)

The run folders are not committed.

## Since: the termination mended

With the termination cold redesigned (commit e7065ba, docs/notes/odt-switch-cold.md: 55.8 ohm at
ss, -40 C) din's low level at ss, -40 C is 0.495 V, the rule gives vref code 37 and code 1 decides
at 0.641 V: 740 ps and 0 failed decisions (comparator 432, crossbar 154, tree 210 ps), on the
bench of commit 6dd3551, which also checks the thresholds at its operating point (run
build/loop_ss, docs/notes/loop-op-thresholds.md). The rows critical_loop_cold and
loop_failures_cold are met there, with 10 ps to spare.

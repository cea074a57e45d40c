# loop: one reference for both phases gave phase 1's code-62 slicer 8 mV, not 20

## What failed

The loop bench (`benches/blocks/loop_slicers.sp` as in commit 11f75f3, `signoff sim
signoff/lane.toml loop --corner C`) took bit 21, phase 1's first rising decision at code 62, as
a 0 at tt, ss and ff in both runs (late and early clk1), and the wrong history then carried 6
failures a run (12 in all). Phase 0's decision right after it, on the same code, passed.

## Cause (the bench's)

A probe copy of that deck (the early run alone at ss, to 24.5 ns, with din, the source ahead of
the pin, both code-62 DAC nodes and the comparators' inner nodes written out; not kept) showed
that the slicer was never given 20 mV, from the din step to the edge:

- din had settled: from 300 ps before clk1's 50 % crossing to 20 ps before it, din stood within
  1.3 mV of its source (1.0030 V); the step was not still running through the pad and calsw.
- The reference was wrong. It was the mean of the two phases' code-62 DAC nodes (xs01.th, phase
  0, and xs11.th, phase 1), through a 3 ns average. Each DAC node is moved by its own slicer's
  kickback, and the two stood 24 mV apart at bit 21 (xs11.th 0.9962 V, xs01.th 0.9719 V at the
  edge). Read every 2 ns over the run they differed by 1.4 to 24.6 mV, following the pattern
  within a few ns. din = mean + 20 mV was therefore 7.4 to 8.6 mV above phase 1's threshold over
  the last 300 ps before its edge, and 31.5 to 32.4 mV above phase 0's: phase 1 failed, phase 0
  passed.
- After the edge din fell by a further 21 mV within 40 ps (the phase-1 comparators' own
  evaluation kicking din through the pin, pad and series gate) and xs11.th by 2.5 mV; with
  7.5 mV to start from, din - th went to -11 mV while fn and fp fell, and the first stage
  integrated the wrong sign (fn 1.522 V against fp 1.496 V at +50 ps).

The comparator was not shown faulty: with the reference below, the same cells take every
critical decision at ss.

## Fix (the bench)

din's 20 mV are set against the deciding slicer's own DAC node as it is at that slicer's clock
edge. Each of the four critical nodes (codes 1 and 62, each phase) feeds a track-and-hold on its
own slicer's clock (an ideal switch and 10 fF): it tracks while that clock is below 15 % of vdd
(the precharge) and holds from there through the evaluation. din's source is the held node of
the bit's phase and section plus the plan's offset, so it follows the threshold up to the edge
and stands still during the evaluation: the kick of the evaluation on th and din is not
followed. The slow start from the operating point (rl0 / rh0 until 1 ns, moved over by 2 ns) is
kept. The deck logs each critical decision's overdrive 20 ps before its clock's 50 % crossing on
din and at the source (ahead of the pin), and the smallest of each run.

## What the runs show

See docs/blocks.md (Decision path) for the figures of each corner and the commit they were run
on. At ss (deck of commit 15bbaf1): 0 failures, loop_ps 651 (c1 651 / 645, c62 633 / 638 late
/ early).

The overdrive read on din 20 ps before the edge is 20 +- 10 mV, not 20: on the phase whose edge
comes 81 ps after the other's falling edge (phase 1 in the late run, phase 0 in the early run),
the other phase's precharge lifts din by about 9 to 10 mV with its peak near this phase's edge
(the same probe of the old deck at ss, bit 22, phase 0, early run: din 9.3 mV over its source 20 ps before clk0's edge, 10.4 mV at
-10 ps, back to 0.7 mV at +20 ps and -11 mV at +50 ps, the evaluation's own kick). So the
falling decisions there read about 10 mV and the rising ones about 29 mV on din
(od_min 10.1 mV late, 10.4 mV early at ss). That kick is the receiver's own, on the shared din
of the lane, and the bench keeps it: the bench's 20 mV are at the source, and all those
decisions pass.

## Left open

- At the source the overdrive reads 19.90 to 19.94 mV on the rising critical decisions and 20.05
  to 20.09 mV on the falling ones at tt (20 ps before the edge; smallest 19.87 mV at ff): source - th sits about 0.07 mV
  low on every decision, th moving up by that much near the edge against the held or lagging
  reference (which of the two has not been separated). The rising decisions are therefore about
  0.1 mV short of the 20 mV asked; not corrected in this deck (a guard of 0.1 mV on the offsets
  would cover it, with a rerun at each corner).

- At tt (deck of commit c8f3fa1) no decision fails, but the rising decisions at code 62 of the
  phase whose evaluation meets the other phase's precharge 81 ps after its edge (bits 22 and 26
  in the late run, 21 and 25 in the early run) take 427 to 507 ps from clock to q, against 155
  to 172 ps for the other critical decisions, with 19.9 mV at the source; loop_ps is 787 at tt.
  At ss the same decisions take 250 to 256 ps against 196 to 215, at ff 425 to 451 against
  121 to 148 (loop_ps 655 at ff). That is the comparator's (its
  20 mV were there at the edge), at the high common mode of code 62 (1.03 V at tt); not
  separated further here.

- The DAC nodes move by up to about 25 mV with the decision history within a few ns (the
  slicers' kickback on 0.5 pF): a pattern-dependent threshold in the lane, which the training
  finds only as an average. Not separated further here.
- The other phase's precharge kick on din (about 10 mV at ss, 81 ps displacement) lands on the
  sampling edge: a candidate for the comparator's rework (slower precharge edge, or a din
  buffer), not measured against the margin here.

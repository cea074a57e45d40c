# loop: 20 mV against the threshold at the operating point was 9 mV in operation

## What failed

The first loop bench with real slicers (`benches/blocks/loop_slicers.sp` as in commit bfe7576,
`signoff sim signoff/lane.toml loop --corner ss`) set din to the threshold of code 1 or 62 read
at the operating point (v(xs00.th), v(xs01.th)) plus or minus 20 mV. With clk1 81 ps early, the
first critical decision of the code-62 section (bit 21, phase 1, a 1 on slicer 1) was taken as
a 0, and the wrong history then carried the error on: failures = 6 (bits 21, 23, 24, 27, 28,
29), loop_c62_early_ps 873 (read on the decisions after the error). The late run and the code-1
section passed: loop_ps 648 (c1, late), 657 (c1, early), 642 (c62, late).

## Cause

A probe copy of that deck (the early run alone, din, clk0, clk1 and the slicer's th, outp and
outn written out; not kept) showed, for bit 21:

- din - th was +9 mV, not +20 mV, 100 ps before the clk1 edge: the slicers' kickback had moved
  the code-62 DAC node (0.5 pF on the ladder's megohms, settling in microseconds) by about
  11 mV since the operating point, within 30 ns of the run; it had not reached its steady
  value. Bit 19 (planned -20 mV) read -31 mV the same way.
- At the clk1 edge the slicers' own kickback took din - th to -10 mV within 25 ps, and phase 0's
  precharge (clk0 falling 71 ps after clk1 rose, with clk1 81 ps early) held it near -7 mV
  until about 100 ps after the edge; the comparator's first stage integrated a negative input
  and outp fell. In the late run phase 0's precharge comes 160 ps before clk1's edge.

So the bench's 20 mV was about 9 mV where the comparator operated, and with clk1 early that was
not enough against the kickback of both phases.

## Fix (the bench)

The 20 mV is now taken against the threshold as it operates: each section's reference is the
mean of its two critical slicers' th nodes (phase 0 and phase 1, same code) through a 3 ns
average (a behavioural buffer and RC in the bench), which follows the slow drift and not the
kick within a cycle. The training logic finds the trip points in operation the same way (the
scan), so this is the input that a trained slicer sees.

## What it leaves open (not fixed)

With the fix (deck of commit b7dfcb4, `signoff sim signoff/lane.toml loop --corner ss`) the same
decision fails in both runs: bit 21, the first rising decision of phase 1's slicer at code 62
after the code-1 section, is taken as a 0 (failures = 12: 6 a run, bit 21 and the decisions
after it that the wrong history carries). The bench reads din - th of the selected slicer 20 ps
before its clock's 50 % crossing: 16.6 mV (late run) and 8.1 mV (early run) on bit 21, against
19.1 to 23.3 mV on the other critical decisions of the late run; the 3 ns reference drifted by
-1.7 mV at code 62 over the run. Phase 0's decision on the same slicer code (bit 22) passes in
both runs. So the failure is the phase-1 comparator's at code 62 (about 0.99 V of common mode
at ss), with the other phase's precharge edge near its own sampling edge (complementary clocks:
clk0 falls where clk1 rises, displaced here by 81 ps plus the 7 to 8 ps nominal phase error
either way); which part (first-toggle memory, the kickback of phase 0's precharge, the DAC
node's kick) has not been separated. The code-1 section passes at ss in both runs (loop_c1_ps
658). At tt and ff (same deck) the same bit fails in both runs the same way (12 failures each;
overdrive read on bit 21: 16.4 and 5.5 mV at tt, 15.2 and 2.3 mV at ff, late and early). The comparator is being reworked in another branch; the bench is the check for it.

## Resolved

The open failure was the bench's: the reference common to both phases was 24 mV off phase 1's
code-62 node at bit 21, so that slicer had about 8 mV. The reference is now each deciding
slicer's own node, held at its clock edge (docs/notes/loop-threshold-per-phase.md).

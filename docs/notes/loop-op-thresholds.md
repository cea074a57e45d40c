# loop: thresholds at the operating point, drift at one phase, the overdrive's guard

## What was missing

The loop bench (`benches/blocks/loop_slicers.sp`, written by `benches/blocks/gen_loop.py
slicers`) checked vref at each transient's operating point against its tap and voided the loop
figures over 1 mV, but did not check the thresholds (the design review, V5). On the bench before
the eye's middle was set, the ss -40 C operating point put code 1's threshold at 503.7 mV with
vlo at 0.603 V, and the run printed figures (build/sa4_base, docs/notes/strongarm-attempts.md).
Its end-of-run drift lines read each threshold at the last time step, whatever the phase of the
clock there, so they printed a DAC node's kickback dip, not its drift. And the 20 mV overdrive
carried a 0.1 mV guard read before the comparator's fix, which the fix's screening showed short
(od_src_min 19.65 to 19.98 mV, docs/notes/loop-never-rising.md).

## The check of the thresholds (V5)

At each transient's operating point the bench now reads all eight thresholds (codes 1, 62, 21
and 42 in each phase) against their codes' taps. The tap is the ideal DAC's value of the code
about the vref there, vref + (code - 31.5) x 5.86 mV: dacref sets vhi = vref + 32.5 LSB and vlo =
vref - 31.5 LSB and the ladder gives vlo + (vhi - vlo) code / 64, at the nominal LSB. A threshold
more than half a step (2.93 mV) off its tap voids the run: the log names the slicer, its phase
and code, and the run prints neither the failure count nor the loop figures nor the parts
(`loop_op_void` counts the checks that failed, vref's included, over both runs).

Why the ideal value about vref rather than the ladder's own tap (vlo + (vhi - vlo) code / 64
from the vhi and vlo there): the bench's figures are claimed for codes 1 and 62 about the vref
at the eye's middle, that is for thresholds at vref + (code - 31.5) LSB. A check against the
ladder's own rails passes a run whose rails stand off vref (an operating point that left dacref's
amplifiers or the bandgap short of their solution), whose thresholds are then not the codes
named. The ideal value holds the whole chain, bandgap, dacref and ladder, to the codes; what it
also takes in is the DAC's own full-scale and centring error, which the dac bench holds within
1% and 1 mV (the architecture's "Threshold DAC"), about 2 mV at code 1 or 62 at those limits, within the
half step. The ladder's own tap is logged beside it.

What the check reads (bench of this change before the guard below, cells of commit e7d0168,
runs below): the worst threshold 1.45 mV off its tap at ss (code 1 +1.45, code 62 -1.11 mV: the
full scale at ss, -0.7% in the dac bench), 0.32 mV at ss -40 C, 0.60 mV at ff 105 C, 0.25 mV at
ff -40 C; against the ladder's own tap within 0.1 mV everywhere. A scratch copy of the deck with
the limit set to 0.1 mV and an 8 ns transient (build/v5chk, run at ss through a scratch
configuration; not kept) voided both runs, named all sixteen thresholds and printed
`loop_op_void = 16` with no failure count and no loop figures.

Where a missed measure (loop_missed, R12) left the loop figures out before, the failure count
was still printed; it is now left out as well, so that the loop_failures rows cannot pass on a
run whose decisions were not all judged.

## Drift at one phase

Each threshold is now read 20 ps before its own clock's 50 % crossing (the instant at which the
overdrive is read) at that clock's first edge and at its last edge of the run; the drift is the
difference, logged for each of the eight slicers with the first reading's distance from the
operating point, and the largest is printed as `th_drift_<run>_mv`. A clock with fewer than two
edges counts as a missed measure.

Read on the runs below: the drift over the run is within 1 mV at ss and ss -40 C and within
2.1 mV at ff (phase 0 up, phase 1 down). At clk1's first edge phase 1's thresholds already stand
7 to 20 mV over their operating point (9.5 to 14.9 mV at ss, 7.2 to 13.4 at ss -40 C, 14.7 to
20.4 at ff 105 C, code 62 the largest), phase 0's within 2.7 mV at clk0's first; not probed
further (the bench takes the overdrive against each node as it operates, through the
track-and-hold, so the input is 20 mV against the threshold wherever it stands).

## The overdrive's guard

The source's overdrive of a critical decision (od_src_min: the source less the deciding slicer's
threshold 20 ps before its clock's 50 % crossing) with the 0.1 mV guard (VOD 20.1 mV), on the
bench of this change before the guard, cells of commit e7d0168:

| point | od_src_min late / early | run |
|---|---|---|
| ss, 105 C | 19.981 / 19.975 mV | `build/v5_ss` (ss) |
| ss, -40 C | 19.911 / 19.899 mV | `build/v5_ss` (ss_temp_-40) |
| ff, 105 C | 19.888 / 19.750 mV | `build/v5_ffhot` |
| ff, -40 C | 19.755 / 19.773 mV | `build/v5_ff` (ff; stopped in its repeat at ff_temp_-40) |

The track-and-hold holds the reference from 15 % of its clock's rise, and the node moves on by
up to 0.35 mV by the time the overdrive is read. The guard is now 0.5 mV (VOD 20.5 mV): the
largest shortfall and 0.15 mV to spare. With it the source's overdrive reads 20.15 to 20.38 mV
at the four points (below).

## The loop with these checks, on today's cells

The bench of commit 6dd3551 (this change with the guard) on the cells of commit e7065ba, whose
termination holds 55.8 ohm at ss -40 C (docs/notes/odt-switch-cold.md):
`signoff sim signoff/lane.toml loop --corner ss -j 2 --out build/loop_ss` (ss at 105 C, and the
rows' points ss at -40 C and ss at 105 C again) and `signoff sim signoff/lane.toml loop --corner
ff -j 1 --out build/loop_ff` (ff at -40 C, the corner's own, twice, and ff at 105 C). Every
operating point passed both checks (loop_op_void 0) and no measure missed.

| point | din high / low | vref code | code 1 / 62 at the operating point | worst threshold off its tap | failures | loop_ps (c1 late / early, c62 late / early) | sq / xbar / tree ps | od_src_min late / early | drift (largest) | run |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 105 C | 1.140 / 0.4945 V | 37 | 642.1 / 997.0 mV | +1.45 mV | 0 | 641 (641 / 637, 601 / 609) | 292 / 153 / 210 | 20.38 / 20.38 mV | +0.96 mV | `build/loop_ss` (ss) |
| ss, -40 C | 1.140 / 0.4948 V | 37 | 640.9 / 997.8 mV | +0.32 mV | 0 | 740 (740 / 721, 721 / 719) | 432 / 154 / 210 | 20.31 / 20.30 mV | +0.90 mV | `build/loop_ss` (ss_temp_-40) |
| ff, -40 C | 1.260 / 0.6436 V | 47 | 774.4 / 1131.4 mV | +0.25 mV | 0 | 352 (342 / 342, 352 / 351) | 153 / 92 / 107 | 20.15 / 20.17 mV | +2.01 mV | `build/loop_ff` (ff) |
| ff, 105 C | 1.260 / 0.6337 V | 46 | 770.0 / 1126.7 mV | +0.60 mV | 0 | 385 (381 / 380, 379 / 385) | 165 / 98 / 116 | 20.29 / 20.15 mV | +2.10 mV | `build/loop_ff` (ff_temp_105) |

(The repeats, ss_temp_105 in build/loop_ss and ff_temp_-40 in build/loop_ff, read the same
figures.) The rows critical_loop_cold and loop_failures_cold are met at ss -40 C: 740 ps against
750, 0 failed decisions, where the cells before the termination's redesign read 886 ps and 26
failures at vref code 21 (run build/m_loop_ss, docs/notes/loop-vref-eye-middle.md). With din's
low level at 0.495 V cold as hot, the rule gives code 37 at both temperatures, and code 1 decides
at 0.641 V, inside the comparator's 0.60 to 1.10 V. The slow part cold is the comparator: 432 ps
from clock to q on the critical decisions against 292 ps at ss, 105 C; the crossbar and the tree
do not move with temperature (154 against 153, 210 against 210 ps). 10 ps are left at ss -40 C.
At ff 105 C code 62 decides at 1.127 V, over the comparator's 1.10 V, with no failed decision;
od_min there, din less th on the pin side, reads 0.32 and 0.66 mV (the other phase's precharge
lift, docs/notes/loop-never-rising.md).

CPU (user, `/usr/bin/time`, the three runs of each command): 1446 s for build/loop_ss (two runs
side by side, 791 s of wall time), 1288 s for build/loop_ff (one at a time).

## The twelve crossed points

The sweep's loop runs: one `signoff sim sweep/pvt.toml loop --corner P --at temp=T` a point by
sweep/run.sh, records in sweep/runs/P.loop.log, table in sweep/results.md. The records now are the
final sweep's, on commit 79cabab (the merged cells: the bandgap of commit b82f8ff, vref's
transmission gates; `KEEP=1 JOBS=8 bash sweep/run.sh`). Every operating point passed both checks
and no measure missed; every point meets the loop rows:

| point | vref code | code 1 / 62 (mV) | worst off its tap | failures | loop_ps (c1 late / early, c62 late / early) | sq / xbar / tree ps | od_src_min | by hand before (docs/notes/loop-never-rising.md) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 37 | 641.3 / 997.5 | 0.63 mV | 0 | 739 (739 / 721, 719 / 717) | 430 / 153 / 210 | 20.30 mV | 809 (code 34) |
| ss_cold_vqhi | 38 | 732.3 / 1088.5 | 0.65 | 0 | 688 (612 / 608, 672 / 688) | 317 / 154 / 210 | 20.35 | 679 |
| ss_hot_vqhi | 37 | 727.8 / 1083.7 | 0.93 | 0 | 613 (607 / 606, 613 / 613) | 250 / 153 / 208 | 20.39 | 617 |
| ff_hot | 46 | 769.1 / 1127.6 | 0.73 | 0 | 385 (381 / 380, 379 / 385) | 165 / 98 / 116 | 20.15 | 386 |
| ff_hot_lowv | 45 | 674.6 / 1033.0 | 0.67 | 0 | 441 (441 / 439, 437 / 438) | 201 / 110 / 132 | 20.21 | 454 |
| ff_hot_lowv_vqhi | 46 | 769.2 / 1127.5 | 0.63 | 0 | 451 (433 / 428, 439 / 451) | 193 / 110 / 131 | 20.21 | 443 |
| ff_cold_vqlo | 46 | 679.6 / 1036.3 | 0.46 | 0 | 357 (357 / 357, 343 / 342) | 165 / 93 / 107 | 20.16 | not run |
| tt_lowv_vqhi | 42 | 750.7 / 1108.0 | 0.21 | 0 | 523 (495 / 494, 523 / 523) | 225 / 127 / 159 | 20.30 | 516 |
| ss_rclow | 45 | 674.0 / 1033.5 | 1.18 | 0 | 626 (626 / 623, 598 / 602) | 276 / 153 / 209 | 20.29 | not run |
| ff_rchigh | 38 | 732.5 / 1088.3 | 0.92 | 0 | 354 (345 / 348, 354 / 352) | 156 / 92 / 106 | 20.28 | not run |
| sf_hot | 36 | 638.0 / 992.4 | 1.70 | 0 | 511 (511 / 509, 505 / 502) | 225 / 130 / 156 | 20.32 | 512 |
| fs_cold | 47 | 774.1 / 1131.6 | 0.02 | 0 | 428 (419 / 415, 422 / 428) | 183 / 104 / 136 | 20.21 | not run |

(od_src_min the smaller of the two runs.) The sweep before, on commit 65e7931 (the cells before
the bandgap's mend and vref's transmission gates), gave the same vref codes and failures and
loop_ps within 1 ps but ss_cold_vqhi's 697 ps; its ss_cold and ff_hot repeated the locked
configuration's runs above figure for figure. The largest threshold off its tap is sf_hot's
1.70 mV, 1.2 mV inside the half step (2.05 mV on commit 65e7931, where the bandgap missed its row
bgr_vbg there, -1.006%; -0.81% since its mend, docs/notes/bgr-vbg-hot.md). Code 62 decides over the
comparator's 1.10 V at ff_hot, ff_hot_lowv_vqhi, fs_cold (1.128 to 1.132 V) and tt_lowv_vqhi
(1.108 V), with no failed decision.

The figures by hand in the last column were decks that signoff wrote, moved to each point by a
scratch script, with vref at the reset code 34 and an ideal 1.5 kohm (the pending row
loop-byhand-supplies doubted their supplies); they are replaced, not confirmed, by these runs,
which differ from them in vref's code, the drawn resistor and the termination: within 13 ps of
them where both exist, except ss_cold (739 against 809 ps at code 34).

A first sweep on commit 6dd3551 was discarded, unread beyond its first records, for its records'
empty sections of the run's own figures (the sweep/run.sh fault mended in commit 65e7931).

CPU: 248 to 471 s a point in the final sweep (sweep/results.md), on a machine shared with the
sweep's other runs.

## Runs

From the worktree's root, on commit 6dd3551: `build/loop_ss` and `build/loop_ff` above; on commit
79cabab the final sweep above (run folders build/sweep/P.loop, records sweep/runs/P.loop.log).

On commit e7d0168 with this change before the guard (VOD 20.1 mV):
- `signoff sim signoff/lane.toml loop --corner ss -j 2 --out build/v5_ss` (ss, ss_temp_-40 and
  ss_temp_105, a repeat of ss)
- `signoff sim signoff/lane.toml loop --corner ff -j 1 --out build/v5_ff` (ff at -40 C; stopped
  in ff_temp_-40, its repeat)
- `signoff sim signoff/lane.toml loop --corner ff --at temp=105 -j 1 --out build/v5_ffhot`
- `signoff sim build/v5chk/chk.toml loopchk --corner ss -j 1 --out build/v5chk/run` (the scratch
  check above)

The run folders are not committed.

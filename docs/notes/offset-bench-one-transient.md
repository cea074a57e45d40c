# offset bench: one transient for the whole run was 4 to 5 times faster, but its decisions were wrong

**Tried.** A version of the offset bench (commit 07f6bab, benches/blocks/gen_offset.py there) ran
the whole run as one transient from one operating point, paused by the control script
(`stop when v(mark) > 0`, mark = time - v(tz)) to read decisions and change sources. In place of
each operating point, the clocks stayed low for 20 us at the new codes (the ladders settle; about
1.6 CPU-s for 40 us). The clock pulses and the drive's level changes were fixed in the deck
(PWL sources); the script changed levels only. The staircases were set cycle by cycle, the four
slicers of each phase on their own level (din moved twice a period), ending when a phase's four
slicers had flipped; each window began with one warm-up cycle whose decisions were not used.

**Seen.** CPU of a run (`/usr/bin/time -v` around `signoff sim signoff/lane.toml BENCH --corner C
-j 1`, user time divided by the runs; load average 8 to 17 on 8 cores):

| corner | first version (commit 6e85a7b deck) | one transient |
|---|---|---|
| tt, samples 1 and 2 | 2600 s for two runs (1300 s a run), a copy with CPU prints (offset_prof) | 670 s for two runs (335 s a run) |
| ss, no mismatch | 920 s (offset_prof, `--samples 0`) | 198 s |
| ff, no mismatch | not run | 266 s |

The tt runs were of the version before the last change (each phase's drive offset learnt from
its own readings, not the other phase's; the calibration is the same in both); ss and ff of the
committed one. Its figures did not agree with the first version's on the same samples:

| | first version | one transient |
|---|---|---|
| tt sample 1, calibration codes | 28 30 29 30 31 29 32 29 | 30 29 30 29 29 30 34 30 |
| tt sample 1, residual / before (mV) | 11.47 / 17.40 | 25.53 / 31.66 |
| tt sample 2, calibration codes | 32 31 32 32 32 32 31 31 | 32 30 32 32 36 36 27 27 |
| tt sample 2, residual / before (mV) | 12.69 / 11.52 | 38.41 / 40.57 |
| ss, no mismatch, calibration codes | 31 for all eight; residual 8.64 (8.64 / 5.97 / 0.93 at codes 1 / 31 / 62), before 3.04 mV | 31 for all eight; residual 12.70 (9.98 / 12.70 / 10.87), before 9.77 mV |
| ff, no mismatch, calibration codes | not run (31 for all eight before dacref was in transistors) | 30 on phase 0, 27 on phase 1; residual 16.87 (16.87 / 14.47 / 14.67), before 11.90 mV |

Two copies of the decks, calibration only, at tt:
- the first version with a largest step of 10 ps instead of 20 ps (offset_t2): the same codes as
  with 20 ps on both samples (28 30 29 30 31 29 32 29 and 32 31 32 32 32 32 31 31).
- the one-transient version with a time point at least every 20 ps in the trials' windows gave
  26 28 29 31 27 27 36 27 on sample 1; with four cycles a trial (the fourth decision read) it
  gave 31 31 31 31 30 29 33 31 on sample 1 and 32 29 32 34 32 32 31 30 on sample 2.

In the one-transient version the first decisions after the clocks start are wrong for several
cycles: at ss without mismatch, threshold code 31, the four phase-1 slicers decided 1 in the
first three cycles at din 0.7828 to 0.7880 V (about 15 mV below their prediction) and 0 in the
fourth at 0.7864 V; at tt (sample 1, code 31, fine window) slicer 0 decided, in cycles 6 to 11,
1 at din 0.83221 V, 0 at 0.83486, 0 at 0.83344, 1 at 0.83400, 0 at 0.83356 and 0 at 0.83226 V
(that version aimed each level with an offset learnt from the other phase's reading).

**Cause (as far as it was followed).** The state that a window starts from is not the one that an
operating point gives. A likely reason, not checked node by node: after 20 us with the clocks
low, nodes that only leakage moves (in the comparator, the latch's supply node and the tail node)
still hold what the last evaluation left, where at an operating point they sit at their leakage
levels. The first version's trials start
from the operating point and read the second decision, which was right there
(docs/notes/offset-first-decision.md); after the long clock-off the decisions stay wrong for
several cycles, by different amounts on the two phases, and a longer warm-up (four cycles) did
not bring the codes back to the first version's. The calibration codes of the one-transient
version also moved with the time step (tick or not), the first version's did not (10 ps against
20 ps, both samples). Which node carries it was not found.

**Fix taken.** The one-transient version was not kept: the offset bench is the first version
again (commit 6e85a7b's generator and deck), run by hand as offset_design; its rows stay pending.
What the attempt showed about ngspice is in docs/notes/offset-bench-cpu.md.

**Open.** A faster bench that keeps the first version's starting state: each window from its own
operating point (the calibration's six and one or two a threshold code, against 19 now) with the
operating point's gmin stepping avoided (node sets of the references, benches/nodeset.sh, or a
cause of the non-convergence: docs/notes/dacref-dc-sweep.md), since the operating points take
about 580 of the 1300 CPU-s of a run at tt.

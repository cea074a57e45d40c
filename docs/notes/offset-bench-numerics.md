# offset bench: the calibration's decisions move with the time step and the starting state

**Seen.** The calibration's six trials (two clock cycles each, the second decision read) were run
for the same mismatch sample (tt, sample 1, `signoff sim ... --samples 2`) in three ways:

| how the trials ran | calibration codes, slicers 0..7 |
|---|---|
| each trial a transient from its own operating point, largest step 20 ps (the bench of commit 6e85a7b, run as a copy with CPU prints, offset_prof) | 28 30 29 30 31 29 32 29 |
| one transient, each trial after 20 us with the clocks off, time step set by ngspice's truncation error and the clock and drive corners (the bench of this commit) | 30 29 30 29 29 30 34 30 |
| as the row above, with a time point at least every 20 ps in the trials' windows (a copy of the deck with a zero-volt PWL tick source, offset_t) | 26 28 29 31 27 27 36 27 |

Sample 2 gave 32 31 32 32 32 32 31 31 (first way) and 32 30 32 32 36 36 27 27 (second way).
Without mismatch at ss the second way gives 31 for all eight, as the first way did before dacref
and bgr were put in transistors (docs/notes/offset-residual.md).

The first four trials (codes 32, then 16 or 48, then 8 and 4 steps away) agree in all three ways;
the trials within about two codes of the trip (bit 2 and bit 1) decide differently. In the
second way, at threshold code 31 of sample 1 (fine window, trace lines of the run), slicer 0
decided, in cycles 6 to 11, 1 at din 0.83221 V, 0 at 0.83486, 0 at 0.83344, 1 at 0.83400, 0 at
0.83356 and 0 at 0.83226 V: not monotonic in din over 2.6 mV (that version aimed each level with an
offset learnt from the other phase's reading, so din moved although the target stood still).

**Cause (as far as it was followed).** The decision near the trip depends, by several mV, on
things that a trip point should not depend on: how ngspice steps through the clocked windows
(20 ps tick or not), and the state that a trial starts from (an operating point, where the
comparator's clocked nodes sit at their leakage levels, against the precharged state after
20 us with the clocks low). The kickback that each decision leaves on th (0.5 pF on the ladder,
about 0.5 us) and, in calibration, on vref (docs/notes/offset-bench-drift.md) carries one
cycle's numerical error into the next. Not yet done: the same trials at tighter tolerances
(reltol 1e-5 and a 5 ps largest step) to find which of the three ways converges, and a copy of
the first way with a 10 ps largest step (started, offset_t2; its result is in the report of this
branch's session if it finished).

**What follows.** The offset rows' figures (residual_mv, before_mv) carry an error of the bench
of a few mV, up to about 2 codes (12 mV) in a calibration code, before any question of speed:
neither the old bench's figures nor the new bench's are to be taken to better than that until
the tolerance study above is done. The new bench (benches/blocks/gen_offset.py) stays a design
bench, run by hand as offset_design, and the rows stay pending.

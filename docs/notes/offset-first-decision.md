# offset bench: the first decision after the operating point is wrong on phase 0

**Seen.** In the first version of the offset bench (benches/blocks/offset.sp, written by
benches/blocks/gen_offset.py), each calibration trial was one decision a slicer, read from q
after the first clock edge of a transient that starts at the operating point. Without mismatch
at tt (`signoff sim signoff/lane.toml offset --corner tt --samples 0`) the calibration found
code 29 for the four slicers on clk0 and 31 for the four on clk1, where the operating trips at the
calibration's common mode came out within 0.6 and 1.2 mV of the ideal thresholds (before_sS):
phase 0's calibration was about two LSB (12 mV) off. A copy of the deck with every slicer at
code 30 in calibration, run over four cycles, showed why: at phase 0's first edge din was 0.8490 V
and th 0.8402 V (8.8 mV above it) and q stayed 0; phase 1's first decision, half a period later,
and every later decision of both phases were right.

**Cause.** The operating point is not a state that the clocked comparator passes through: with
clk low for ever, its internal nodes (the tail node, the latch's supply) sit where leakage puts
them, not where the last precharge left them, and the first evaluation starts from there. Phase 1
evaluates after phase 0's first evaluation has already moved din and vref. (Not taken further:
which node carries it.)

**Fix.** Each calibration trial runs two clock cycles and reads each slicer's second decision
(one settling cycle). The staircases of the operating measure begin with a warm-up
level below every trip, so their first decision is never used.

**Open.** The same run showed that the first cycles also move the high-impedance nodes once:
in calibration vref (12.7 pF on about 50 kohm) fell 3.5 mV and th (0.5 pF on the ladder's
1 Mohm) 2.5 mV after the first edge, and they stay there for the whole short transient; in a
long run both relax back towards their DC levels (time constants of about 0.6 and 0.5 us), so
the bench's trips (like those of the slicer_decision bench and the lane's windows, which are also
short against 0.5 us) are taken before that relaxation. The bench does not correct for it.

**Checked again** (docs/notes/offset-bench-cut3.md). With the bench of commit 56a66c9 reading both
decisions of every calibration trial (edges 0 and 1 of each phase, at the same din) over the six
trials of ss samples 1 to 4, ff samples 1 to 3 and tt samples 1 and 2: phase 0's first decision
was 0 where its second was 1 in 38 of 216 trial decisions, phase 1's in 4 of 216, never the other
way. A calibration that read the first decisions (one cycle a trial) gave other codes in tt
sample 2 and ff sample 3. The second decision stays the one read.

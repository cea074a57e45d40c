# strongarm: StrongARM attempts 2 and 3 at a 30 fF input limit miss 270 ps; the double-tail stays

**What was asked.** The specification names StrongARM slicers; the comparator is a two-stage
(double-tail) one. The design review (faults "The comparator is not a StrongARM", L3, and "A 30 fF
StrongARM may still miss the loop", M2) raised the input limit to 30 fF and asked for two more
attempts at a true StrongARM (one stage: input pair, cross-coupled latch, precharge), judged first
by the architecture's critical-loop budget ("Budgets"): 20 mV at a 0.61 V common mode at ss
resolved through the srlatch, clk 50% to q 50% (tq), in at most 270 ps; then at 0.84 and 1.07 V,
input capacitance at most 30 fF, offset sigma at most 8 mV, kickback and energy. Attempt 1 (lvt
NMOS pair of 9 um under the old 15 fF limit: 528 ps to the output at 0.61 V at ss) is in
strongarm-low-common-mode.md.

**Runs.** Each attempt is a subcircuit of its own in `benches/blocks/strongarm_attempts/`, with the
reasons for its sizes beside the devices, measured by the strongarm bench's own lines
(`benches/blocks/strongarm_nwide.sp`, `strongarm_pmos.sp`, generated from `strongarm.sp` by
`benches/blocks/gen_strongarm_variants.py`). Figures below are from `signoff sim signoff/lane.toml
BENCH --corner C --out build/signoff/sim_BENCH_C` for BENCH strongarm_nwide, strongarm_pmos and
strongarm (the double-tail, for reference) at C = ss, tt, ff, and the offsets from `--corner tt
--samples 20` on the same benches (attempt 3 with `-j 1`). The single-corner runs and attempt 2's
20 samples were run on commit e177ef9, attempt 3's 20 samples on commit 786ff64 (the double-tail's
cell and bench are those of d17809d in both); the two differ in the benches only in the message for
a missing decision (below), which none of the earlier runs met. The sizes were chosen by a sweep on
the bench's timing part at ss (scratch decks, not kept); the figures of that sweep quoted in the
netlists' comments are marked 'sweep'.

| figure (ss / tt / ff) | attempt 2, strongarm_nwide | attempt 3, strongarm_pmos | double-tail (cells/strongarm.spice) |
|---|---|---|---|
| tq at 0.61 V, ps (270 at ss) | **408.8** / 330.2 / 243.2 | **386.8** / 303.5 / 239.3 | **279.9** / 225.7 / 173.4 |
| tq at 0.84 V, ps | 204.0 / 157.3 / 122.1 | 397.5 / 308.7 / 239.4 | 197.9 / 156.0 / 125.1 |
| tq at 1.07 V, ps | 198.5 / 154.5 / 120.2 | **480.3** / 354.9 / 259.5 | 202.7 / 166.6 / 136.5 |
| clk to output at 0.61 / 1.07 V, ps (ss) | 354.7 / 145.7 | 323.1 / 414.6 | 224.6 / 146.6 |
| input capacitance, worst state, fF (30) | 28.4 / 29.0 / **33.8** | 28.5 / 28.9 / 29.3 | 14.2 / 14.5 / 14.8 |
| offset sigma at 0.61 / 0.84 / 1.07 V, tt, 20 samples, mV (8) | 5.01 / 5.77 / **8.53** | **15.63** / **8.49** / 5.36 (5 of 20 samples decide the 20 mV input the wrong way at 0.61 V) | 6.63 / 6.17 / 7.45 (strongarm-high-cm-offset.md) |
| kickback on inn (inp), worst, fC per period (tt) | 21.5 (20.4) | 16.6 (17.4) | 10.4 (10.1) |
| energy per decision at 0.61 / 0.84 / 1.07 V, tt, fJ | 229 / 259 / 289 | 385 / 352 / 320 | 909 / 552 / 535 |
| clock load, fF (tt) | 18.5 | 8.6 | 13.0 |
| CPU time of one bench run, s (ss / tt / ff) | 24.8 / 27.1 / 28.6 | 24.2 / 26.7 / 27.4 | 24.5 / 22.5 / 19.9 |

Figures in bold miss their limit. The architecture's slicer share of the energy is about 0.25 pJ a
decision (1.2 mW for eight slicers at tt).

**Attempt 2: lvt NMOS pair as wide as 30 fF allows (20 um).** Figure: tq 408.8 ps at 0.61 V at ss,
139 ps over; the 0.84 and 1.07 V cases take about 200 ps. Why: at 0.61 V and 105 C the pair is in
weak inversion (3.4 uA/um, dc sweep at ss), so 20 um give about 68 uA a side, twice attempt 1's,
but the pair's own drain capacitance on p/q doubles with it, and x/y still have to fall by a PMOS
threshold and to the first inverter's trip before anything regenerates. At 0.61 V at ss the run
reaches p = 1.3 V 66 ps after clk, x = 1.3 V at 182 ps, x at half the supply at 241 ps, the output
at 349 ps (timing part of the bench, scratch deck). Without the p/q precharge the sweep gave
341 ps at 0.61 V but no decision at 1.07 V; every sizing swept was over 340 ps. At ff the 20 um pair
takes 33.8 fF, over the limit; one that keeps to 30 fF there would be slower at ss. Offset sigma at
1.07 V is 8.53 mV at tt. Energy, 0.23 to 0.29 pJ at tt, is near the architecture's share.

**Attempt 3: lvt PMOS pair (10 um at 0.35 um), the StrongARM turned over.** Figure: tq 480.3 ps at
1.07 V at ss, 210 ps over; 386.8 ps at 0.61 V. Why: the PMOS pair moves the worst common mode to
1.07 V, where it has 0.64 V of gate drive less the tail's drop (7.4 uA/um at 0.6 V), and the lvt
PMOS's least length, 0.35 um, costs about twice the input capacitance per um of the lvt NMOS at
0.15 um (28.5 fF for 10 um against 28.4 fF for attempt 2's 20 um, at ss). At 0.61 V the pair is strongly on but its current is common mode:
xa and xb rise together (in the first sizing the losing side reached 0.76 V before it fell back)
and the differential that sets the latch is small, so it is slow there too. Every sizing swept
took over 460 ps at 1.07 V (the sweep's fastest, 462 ps, had an 11 um pair: 31.2 fF). Its offset
sigma is 15.63 mV at 0.61 V at tt (the cause was not studied further once the timing had failed).
Energy, 0.32 to 0.39 pJ at tt.

**Not attempted: a complementary pair.** In one stage, a PMOS pair can only pull up; in a
StrongARM whose nodes fall (the NMOS pair's), its common-mode current opposes the fall, and at
0.61 V, where it is strong and the NMOS pair weak, it would hold the nodes up. Made to act through
devices that pull the nodes down, it becomes a second stage: the double-tail. (Reasoning only; not
built or run.)

**Result.** Neither attempt meets tq <= 270 ps at 0.61 V (nor attempt 3 at 1.07 V) at ss, so the
double-tail stays in `cells/strongarm.spice`, and the slicer_decision bench was not rerun. With
attempt 1 these are the three recorded StrongARM attempts for the pending row
`strongarm-topology`; the best StrongARM figure is attempt 3's 386.8 ps at 0.61 V, but its worst
common mode gives 480.3 ps, and attempt 2's worst, 408.8 ps, is the best worst case. Either
StrongARM takes 0.25 to 0.6 times the double-tail's energy per decision at tt.

**Found on the way: the double-tail misses 270 ps too.** The same bench gives the double-tail
279.9 ps at 0.61 V at ss to q (224.6 ps to its output; the srlatch adds 55 ps), against the 270 ps
that the critical-loop budget gives a comparator: 10 ps over.

**The bench's message for a missing decision.** `benches/blocks/strongarm.sp` echoes
`$&tdn` and the like for a decision that is not found, vectors that do not exist (the measures are
x_tdn ...): an ngspice error, so a sample whose offset exceeds the 20 mV input voids its run
(attempt 3's first 20-sample run: 5 of 20 runs failed with "&tdn: no such variable"). The
variants' generator names the measures instead, and the run above completed with those 5 samples
reported as no decision (tq printed as 1e6). The library bench keeps the fault: it is not in the
files this work may change.

**Not measured here.** Kickback in mV on din and th within a UI (the architecture's 5 mV) needs the
source impedances of the slicer; the slicer_decision bench instantiates the library cell, so the
attempts were judged only by the bench's charge, 1.6 to 2.1 times the double-tail's.

# strongarm: StrongARM attempts 2 to 4 fail (2 and 3 miss 270 ps, 4 the loop at ss); the double-tail stays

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

## Attempt 4: the pair on a tail boosted below vss, judged by the loop bench

**What was asked.** The architecture ("Budgets", "Crossed corners"; design review T1 to T3, U1)
now judges the comparator by the loop bench itself: at ss -40 C first (ss, 1.71 V, VDDQ 1.14 V,
the crossed point ss_cold of sweep/pvt.toml), then at ss and at ff 105 C (ff_hot), each within
750 ps with no failed decision; then offset sigma (8 mV), input capacitance (30 fF) and energy.

**The cell.** `benches/blocks/strongarm_attempts/strongarm_boost.spice`: one stage (lvt NMOS pair
of 10 um as the double-tail's, lvt latch NMOS 1 um, latch PMOS 0.5 um, precharge on all four
inner nodes, two inverters to each output as attempt 2), with a tail that goes below vss: the tail
switch Mt closes onto node nb, and the cell's own clock inverter pulls the bottom plate of a 4 um
MIM (Cb, about 32 fF) from vdd to 0 as clk rises, so that nb and the pair's sources fall 0.3 to
0.5 V below vss. A hold device on the inverted clock returns nb to vss in the precharge and, with
its gate at 0 during the decision, clamps nb at minus its threshold (the drop is largest slow and
cold, where it is needed). The pair then has its common mode plus that drop of gate drive, which
a StrongARM needs since its whole decision runs through the pair. Reasons for the sizes are beside
the devices.

**Screen.** A scratch timing deck with the strongarm bench's stimulus and measures (20 mV
alternating, clk 50% to q 50% through the srlatch, ideal input sources) run at the loop bench's
corners with the kit's corner files (`build/sa4_scr/`: `t1.sp` at ss_cold, `t_ss.sp`, `t_ff_hot.sp`,
`v_ss_cold.sp`, `v_ss.sp`; made by `mktim.py` there; scratch, not committed). Clock to q, ps, at 0.50 / 0.61 /
0.84 / 1.07 V:

| corner | double-tail (cells/strongarm.spice) | attempt 2 (strongarm_nwide) | attempt 4, Cb 30 fF | Cb 60 fF | Cb 15 fF |
|---|---|---|---|---|---|
| ss -40 C | none / 503.7 / 192.4 / 249.9 | none / none / 194.2 / 182.2 | 165.4 / 163.6 / 164.1 / 167.8 | 156.4 / 155.8 / 156.1 / 158.3 | |
| ss 105 C | 455.5 / 286.2 / 203.2 / 207.3 | | 179.9 / 178.2 / 179.4 / 184.2 | 171.9 / 171.3 / 172.2 / 175.6 | 281.5 / 228.7 / 202.6 / 212.9 |
| ff 105 C | 228.1 / 172.5 / 138.5 / 136.7 | | 135.6 / 130.0 / 127.8 / 129.4 | 122.2 / 121.2 / 120.4 / 121.3 | 307.2 / 210.9 / 153.7 / 147.6 |

'none': no decision found within the period. The charge drawn from the inn source within a period
(the bench's kick measure) is 7.7 / 8.4 / 9.9 / 11.6 fC for attempt 4 (30 fF) at ss 105 C against
2.3 / 5.5 / 8.0 / 10.1 fC for the double-tail. The boost makes the StrongARM the fastest of the
comparators tried at every common mode and corner, and nearly flat over the common mode.

**Loop bench.** The deck that signoff wrote for
`signoff sim sweep/pvt.toml loop --corner ss_cold --samples 0 -j 1 --out build/sa4_base` (the
committed cells, commit 45ebacd), copied with `strongarm_boost` in place of `strongarm` in the
slicer and, for ss and ff_hot, the corner's model files, temperature and supplies in its head
and in the supplies that signoff writes after .endc (`build/sa4_scr/mkloop.py`), run by hand
with signoff's start-up file (`SPICE_USERINIT_DIR=build/sa4_base/spice ngspice -b run.sp`, one
thread), each in its own folder:

| run (folder) | failures | loop_ps (c1 late / early, c62 late / early) | comparator's part | sq_ps | CPU |
|---|---|---|---|---|---|
| double-tail, ss_cold (`build/sa4_base`, signoff) | 0 | **798** (798 / 763, 782 / 721) | bit 12 late (code 1, falling), clock to q 493 ps | 493 | about 700 s |
| attempt 4, ss_cold (`build/sa4_boost0_ss_cold`) | 0 | 686 (581 / 582, 645 / 686) | bit 25 early (code 62, rising), clock to q 316 ps | 316 | 732 s |
| attempt 4, ss (`build/sa4_boost0_ss`) | **12** | **886** (602 / 606, 886 / 871) | the decisions whose parts were found: 205 to 231 ps clock to q (code 1: 217 to 231) | not printed (parts found for 11 of 16 critical decisions in the early run) | 599 s |
| attempt 4, ff_hot (`build/sa4_boost0_ff_hot`) | **12** | **889** (385 / 385, 889 / 880) | the decisions whose parts were found: 147 to 161 ps clock to q | not printed (parts found for 12 and 11 of 16) | 666 s |
| attempt 4, ff_hot_lowv: ff, 1.71 V, VDDQ 1.14 V, 105 C (`build/sa4_boost0_ff_hot_lowv`) | 0 | 703 (442 / 439, 463 / 703) | bit 21 early (code 62, rising), clock to q 447 ps | 447 | 587 s |

Bold: misses. CPU is the ngspice process's user time (the base run's is read from its process
at 100 % of a core for its 11.7 minutes). xbar_ps and tree_ps: 154 and 210 ps on the double-tail
at ss_cold, 153 and 211 ps on attempt 4; 110 and 133 ps at ff_hot_lowv. At ss_cold attempt 4
takes the code-1 decisions in 196 to 208 ps from clock to q (the double-tail 369 to 493 ps), and
the loop
from 798 to 686 ps; its slowest decisions are now the rising code-62 ones (265 to 316 ps). The
first ff run, meant for ff_hot, ran at ff_hot_lowv: signoff writes the corner's vdd and vddq
again after the deck's .endc, and the copy changed only the head, so the ss_cold supplies (1.71 V,
VDDQ 1.14 V) held (its log reads vdd 1.71, vddq 1.14); `mkloop.py` now sets both, and ff_hot was
rerun. At ff_hot_lowv attempt 4 passes, but narrowly: the rising code-62 decisions of the early
run take 439 and 447 ps from clock to q, and the smallest overdrive of a critical decision is
3.4 mV (od_min_late_mv; 3.9 mV early), against a 20 mV input (the double-tail with the change of
commit 45ebacd read 454 ps there, ideal resistor; loop-never-rising.md). At ff_hot (thresholds
713.3 / 1069.9 mV) it fails as at ss 105 C: bits 22 (late) and 21 (early) never rise, and the five
code-62 decisions after each fail with them; the smallest overdrive of a critical decision is
-1.05 mV (od_min_late_mv). ss 105 C was run before the ff points, failed, and they were run for
the record. The ss run's supplies are the locked ss corner's (1.71 V, VDDQ 1.14 V), the same as
ss_cold's, so the trailer left it right.

**Why it fails at ss 105 C (and at ff 105 C).** The failures are the never-rising decisions of
docs/notes/loop-never-rising.md: bit 22 of the late run and bit 21 of the early run (code 62,
rising, the phase whose edge the other phase's precharge does not precede) are taken as 0, and
the wrong history fails the five code-62 decisions after each. A probe of the late run
(`build/sa4_scr/probe_ss.sp`: the same deck, late run only, stopped at 23.6 ns, the code-62
comparator's inner nodes written out; 292 CPU-s) at bit 22's edge: din - th is +22.2 mV 20 ps
before the edge and -2.5 mV on average over +20 to +70 ps; din falls 52.4 mV and th 26.4 mV by
+60 ps, while the pair's sources fall from 0.57 V to 0 and p, q fall together from 1.73 to 0.29 V
by +60 ps (p - q under 15 mV); x and y then part the wrong way. At the same edge the code-1
comparator of the phase, far from its threshold, pulls its din-side drain down first (p00 0.77 V
at +40 ps against q00 1.82 V), and the winning drain pulls its own input down through the pair's
gate-drain capacitance; three of a phase's four comparators do so on din at once.

Two changes were screened on that probe; neither passed:
- Cross-coupled neutralisation, a 1 um MIM (about 3.5 fF) from each input to the other side's
  drain (`build/sa4_boostcn_ss_late/strongarm_boost_cn.spice`). With ideal sources at 0.98 V and
  350 mV of input at ss, 30 ps after the edge the winning input had drawn 6.6 fC and the other
  2.2 fC without it, 5.2 and 4.8 fC with 3 fF (the double-tail 2.4 and 1.2 fC; scratch deck
  `kick_ss.sp`); but by +60 ps the cell with the MIMs had drawn 10.5 and 9.8 fC (the double-tail
  5.7 and 1.6 fC; `kickreal_ss.sp`), and in the loop at ss the late run still failed 6 times
  (bit 22 never rose; `build/sa4_boostcn_ss_late`, stopped before the early run). Its probe (`probe_cn_ss.sp`, 330 CPU-s): din falls 63.6 mV and th 37.2 mV by
  +60 ps, din - th averages 0.0 mV over +20 to +70 ps, and x and y linger near 0.8 V for 150 ps.
- Dummy lvt channels of 5 um on each input with source and drain on clk, to give charge back as
  clk rises, on the cell with the MIMs (`build/sa4_scr/strongarm_boost_dum.spice`): with ideal
  sources and 20 mV the charge drawn by +60 ps fell from 11.2 to 4.5 fC, but in the loop probe (`probe_dum_ss.sp`, 291 CPU-s) the heavier
  clock delayed the edge by 20 ps, din fell 77.8 mV against th's 25.5 mV by +60 ps, and bit 22
  still never rose.

**Cause.** din's kickback, as in loop-never-rising.md, but about 2.4 times as large within the
time the comparator integrates. With ideal sources at ss, 0.98 V and 20 mV, attempt 4
draws 7.9 fC from each input by 60 ps after the edge and the double-tail 3.3 fC (half of its
8.8 fC comes after +100 ps); with 350 mV of input, 9.7 fC from the winning input and 5.8 fC from
the other, against 5.7 and 1.6 fC (`build/sa4_scr/kickreal_ss.sp`, log `kickreal_nocn_ss.log`):
its pair's sources collapse at once onto the boosted node, and its drains fall by the full supply
within 60 ps. Four comparators of a phase do this to the shared din, the three far from their thresholds
first on the din side, while each threshold node takes its own comparator's share on its 72 fF;
the rdac6 change of commit 45ebacd balances the double-tail's slower kick, not this one. Attempt
4 has less margin at ss 105 C than at ss -40 C because the boost is smallest hot (the clamp at
minus a hot threshold; the pair's sources reached only 0.0 V in the probe) while the kick is
largest at the high common mode of code 62.

**Result.** Attempt 4 beats the double-tail at ss -40 C (686 against 798 ps, no failed decision)
but fails at ss 105 C and at ff 105 C (12 failed decisions each, 886 and 889 ps), so it does not
replace the double-tail, and its offset sigma at 1.07 V (8.14 mV at tt) is over 8 mV too. Its
offset sigma, input capacitance and energy were asked only for an attempt that passes everywhere;
they were run for the record (below). With attempts 1 to 3 this is the fourth recorded StrongARM
attempt for the pending row `strongarm-topology`; its best figure is the loop at ss -40 C.
What would let a StrongARM into the slicer is a din that does not take four comparators' kick
at once (a din buffer, docs/notes/loop-threshold-per-phase.md), not a further sizing.

**Found on the way: the double-tail's ss -40 C figure is taken at a wrong operating point.** In
`build/sa4_base` (committed cells, signoff's run) the operating point puts the code-1 threshold at
503.7 mV and code 62 at 799.1 mV, with the DAC's low reference vlo at 0.603 V: code 1 below its
own lowest reference. The operating point needed gmin stepping (dynamic gmin stepping failed six
times, true gmin stepping completed); the run's own drift lines then read +125.2 / +125.3 mV
(code 1) and +191.3 / +181.7 mV (code 62) at the end of the late run, so the thresholds climb
toward their true levels during the run and the critical decisions are taken at a moving common
mode. The same deck with attempt 4 finds 628.2 / 985.1 mV without gmin stepping, and drifts by at
most 5.6 mV. The 798 ps above is therefore not the double-tail's figure at ss -40 C at its
thresholds. The same deck with `.nodeset` on every DAC node of the eight slicers at the levels of
the attempt-4 run (`build/sa4_scr/base_nodeset_op.sp`, operating point only, 241 CPU-s) lands at
the same state (504.3 / 801.3 mV, vlo 0.603 V), so it is not a matter of the starting guess; the
cause was not found, and the double-tail was not rerun at ss -40 C at its DAC levels. The loop
bench is not among the files this work may change: the fault goes to the pending list (report).

**Bench figures of attempt 4** (the strongarm bench's lines, `signoff sim signoff/lane.toml
strongarm_boost --corner C -j 1 --out build/sa4_sa_C` for C = ss, tt, ff; ss_cold through
`sweep/pvt.toml`, with the double-tail's `strongarm` bench there for reference in
`build/sa4_dt_ss_cold`), ss / tt / ff, and ss -40 C:

| figure | attempt 4, ss / tt / ff | attempt 4, ss -40 C | double-tail, ss -40 C |
|---|---|---|---|
| tq at 0.61 V, ps | 205.5 / 162.5 / 133.7 | 184.8 | 503.6 |
| tq at 0.84 V, ps | 203.2 / 158.9 / 125.7 | 182.9 | 192.4 |
| tq at 1.07 V, ps | 208.6 / 162.4 / 127.1 | 187.6 | 249.9 |
| input capacitance, worst state, fF (30) | 14.0 / 17.4 / 17.1 | 14.3 | 14.3 |
| kickback on inn (inp), worst, fC per period | 10.8 (10.2) / 11.1 (10.6) / 11.7 (11.2) | 9.8 (9.7) | 9.1 (8.7) |
| clock load, fF | 16.8 / 16.8 / 17.0 | 16.1 | 12.3 |
| energy per decision, worst of the three common modes, fJ | 341.9 / 350.9 / 358.3 | 321.8 | 1607.1 |

At tt the energy is 321.9 / 337.1 / 350.9 fJ at 0.61 / 0.84 / 1.07 V (the double-tail 909 / 552 /
535 fJ, table above). The nominal trip (offset_cm*) is 0 within the bisection's 0.1 mV at every
corner. The screening deck's cells had no drain and source areas, so its times run 10 to 20 ps
under the cell's (163.6 against 184.8 ps at 0.61 V at ss -40 C).

Offset sigma over 20 samples at tt (`signoff sim signoff/lane.toml strongarm_boost --corner tt
--samples 20 -j 1 --out build/sa4_sa_tt_mc`; one process, not the brief's two, as the machine's
share allowed one): 6.85 / 7.39 / **8.14** mV at 0.61 / 0.84 / 1.07 V (sample standard deviation;
means -1.04 / -0.82 / -0.60 mV; worst samples 12.3 / 14.0 / 15.9 mV; every sample decided), against
8 mV: over at 1.07 V, where the boosted pair is furthest in strong inversion and the small latch
devices count most (the double-tail 6.63 / 6.17 / 7.45 mV, table above). Clock to q over the
samples at 0.61 V: 162.0 to 175.8 ps.

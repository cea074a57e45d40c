# offset bench: where a run's CPU goes, and what was cut

**Asked.** The architecture ("CI time") gives the offset bench at most 1 CPU-minute a run, so that
the rows offset_residual and offset_before_trim (60 runs: 20 fixed-seed samples at tt, ss and ff)
fit in CI. The bench as it stood (offset_design, commit 52071be: docs/notes/offset-bench-search.md)
took 3 to 4 CPU-minutes a run at tt and ss and about 6 at ff.

**Result.** 1 CPU-minute was not reached. A mismatch run now takes 1.69 CPU-minutes at tt, 1.84 at
ss and 4.20 at ff (means of 20 samples each, below), against 3 to 4 at tt and ss and about 6 at ff
before: the 60 runs about 155 CPU-minutes. The cuts and the attempts that did not hold are below;
the floor that this method leaves is estimated at the end.

## How it was measured

A copy of offset_run.sp with `rusage all` and the ngspice process's user and system time (read
from /proc by a shell line) after each analysis and at each search's end, run by hand in the run
folders of `signoff sim signoff/lane.toml offset_design --corner ss --samples 2 -j 2 --out
build/base_ss2` (sample 1) and `--samples 0 --out build/base_ss0`. `--samples 1` is
refused by signoff ("--samples 0, or 2 or more"), so sample 1 of two stands for it. offset_op.sp
was run alone under `/usr/bin/time`. The machine was shared with other workers' lane runs (load
average 7 to 13 on 8 cores); the same deck's CPU varied by 15 to 20% between runs, so figures
less than that apart are not told apart. ngspice's own analysis times count wall time (they grew with
the load), so the CPU column is the process's, and the iteration and time-point counts are
ngspice's (they do not depend on the load).

## Profile before (offset_design of commit 52071be, ss)

| step | sample 1: CPU s | iterations (op / transient) | time points | no mismatch: CPU s | iterations | time points |
|---|---|---|---|---|---|---|
| offset_op.sp: loading, subcircuit expansion, parsing | about 6.5 | | | about 6.5 | | |
| offset_op.sp: op (Newton; dynamic gmin stepping fails; true gmin stepping) | about 12.4 | 1946 / 0 | | about 10 (from its iterations) | 1644 / 0 | |
| offset_run.sp: loading, expansion, parsing | 6.7 | | | 6.4 | | |
| calibration: six trials, each an op and 3.35 ns | 8.6 to 9.9 each, 55.5 | 23 / 672 to 748 each | 178 to 194 each | 6.7 to 8.5 each, 45.0 | 23 / 630 to 721 | 171 to 192 |
| the three map ops (50 ps transients) | 3.6, 2.0, 2.3 | 30, 23, 23 / 32 to 35 | 16 each | 1.6, 1.6, 1.5 | 23 to 30 / 31 to 33 | 16 |
| search at code 1 | 52.9 | 30 / 5203 | 1324 (22.4 ns) | 25.7 | 29 / 2616 | 676 (12.4 ns) |
| search at code 31 | 61.9 | 23 / 3981 | 1001 (16.5 ns) | 43.1 | 23 / 3081 | 807 (14.0 ns) |
| search at code 62 | 60.3 | 23 / 4529 | 1119 (18.2 ns) | 35.8 | 23 / 2757 | 713 (12.4 ns) |
| offset_run.sp, all | 245 | 18116 transient | 4615 | 161 | 12645 | 3338 |

The bench's own cpu_min for those runs: 3.77 (sample 1) and 2.90 (no mismatch); the profiled
copies ran under a heavier load.

What the counts show:
1. **The searches at codes 31 and 62 kept every node.** ngspice's `delete all`, which each pause
   of a search uses to drop the last `stop`, also drops the `save` lines, so from the second pause
   of the first search on every transient kept all some 6,000 vectors. The searches at codes 31
   and 62 cost 15.5 and 13.3 CPU-ms a transient iteration against 10.2 at code 1 (same run, the
   control script included), and their control scripts about 1 CPU-s a pause against 0.03 at code
   1 (a copy with CPU readings around each part of a pause: the `let` lines of the bracket metrics
   took 0.7 to 0.8 s of it).
2. **Every analysis's operating point costs 1.5 to 2.5 CPU-s for 23 iterations.** With `.ic`
   lines, ngspice clears each held node's matrix row at every operating-point iteration by
   looking up every one of the circuit's 5,953 nodes (a perf profile of a deck of eight 50 ps
   transients: 37% of its samples in that loop, 9% more in the set-up's node deletions). 84 held
   nodes (76 of the references, the eight latches' q); twelve analyses a run.
3. **About 90 time points a clock period, 3.9 iterations each.** After a breakpoint ngspice
   restarts the step at a tenth of the distance to the next one: the two clocks' edges were 5 ps
   apart, so each edge began with 0.5 ps steps, some 22 time points an edge pair. Between edges
   the charge tolerance (ngspice's chgtol, 0.01 pC) kept steps at 10 to 40 ps.
4. **A transient iteration costs about 10 ms**, nearly all of it loading the devices: in a perf
   profile of a transient, MOSFET evaluation about half of the samples, the capacitors' and
   resistors' loading (the poly resistors' heads and parasitic capacitors) about 18%, the loops
   over nodes (convergence, truncation) about 18%.
5. **The cold operating point** took 1,946 Newton iterations in gmin stepping, about 12 CPU-s.
6. **The searches' lengths:** 13, 10 and 11 clock periods at codes 1, 31 and 62 with mismatch,
   7.4 to 8.4 without; the calibration 12.

## What was cut, each checked on the same sample

The reference is the bench of commit 52071be on ss sample 1 (build/base_ss2): calibration codes
28 30 29 31 31 29 32 29, residual 11.953 / 8.037 / 3.055 mV at codes 1 / 31 / 62, before_mv
16.059 mV. Each change was run on that sample's header and cells (benches/offset.sh by hand, or a
copy of the decks), and its codes and trips compared with it.

| change | time points or iterations | check on ss sample 1 |
|---|---|---|
| the cold op by source stepping (`.option gminsteps=0`) in offset_op.sp | 497 iterations against 1,946; the deck 9.9 CPU-s against 18.9 | vbg, vhi, vlo, vref within 7.4 nV of gmin stepping's |
| `chgtol=1e-13` (0.1 pC) in offset_run.sp | a calibration trial 146 time points against 178, 562 transient iterations against 672 | the same codes; code-1 brackets within 0.3 mV, the residual 11.702 mV (11.953); before_mv 15.524 (16.059): at code 31 slicer 0's decisions within 0.3 mV of its trip left q at 0.17 to 0.23 V at the reading (not resolved: read as 0) in one run and resolved in the other, and the searches then took other levels (the dependence on the decisions before, docs/notes/offset-bench-search.md) |
| clk1 = VDD - clk0 (a B source from the middle of clk0's first high phase) in place of a second pulse 5 ps later, so that only clk0's corners are breakpoints | a trial 102 time points against 146 (with chgtol) | sample 1: the same codes, residual 11.906, before 16.044 mV. On samples 2 to 4 a phase-1 slicer calibrates one code lower (below); the lane's clocks are complementary with zero nominal skew (cells/clkgen.spice, 10 ps budget), so the 5 ps offset was the simulator's, not the product's |
| the map ops dropped: the front end's map from drive to din from the search's own operating point (phase 0's warm-up level, aimed through the ODT's nominal 48 ohm), vref_cC from the same point | three analyses fewer | part of the runs below |
| codes 31 and 62 searched only while a slicer there can still be the run's worst residual (or at code 31 the worst offset before trim) | code 62 ended after 4.4 periods against 11, code 31 after 7.9 against 10 | res_c62 and part of res_c31 become bounds (step_cC gives their brackets; step_mv the resolution of residual_mv) |
| the resistors' internal nodes no longer held (38 of the references' 76) | an analysis about 0.5 CPU-s less (a deck of eight 50 ps transients: 21.5 against 25.7 CPU-s) | the op's solution printed to 10 digits is the same |
| each search sets its save list again | a transient iteration back to about 10 ms at codes 31 and 62 | the same figures to the last digit (a run with and without: build/n4_ss1, n5_ss1) |
| the calibration's transients end 10 ps after the last reading (83 ps before) | 2% of a trial | |

Tried and not kept (each on a calibration trial of ss sample 1, the codes and readings compared,
then a whole run where named):

| attempt | effect | why not kept |
|---|---|---|
| largest step 100 ps (50 ps kept) | a trial 130 time points against 146 (with chgtol) | a whole run (build/n2_ss1) gave slicer 6 code 33 where every other version gave 32; with clk1 = VDD - clk0 (build/n3_ss1) the code-1 decisions were not monotonic (slicer 0: a 1 at 0.6334 V, a 0 at 0.6426 V) and residual_mv 13.36, before_mv 31.97 mV |
| `trtol=20`; `reltol=2e-3` | 155 and 160 time points against 178 alone; with chgtol 145 against 146 | nothing beyond chgtol |
| `bypass=1`; `abstol=1e-10`; `vntol=1e-5`; `newtrunc` | the same iterations (a whole run with bypass: 12,853 against 12,645) | no gain |
| `method=gear` | a whole run 4,607 time points against 3,338 | slower |
| the two clocks' edges at the same time (both pulse sources) | the same 146 points | the breakpoints of later periods came within a rounding of each other and ngspice stepped by 1e-15 s there (docs/notes/coincident-breakpoints.md) |
| only vbg, ibias_dac, vref, vhi and vlo held (or those and bgr's nodes) | | each transient's op fell back to dynamic gmin stepping: about 650 (380) iterations and 13 (10) CPU-s an analysis |

**At ff the charge tolerance costs more than it saves.** The run of ff sample 1 (build/new_ff20,
commit 473e65e) took 26,830 transient iterations for 2,605 time points, about ten a point, against
4.5 at ss. One calibration trial of that sample (the first, with clk1 = VDD - clk0), by tolerance:

| corner | chgtol 1e-13 (kept) | 3e-14 | ngspice's 1e-14 | trtol=20 in its place |
|---|---|---|---|---|
| ss sample 1 | 102 points, 435 iterations | 119, 491 | | |
| tt sample 1 | 106, 471 | 132, 554 | 162, 656 | |
| ff sample 1 | 130, 1275 | 149, 873 | 184, 957 | 130, 1113 |

(The old bench's settings at ff, two pulse clocks and 1e-14: 205 points, 1009 iterations.) 3e-14
would take about 12% fewer iterations over the three corners' trials than 1e-13 and hold ff's
cost down, at 13 to 18% more at ss and tt; it was found after the ss and tt runs below were made
with 1e-13 and is not taken here (those runs would have to be made again). At ff, code 31's
operating point also falls back to dynamic gmin stepping (317 iterations against about 100 at
codes 1 and 62, a copy of the decks at sample 1's codes), with the references' resistor nodes held
or not.

**The clock change moves some phase-1 calibration codes.** On ss samples 2, 3 and 4 the new bench
found a phase-1 slicer one code lower than the bench of commit 52071be (sample 2: slicer 4 31
against 32; sample 3: slicers 4 and 5; sample 4: slicer 7). The new bench with the old clocks
(two pulse sources, clk0 falling 5 ps before clk1 rises; build/gap_ss2) gave sample 2's old codes,
32 31 32 32 32 32 31 30, and a residual of 13.789 mV against the old 13.869 and the new 13.372: the
clocks, not the other changes, move the code: a slicer whose trip at vref lies close enough to a
code boundary changes its code with 5 ps of skew between the phases (the other phase's precharge
now starts at the sampling edge, 5 ps later than before; the mechanism was not followed). Within
the clock generator's 10 ps skew budget the calibration's code can therefore differ by one from
the nominal clocks' (a design observation, not taken further here).

## Profile after (commit 473e65e, ss)

| step | sample 1: CPU s | iterations (op / transient) | time points |
|---|---|---|---|
| offset_op.sp: parse and op (source stepping) | about 10 | 497 / 0 | |
| offset_run.sp: loading, expansion, parsing | 6.1 | | |
| calibration: six trials, each an op and 3.28 ns | 5.5 to 6.4 each, 35.1 | 23 / 435 to 452 each | 102 each |
| search at code 1 | 31.5 | 36 / 2954 | 656 (20.7 ns, 12.4 periods) |
| search at code 31 | 20.1 | 23 / 1939 | 422 (13.2 ns) |
| search at code 62 | 12.3 | 23 / 1133 | 240 (7.4 ns) |
| offset_run.sp, all | 105 | 8679 transient | 1930 |

The bench's cpu_min for that sample: 1.89 (build/n5_ss1), against 3.77.

## CPU a run at each corner

Each run is `signoff sim signoff/lane.toml offset --corner C --samples 20 -j N` on commit 473e65e
(build/new_C20; the bench under the name `offset` in that worktree's lane.toml, `offset_design` on
main, where it stays out of CI); cpu_min is the bench's own (its shell's and ngspice's user and system time), the
total is `/usr/bin/time` around the whole command (signoff's own work included).

| corner | run | cpu_min a run | 20 runs | wall |
|---|---|---|---|---|
| ss | `--corner ss --samples 20 -j 2` (new_ss20) | 1.65 to 2.03, mean 1.84 | 2214 CPU-s (1.85 a run) | 22 min 18 s |
| tt | `--corner tt --samples 20 -j 3` (new_tt20) | 1.30 to 2.10, mean 1.69 | 2033 CPU-s (1.69 a run) | 11 min 39 s |
| ff | `--corner ff --samples 20 -j 3` (new_ff20) | 3.56 to 5.16, mean 4.20 | 5048 CPU-s (4.21 a run) | 29 min 5 s |

The bench of commit 52071be: 3.77 and 3.42 CPU-minutes for ss samples 1 and 2 (build/base_ss2),
4.05 to 4.73 for samples 1 to 4 (build/ref_ss20, a heavier load), 4.01 to 5.06 at tt samples 1
to 3 (build/oldsrc/build/old_tt3, a copy of that commit's tree).

## Agreement at ss

The reference figures of the brief (the ss figures of the pending row, the 20-sample table at ss in
docs/notes/offset-bench-search.md) were taken before commit 7ad1e96 (S2: dacref's amplifiers and
the bandgap's mirror and pair resized for matching), so they are not today's design: the bench of
commit 52071be, run today on ss samples 1 to 4 (build/ref_ss20; samples 5 on were stopped after
the bench's files changed under the run and are not used), gives other codes than the documented
run in all four (one or two slicers each) and residuals up to 2.4 mV apart from the documented. The new bench's codes differ from
that run's only in phase-1 slicers, each one code lower (samples 2, 3 and 4): the clock change
above (sample 2 with the old clocks gave the old codes, build/gap_ss2).

| sample | codes documented | codes today, old bench | codes new (differing from the old bench today, else from the documented) | code 1 / 31 / 62 documented | old bench today | new | before_mv doc / old / new | cpu_min new |
|---|---|---|---|---|---|---|---|---|
| 1 | 28 30 29 31 31 29 33 29 | 28 30 29 31 31 29 32 29 | 28 30 29 31 31 29 32 29 (the same) | 14.314 / 8.15 / 5.9 | 11.953 / 8.037 / 3.055 | 11.906 / 8.925 / 4.176 | 15.263 / 16.059 / 16.044 | 1.90 |
| 2 | 32 31 32 31 31 32 31 30 | 32 31 32 32 32 32 31 30 | 32 31 32 32 31 32 31 30 (slicers 4) | 11.793 / 8.044 / 4.105 | 13.869 / 8.041 / 2.935 | 13.372 / 9.943 / 4.176 | 8.906 / 10.971 / 10.078 | 1.66 |
| 3 | 30 30 32 31 30 31 33 29 | 30 30 32 31 31 32 33 29 | 30 30 32 31 30 31 33 29 (slicers 4,5) | 13.01 / 8.044 / 4.608 | 10.829 / 8.033 / 2.922 | 13.006 / 9.946 / 4.182 | 12.864 / 13.255 / 12.732 | 1.94 |
| 4 | 29 31 30 33 29 30 30 33 | 29 30 30 33 29 30 30 33 | 29 30 30 33 29 30 30 32 (slicers 7) | 9.808 / 8.164 / 5.489 | 9.887 / 8.035 / 5.109 | 9.072 / 8.161 / 3.835 | 14.79 / 13.757 / 13.237 | 2.03 |
| 5 | 31 32 32 32 33 30 33 32 |  | 30 32 32 32 33 30 33 32 (slicers 0) | 10.668 / 8.167 / 5.01 |  | 11.199 / 8.918 / 4.174 | 16.957 / - / 15.559 | 1.79 |
| 6 | 30 32 33 31 32 30 30 28 |  | 30 32 33 31 32 30 30 28 (the same) | 8.901 / 8.049 / 3.216 |  | 8.847 / 5.869 / 4.169 | 17.333 / - / 17.578 | 1.93 |
| 7 | 30 33 33 31 33 31 32 33 |  | 30 33 32 31 33 30 32 33 (slicers 2,5) | 12.622 / 8.046 / 3.9 |  | 10.486 / 8.932 / 4.176 | 14.774 / - / 12.862 | 1.98 |
| 8 | 31 31 31 31 31 32 32 31 |  | 31 31 31 31 31 32 32 31 (the same) | 9.93 / 7.281 / 2.458 |  | 9.245 / 7.021 / 4.174 | 9.957 / - / 9.951 | 1.75 |
| 9 | 30 32 30 31 30 31 32 31 |  | 30 31 30 31 30 31 32 31 (slicers 1) | 14.323 / 8.047 / 5.259 |  | 12.818 / 8.921 / 4.175 | 8.914 / - / 7.905 | 1.73 |
| 10 | 30 31 31 32 31 28 30 30 |  | 30 30 31 32 31 28 30 29 (slicers 1,7) | 15.306 / 8.05 / 3.426 |  | 14.03 / 9.951 / 4.172 | 12.46 / - / 12.981 | 1.65 |
| 11 | 31 30 32 31 30 30 31 31 |  | 31 30 32 31 31 30 31 31 (slicers 4) | 10.585 / 8.051 / 4.994 |  | 12.092 / 8.926 / 4.182 | 7.392 / - / 7.884 | 1.76 |
| 12 | 32 33 30 31 31 33 31 32 |  | 31 33 29 30 31 33 31 32 (slicers 0,2,3) | 14.643 / 8.299 / 3.415 |  | 13.211 / 6.885 / 4.173 | 14.788 / - / 11.723 | 1.88 |
| 13 | 33 32 33 32 31 32 30 31 |  | 32 31 33 31 30 32 30 31 (slicers 0,1,3,4) | 12.608 / 8.041 / 3.579 |  | 15.569 / 8.416 / 4.173 | 16.063 / - / 12.866 | 1.81 |
| 14 | 32 31 32 30 32 32 33 32 |  | 32 31 32 30 31 31 33 32 (slicers 4,5) | 9.589 / 8.046 / 2.059 |  | 10.192 / 8.932 / 4.185 | 12.872 / - / 11.191 | 1.85 |
| 15 | 32 30 32 31 32 29 33 31 |  | 32 30 32 30 32 29 33 30 (slicers 3,7) | 8.539 / 6.017 / 4.917 |  | 12.112 / 9.937 / 4.18 | 11.845 / - / 11.715 | 1.94 |
| 16 | 30 31 30 28 30 31 30 29 |  | 30 31 30 28 30 31 30 29 (the same) | 10.947 / 8.04 / 4.898 |  | 10.549 / 8.927 / 4.178 | 17.549 / - / 17.058 | 1.83 |
| 17 | 29 31 30 33 32 31 31 33 |  | 29 31 30 33 32 31 31 33 (the same) | 9.521 / 8.04 / 4.472 |  | 8.96 / 5.999 / 4.174 | 16.83 / - / 14.789 | 1.75 |
| 18 | 33 33 31 30 33 32 29 30 |  | 34 33 31 30 33 32 29 30 (slicers 0) | 13.631 / 8.291 / 3.982 |  | 14.064 / 9.938 / 5.624 | 16.946 / - / 16.818 | 1.91 |
| 19 | 31 31 32 29 30 30 30 31 |  | 31 31 32 29 30 30 30 30 (slicers 7) | 12.277 / 8.033 / 3.925 |  | 13.659 / 9.932 / 4.173 | 10.963 / - / 10.962 | 1.76 |
| 20 | 33 31 32 31 30 32 33 32 |  | 32 31 32 31 30 32 33 31 (slicers 0,7) | 16 / 8.158 / 7.005 |  | 16 / 9.941 / 4.177 | 15.017 / - / 14.265 | 1.86 |

ss (new_ss20): residual_mv 8.85 to 16 mV, mean 12.02, 11 of 20 over 12 mV, the code-1 figure in
every sample (the documented run: 8.54 to 16, 10 over); before_mv 7.88 to 17.58 mV (7.39 to
17.55). Sample 20 reports 16 mV, the search's end: slicers 5 and 7 at code 1 decided 1 down to
16 mV below their predictions (the documented run: slicers 5 and 6). Where a sample's codes are
those of the bench of 52071be today (sample 1), the residual is within 0.05 mV of it; where they
are the documented run's (samples 3, 6, 8, 16 and 17), within 0.7 mV of that (the trips' dependence
on the decisions before them is up to about 1 mV at code 1, docs/notes/offset-bench-search.md);
where a code moved, the residual moves with it, by up to 3.6 mV (sample 15, slicers 3 and 7 one
code lower than documented; sample 3 against the old bench today, 13.006 against 10.829 mV,
slicers 4 and 5 one code lower). The codes moved by the design change (S2) or by the clocks;
which of the two for samples 5 to 20 was not separated (the old bench was not rerun on them).
At codes 31 and 62 the new figures are bounds wherever those codes cannot hold the run's worst:
res_c62 is 3.8 to 5.6 mV in every sample with step_c62 of several mV (the middle of a bracket
that was left as soon as no slicer there could exceed code 1's worst), and res_c31 is resolved
only as far as before_mv needs (its recurring 8.92 to 9.95 mV are such middles); step_mv, the
resolution of residual_mv, is 0.08 to 0.48 mV. Sample 13's slicer 6 at code 31 decided 1 at
0.798125 V and 0 at 0.798133 V (8 uV apart), named in its log.

## Agreement at tt

The reference is the 20-sample table at tt in docs/notes/offset-bench-search.md (version B, run
fin_tt20, before commit 7ad1e96). The bench of commit 52071be, run today on tt samples 1 to 3 (a
copy of that commit's tree, build/oldsrc: `signoff sim signoff/lane.toml offset_design --corner tt
--samples 3 -j 1`), gives the new bench's codes in all three, and residuals within 0.26 mV of the
new bench's (12.443 / 10.442 / 11.221 against 12.498 / 10.181 / 11.214 mV); the documented figures
of those samples are 1.4 to 1.9 mV higher, with the same codes in sample 1 (14.348 mV): the design
change (S2) accounts for that, since the old bench gives the lower figures on today's design;
which of its effects (vref, the DAC's steps against the host's ideal 5.86 mV, the references'
mismatch) was not followed.

| sample | codes documented | codes today, old bench | codes new (differing from the old bench today, else from the documented) | code 1 / 31 / 62 documented | old bench today | new | before_mv doc / old / new | cpu_min new |
|---|---|---|---|---|---|---|---|---|
| 1 | 28 30 29 31 31 29 32 29 | 28 30 29 31 31 29 32 29 | 28 30 29 31 31 29 32 29 (the same) | 14.348 / 8.26 / 5.45 | 12.443 / 8.149 / 4.8 | 12.498 / 9.013 / 4.09 | 14.395 / 15.276 / 15.417 | 1.58 |
| 2 | 32 30 31 31 31 32 31 30 | 32 31 32 32 31 32 31 30 | 32 31 32 32 31 32 31 30 (the same) | 12.334 / 8.137 / 4.19 | 10.442 / 8.15 / 3.83 | 10.181 / 9.03 / 4.1 | 8.022 / 8.993 / 8.485 | 1.70 |
| 3 | 29 30 31 31 30 31 32 29 | 29 30 31 31 30 31 33 29 | 29 30 31 31 30 31 33 29 (the same) | 12.666 / 8.638 / 3.06 | 11.221 / 8.129 / 4.05 | 11.214 / 9.01 / 4.1 | 11.568 / 11.325 / 10.946 | 2.01 |
| 4 | 29 30 30 33 29 30 30 32 |  | 29 30 30 33 29 30 30 32 (the same) | 9.358 / 8.263 / 4.07 |  | 9.371 / 8.257 / 4.09 | 12.993 / - / 12.112 | 1.72 |
| 5 | 30 32 32 31 33 30 33 32 |  | 30 32 32 31 33 30 33 32 (the same) | 13.545 / 8.254 / 3.86 |  | 12.222 / 9.011 / 4.08 | 15.416 / - / 15.159 | 1.52 |
| 6 | 30 32 33 31 32 30 30 28 |  | 30 32 33 31 32 30 30 28 (the same) | 8.835 / 7.161 / 1.85 |  | 8.847 / 5.975 / 4.09 | 17.321 / - / 17.954 | 1.61 |
| 7 | 30 33 32 31 33 30 32 33 |  | 30 33 32 31 33 30 32 33 (the same) | 12.273 / 8.159 / 3.83 |  | 10.836 / 9.028 / 4.1 | 12.978 / - / 12.976 | 1.78 |
| 8 | 31 31 31 31 30 32 32 31 |  | 31 31 31 31 31 32 32 31 (slicers 4) | 10.417 / 8.252 / 4.1 |  | 9.156 / 8.502 / 4.1 | 9.142 / - / 9.551 | 1.57 |
| 9 | 30 31 30 31 30 31 32 31 |  | 30 31 30 31 30 31 32 31 (the same) | 13.56 / 8.254 / 4.95 |  | 12.223 / 8.506 / 4.09 | 7.121 / - / 7.001 | 1.71 |
| 10 | 30 31 31 32 31 28 30 29 |  | 30 31 31 32 31 28 30 29 (the same) | 11.921 / 8.267 / 3.82 |  | 9.932 / 8.258 / 4.1 | 12.243 / - / 12.252 | 2.10 |
| 11 | 31 30 32 31 30 29 31 31 |  | 31 30 32 31 30 30 31 31 (slicers 5) | 9.583 / 8.262 / 3.04 |  | 11.132 / 9.012 / 4.1 | 7.013 / - / 7.509 | 1.75 |
| 12 | 32 33 29 30 31 33 31 32 |  | 31 33 29 30 31 32 31 31 (slicers 0,5,7) | 14.048 / 8.139 / 5.86 |  | 12.322 / 8.256 / 4.09 | 13.358 / - / 11.349 | 1.84 |
| 13 | 33 32 33 31 30 32 30 31 |  | 32 31 32 31 30 32 30 31 (slicers 0,1,2) | 11.444 / 8.135 / 4.09 |  | 12.804 / 8.252 / 4.08 | 13.848 / - / 11.182 | 1.42 |
| 14 | 31 31 32 30 31 31 33 32 |  | 31 31 32 30 31 31 32 32 (slicers 6) | 13.225 / 8.252 / 3.86 |  | 11.569 / 8.752 / 4.1 | 12.982 / - / 11.682 | 1.61 |
| 15 | 31 30 32 30 31 29 33 30 |  | 31 30 32 30 31 29 33 30 (the same) | 12.791 / 8.163 / 5.46 |  | 12.366 / 9.03 / 4.1 | 10.943 / - / 11.066 | 1.94 |
| 16 | 30 31 29 28 30 31 30 29 |  | 30 31 29 28 30 31 30 29 (the same) | 13.068 / 8.154 / 5.82 |  | 12.828 / 10.026 / 4.08 | 17.99 / - / 17.205 | 1.81 |
| 17 | 29 31 30 33 32 31 31 33 |  | 29 31 30 33 32 31 31 33 (the same) | 9.172 / 6.888 / 2.73 |  | 8.315 / 5.089 / 4.08 | 15.423 / - / 13.879 | 1.52 |
| 18 | 33 33 31 30 32 31 29 30 |  | 33 33 31 30 32 32 29 30 (slicers 5) | 11.445 / 8.266 / 5.47 |  | 11.51 / 9.008 / 4.1 | 15.922 / - / 16.17 | 1.77 |
| 19 | 30 31 32 29 30 30 30 30 |  | 30 31 32 29 30 30 30 30 (the same) | 12.318 / 8.141 / 4.95 |  | 12.325 / 10.026 / 4.09 | 10.021 / - / 10.042 | 1.50 |
| 20 | 32 31 32 31 30 32 33 31 |  | 32 31 32 31 30 32 33 31 (the same) | 16 / 8.129 / 6.85 |  | 13.802 / 10.003 / 4.1 | 13.891 / - / 13.112 | 1.30 |

tt (new_tt20): residual_mv 8.31 to 13.80 mV, mean 11.27, 9 of 20 over 12 mV, the code-1 figure in
every sample (documented: 8.84 to 16, mean 12.12, 12 over); before_mv 7.00 to 17.95 mV (7.01 to
17.99). 14 of the 20 samples have the documented codes; six differ in one to three slicers (both
phases, both ways), which the design change and the clocks together account for and which were
not separated. Sample 20's documented 16 mV (slicer 0 beyond the search's reach at code 1) is
13.802 mV here, with the same codes. Six decisions were not monotonic in din within 1 to 13 uV
(samples 10, 14, 16, 17 and 18), each reported at the end farther from its prediction and named in
its log. Codes 31 and 62 are bounds as at ss (res_c62 4.08 to 4.10 mV).

## ff

The reference is the two documented samples at ff (run fin_ff2 in docs/notes/offset-bench-search.md,
before commit 7ad1e96): codes 28 30 29 30 31 29 32 29 and 32 30 31 31 31 32 30 30, residual 14.139 /
8.307 / 9.910 and 9.487 / 6.840 / 5.430 mV at codes 1 / 31 / 62, before_mv 16.126 and 5.324 mV,
5.78 and 6.15 CPU-minutes. The new bench (new_ff20): sample 1 with slicers 0 and 1 one code lower
(27 29 ...), 15.893 mV at code 1 and before_mv 17.97; sample 2 with the same codes, 11.091 mV at
code 1 (1.6 mV above the documented) and before_mv 6.194. The old bench was not run at ff today,
so the design change and the bench's own changes were not separated there.

| sample | calibration codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | before_mv | step_mv | cpu_min |
|---|---|---|---|---|---|
| 1 | 27 29 29 30 31 29 32 29 | 15.893 / 8.889 / 4.03 | 17.97 | 0.215 | 3.56 |
| 2 | 32 30 31 31 31 32 30 30 | 11.091 / 9.176 / 9.04 | 6.194 | 0.358 | 4.46 |
| 3 | 29 30 31 31 30 31 32 28 | 12.214 / 8.409 / 10.06 | 12.101 | 0.039 | 3.92 |
| 4 | 28 30 29 32 29 30 30 32 | 9.804 / 7.419 / 8.52 | 13.091 | 0.482 | 5.16 |
| 5 | 30 32 32 31 32 29 33 31 | 12.636 / 7.164 / 4.03 | 13.175 | 0.262 | 4.23 |
| 6 | 29 31 33 30 32 30 30 27 | 13.055 / 10.117 / 4.03 | 19.578 | 0.465 | 4.83 |
| 7 | 30 32 32 30 32 30 32 32 | 12.547 / 8.399 / 4.03 | 11.329 | 0.474 | 3.59 |
| 8 | 31 31 31 30 30 32 32 30 | 11.776 / 9.144 / 9.04 | 7.312 | 0.256 | 3.91 |
| 9 | 29 31 30 31 30 31 31 31 | 13.65 / 6.809 / 4.03 | 7.841 | 0.395 | 4.23 |
| 10 | 29 30 30 32 31 28 30 29 | 12.595 / 6.165 / 4.03 | 14.981 | 0.474 | 4.44 |
| 11 | 30 30 32 30 30 29 31 31 | 12.601 / 10.148 / 4.03 | 8.864 | 0.285 | 4.40 |
| 12 | 31 32 29 30 31 32 30 31 | 12.639 / 7.163 / 10.09 | 10.385 | 0.441 | 4.93 |
| 13 | 32 31 32 31 29 31 29 30 | 12.362 / 7.664 / 10.05 | 8.237 | 0.432 | 4.67 |
| 14 | 31 31 31 30 31 31 32 32 | 11.528 / 7.161 / 9.06 | 8.716 | 0.489 | 4.05 |
| 15 | 31 30 31 30 31 29 32 30 | 14.042 / 7.167 / 4.03 | 12.397 | 0.489 | 4.05 |
| 16 | 29 31 29 27 29 31 30 29 | 15.319 / 10.154 / 10.06 | 19.626 | 0.462 | 4.31 |
| 17 | 28 30 29 32 32 30 30 33 | 14.51 / 6.795 / 4.03 | 13.715 | 0.419 | 3.60 |
| 18 | 33 32 31 29 32 31 29 30 | 12.427 / 7.162 / 10.04 | 13.18 | 0.358 | 4.10 |
| 19 | 30 31 32 28 30 29 30 30 | 15.115 / 10.123 / 4.03 | 13.087 | 0.252 | 3.65 |
| 20 | 32 31 31 30 29 32 33 31 | 14.394 / 7.163 / 10.03 | 11.546 | 0.362 | 3.83 |

ff (new_ff20): residual_mv 9.80 to 15.89 mV, mean 13.01, 16 of 20 over 12 mV, the code-1 figure in
every sample; before_mv 6.19 to 19.63 mV. res_c62 is a bound in every sample (4.03 to 10.09 mV,
step_c62 2 to 8 mV: the middle of a bracket left once no slicer there could exceed code 1's worst),
as are the res_c31 that before_mv did not need. Two decisions were not monotonic
within 1 and 2 uV (samples 9 and 15, code 31), named in their logs. A run took 3.56 to 5.16
CPU-minutes, about ten transient iterations a time point (the charge tolerance, above).

## Why not 1 CPU-minute

What this method leaves at ss on this machine (from the profile after): the two decks' loading and
expansion about 12.5 CPU-s, the cold op about 3.5, nine analyses' operating points about 1.5 each
(13.5), the calibration's twelve clock periods about 26 (two periods a trial, since the first
decision after an operating point is wrong: docs/notes/offset-first-decision.md), and three
searches of at least the warm-up and four levels (15 periods, about 37 CPU-s at 2.5 a period):
about 90 CPU-s, before the longer searches that two near-worst slicers on one phase make (sample
1's code 1: 12 levels on phase 1). Going below would take a calibration trial of one period
(reading that first decision), a cheaper circuit (not allowed: the eight ladders are about three
quarters of an iteration, docs/notes/offset-bench-search.md), or a coarser resolution than the
0.5 mV bracket (the trips move by up to 1 mV with the decisions before them, so 1 mV would cost
the figures little, but every recorded run is at 0.5 mV): none was taken. At ff a smaller charge
tolerance (3e-14, above) is the next step.

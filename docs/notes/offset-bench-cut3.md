# offset bench: the third round of cuts (bypass, bound levels, ff's charge tolerance)

**Asked.** The project's issue "Every row in CI", item 1: the offset bench in CI under the name
`offset` at tt, ss and ff, 20 fixed-seed samples each, at most 1 CPU-minute a run at ss (mean)
and as near 1 at tt and ff as can be. The round before (docs/notes/offset-bench-minute.md) left
1.69, 1.84 and 4.20 CPU-minutes a run at tt, ss and ff (runs new_tt20, new_ss20, new_ff20).

**Result.** 1 CPU-minute a run at ss was not reached as measured: the bench now (commit c5132d6)
took 0.92 to 1.54 CPU-minutes a run at ss (mean 1.24), 0.84 to 1.55 at tt (mean 1.17) and 2.13 to
3.22 at ff (mean 2.60), 20 runs each at a load average of 4 to 9 on 8 cores (runs cut3_ss20,
cut3_tt20, cut3_ff20, below). The bench before, run today at a lighter load (5 to 7), took 1.14 at
ss and 1.34 at tt (ref_ss20, ref_tt20). Side by side on the same samples, so that both met the same
load, the bench now took 1.03 to 1.22 CPU-minutes a run (mean 1.13) against 1.09 to 1.58 (mean 1.30) for the bench before, 14% less (ss samples 1 to 6, runs pair_old_ss6 and pair_new_ss6), and its run deck on ss sample 1
52.4 CPU-s against 76.0. The cuts kept: device bypass (17% fewer instructions a calibration trial),
levels aimed at the bound that leaves a slicer (ss sample 1: 10% fewer transient iterations, but
over the 20 samples, bypass's 2% included, 2.6% fewer at ss, from 10% fewer to 7% more, and 1.2%
more at tt, from 9% fewer to 14% more), and ngspice's own charge tolerance at ff, where 0.1 pC had
moved codes (8 of the 20 ff samples of the round before had a code one lower) and the residual by
up to 3.7 mV, in more iterations. The bench stays `offset_design`, by hand; its
cost follows the machine's load by as much as the cuts (the same bench: 1.84 at ss at load 7 to 13,
1.14 at 5 to 7), and what is left is mostly fixed by the method (below, "What is left").

## How it was measured

CPU time on this machine follows its load: the bench of commit 56a66c9 (this round's start, "the
bench before" below) cost 0.86 to 1.37 CPU-minutes a run at ss (mean 1.14) in run ref_ss20 at a
load average of 5 to 7 on 8 cores, where the same bench's 20 runs at ss had cost 1.65 to 2.03
(mean 1.84) in the round before (new_ss20, load 7 to 13). So each cut was judged by what does
not depend on the load, and the CPU figures are given with the load they were taken at:
- ngspice's own counts (transient iterations and time points, from `rusage all`; a copy of the
  run deck with `rusage all` after each analysis for the profile);
- instructions, counted by valgrind's cachegrind on decks cut from ss sample 1's run deck: the
  parse alone (the deck up to its first analysis), the first calibration trial, the first two;
- paired CPU: the run decks of the bench before and after, run side by side on ss sample 1
  (`/usr/bin/time`), and both benches' `signoff sim` on ss samples 1 to 6 side by side (`-j 1`
  each), so that both met the same load.

Every check below is on the sample's own header and cells from a `signoff sim` run folder, run
by hand through benches/offset.sh with signoff's environment (`SIGNOFF_*`, `SPICE_USERINIT_DIR`)
set to that folder's values; the reference for ss sample 1 is run ref_ss20's sample 1 (the bench
before): codes 28 30 29 31 31 29 32 29, residual 11.906 / 8.925 / 4.176 mV at codes 1 / 31 / 62,
before_mv 16.044 mV.

## Where the instructions go (ss sample 1, the bench before)

| part | instructions |
|---|---|
| a deck's parse (the kit's models, subcircuit and parameter expansion) | 2.27 G |
| the set-up of a deck's first analysis (once a deck; 1.78 G of it in string compares) | 4.89 G |
| a calibration trial (its op, 23 iterations, and 3.28 ns, 435 transient iterations) | 5.31 G (11.5 M an iteration) |

The run deck then spends about 100 G in 8,679 transient iterations; both decks' parse and first
set-up about 14 G. The deck's fixed costs cannot be shared between the two decks: the run deck's
`.ic` lines hold the op deck's solution, so they must be in its text before it is parsed, and
ngspice sets no `.ic` from its control language.

## Profile before and after (ss sample 1)

Cumulative counts after each analysis (copies of the run decks with `rusage all` after each;
prof_old and prof_new), and the two run decks' user time side by side:

| step | before: transient iterations / time points | after |
|---|---|---|
| calibration, six trials (each an op of 23 iterations and 3.28 ns) | 2,653 / 612 | 2,713 / 612 |
| search at code 1 | 2,954 / 656 (ended at 20.7 ns) | 2,270 / 500 (15.7 ns) |
| search at code 31 | 1,939 / 422 (13.2 ns) | 1,968 / 422 (13.2 ns) |
| search at code 62 | 1,133 / 240 (7.4 ns) | 878 / 188 (5.7 ns) |
| offset_run.sp, all | 8,679 / 1,930 | 7,829 / 1,722 |
| offset_run.sp, user time side by side | 76.0 s | 52.4 s |

The op deck (parse, set-up and 497 iterations of source stepping) is unchanged.

## What was cut, each checked on the same sample

| change (commit) | counts | check |
|---|---|---|
| device bypass (`.option bypass=1`) in the run deck (663290f) | a calibration trial 448 transient iterations against 435 and 4.43 G instructions against 5.31 G (cachegrind, the second trial of a two-trial deck less the one-trial deck); the whole run 8,836 against 8,679 | ss sample 1 (by_ss1): the same codes, residual 11.896 / 8.923 / 4.183 mV against 11.906 / 8.925 / 4.176, before_mv 16.044 (the same); the same search lengths |
| a level at the bound p_s -+ (lr - 0.5 mV) for a slicer that can be the worst by its residual alone (b9bbc26) | 7,829 transient iterations against 8,836; code 1 ended 3 periods sooner, code 62 one. Over the 20 samples (with bypass) 2.6% fewer iterations at ss and 1.2% more at tt than the bench before (below): at code 62 a period fewer in most samples, at code 1 more or fewer levels as the worst slicers fall | ss sample 1 (bnd_ss1): the same codes (the calibration is untouched), residual 12.043 mV against 11.896 (the trips follow the decisions before them by up to about 1 mV: docs/notes/offset-bench-search.md), step_mv 0.244 against 0.473; before_mv 16.044 (the same). res_c62 is now 0.11 mV: every slicer at code 62 was left once its bracket lay within lr, at about p_s -+ 11.4 mV, whose middle is near p_s; res_c62 was a bound before as well (3.8 to 5.6 mV in every sample, the middle of a bracket of several mV) and step_c62 gives the bracket (23.1 mV) |
| the charge tolerance by the corner's process: ngspice's own 0.01 pC at ff, 0.1 pC at tt and ss as before (c5132d6) | ff sample 1: 20,773 transient iterations against 26,830 (0.1 pC, the bench before), 3,511 time points against 2,605 | below |

**ff's charge tolerance.** At ff the bench before (0.1 pC) and the same sample at ngspice's
own 0.01 pC without bypass (run acc_ff1, the most exact of the settings tried) disagree:

| ff sample | setting (run) | codes | residual 1 / 31 / 62 (mV) | before_mv | transient iterations |
|---|---|---|---|---|---|
| 1 | 0.1 pC, the bench before (ref_ff1) | 27 29 29 30 31 29 32 29 | 15.893 / 8.889 / 4.03 | 17.97 | 26,830 |
| 1 | 0.1 pC, bypass (b13_ff1) | 27 30 29 30 31 29 32 29 | 14.495 / 8.397 / 13.04 | 17.973 | 31,140 |
| 1 | 0.03 pC, bypass (new_ff1) | 28 30 29 30 31 29 32 29 | 12.49 / 6.164 / 10.05 | 17.112 | 24,040 |
| 1 | 0.01 pC, no bypass (acc_ff1) | 28 30 29 30 31 29 32 29 | 12.541 / 6.165 / 10.05 | 17.742 | 22,947 |
| 1 | 0.01 pC, bypass and bound levels, the bench now (n3_ff1) | 28 30 29 30 31 29 32 29 | 12.498 / 6.164 / 0.02 | 17.742 | 20,773 |
| 2 | 0.1 pC, the bench before (ref_ff2) | 32 30 31 31 31 32 30 30 | 11.091 / 9.176 / 9.04 | 6.194 | 30,293 |
| 2 | 0.01 pC, no bypass (acc_ff2) | 32 30 31 31 31 32 31 30 | 10.575 / 7.162 / 4.03 | 6.193 | 23,693 |
| 2 | the bench now (n3_ff2) | 32 30 31 31 31 32 31 30 | 11.251 / 7.161 / 0.02 | 6.195 | 21,811 |

At ff 0.1 pC moved a code by one in both samples (slicers 0 and 1 of sample 1, slicer 6 of
sample 2) and sample 1's residual by 3.4 mV; 0.01 pC gave the codes of the documented run of the
bench of commit 52071be, which ran at 0.01 pC (run fin_ff2 in docs/notes/offset-bench-search.md:
28 30 29 30 31 29 32 29 for sample 1), in fewer iterations than 0.1 pC (about six a time point
against ten). The ff figures of the round before (new_ff20, pending's lane:spec:offset_residual)
were taken at 0.1 pC and carry its error; the ff run below replaces them. At tt and ss 0.1 pC
had given the codes of 0.01 pC on ss sample 1 (docs/notes/offset-bench-minute.md) and is kept.
In ff samples 1 and 2, 5 and 7 of a run's nine ops fell back to dynamic gmin stepping in the bench now, 3 and 7 in the bench before.

## Tried and not kept

| attempt | effect | why not kept |
|---|---|---|
| read each calibration trial's first decision (one clock cycle a trial: the trial 1.61 ns against 3.28) | half the calibration's transient | the first decision after the operating point is not the second: over the six trials of nine samples (ss 1 to 4, ff 1 to 3, tt 1 and 2; the bench before with both decisions read), phase 0's first decision was 0 where its second was 1 in 38 of 216 trial decisions, phase 1's in 4 of 216 (never the other way); such a run gave other codes in tt sample 2 (31 29 30 30 31 32 30 30 against 32 31 32 32 31 32 31 30) and ff sample 3. docs/notes/offset-first-decision.md holds |
| read phase 1's first decision only (2.44 ns a trial) | a quarter of the calibration | 4 of its 216 decisions differ (above), in 4 of the 9 samples |
| use each search's warm-up decisions | about a period a code | not tried: the same first decisions after an operating point |
| the searches' pauses on a node that carries the time (`stop when v(tnow) > t`, a B source V = time) in place of `stop when time > t`, which sets a breakpoint after which ngspice restarts its step at a tenth (5, 10, 20, 40 ps) | ss sample 1: 1,694 time points against 1,722, 7,828 transient iterations against 7,829 | the pauses then fall at the first time point past their instant, the levels move with the time step, and the code-1 search took two periods more (19.0 ns against 15.7; residual 11.972 mV): no gain |
| clk0 as a B source (the same trapezoid, no breakpoints) | a calibration trial 368 transient iterations against 435 | ngspice then stepped 50 ps across each 50 ps clock edge: the edge was not resolved |
| `tran 50p` in place of `tran 5p` (a larger first step) | 100 time points a trial against 102 | no gain |
| `reltol=2e-3`; `reltol=2e-3 abstol=1e-10 vntol=1e-5`; `itl4=3` | 431, 422 and 435 transient iterations a trial against 435, the same time points | no gain |
| the calibration's six trials as one transient, code sources altered in pauses | not built | each trial moves a ladder's output by up to 16 codes; the ladders settle to 1/4 LSB in 7.1, 9.8 and 5.0 us at tt, ss and ff (settle bench, docs/blocks.md): some 6,000 clock periods, or, with the clocks held low meanwhile, a settling transient that costs about what an op of 23 iterations does (40 us with the clocks low took about 1.6 CPU-s: docs/notes/offset-bench-one-transient.md) after which the decisions were wrong for several cycles in that note's one-transient bench, so each trial would keep at least its two cycles. Nothing to gain |
| the three searches in one transient | not built | the same: codes 1, 31 and 62 lie 30 codes apart, a full-scale settling each, and each search's first decision is not used either way |
| a shorter settling interval | | the levels are set 0.35 T after the other phase's edge, and the period is the clock's: a shorter settling does not shorten a transient; each calibration trial already ends 10 ps after its last reading |
| fewer held `.ic` nodes | | the round before: with only vbg, ibias_dac, vref, vhi and vlo held every transient's op fell back to dynamic gmin stepping (about 650 iterations); an op now takes 23 iterations |

## CPU per run

Each run is `signoff sim signoff/lane.toml offset_design --corner C --samples 20 -j 3 --out
build/NAME` (cpu_min is the bench's own: its shell's and its ngspice runs' user and system time;
"all" is `/usr/bin/time` around the command, signoff's own work included). The load average is
the machine's (8 cores, shared with other workers' lane and loop runs) at the run's start and end.

| corner | bench | run | cpu_min a run | all | wall | load |
|---|---|---|---|---|---|---|
| ss | now (c5132d6) | cut3_ss20 | 0.92 to 1.54, mean 1.24 | 1464 CPU-s | 8 min 45 s | 8.2 to 7.4 |
| tt | now (c5132d6) | cut3_tt20 | 0.84 to 1.55, mean 1.17 | 1390 CPU-s | 8 min 9 s | 7.4 to 6.7 |
| ff | now (c5132d6) | cut3_ff20 | 2.13 to 3.22, mean 2.60 | 3105 CPU-s | 17 min 58 s | 6.7 to 4.0 |
| ss | before (56a66c9) | ref_ss20 (`-j 2`) | 0.86 to 1.37, mean 1.14 | 1346 CPU-s | 11 min 49 s | about 5 to 7 |
| tt | before (56a66c9) | ref_tt20 (`-j 2`) | 1.03 to 1.80, mean 1.34 | 1592 CPU-s | 14 min 2 s | about 6 to 7 |
| ss | before, side by side with now | pair_old_ss6 (`--samples 6 -j 1`) | 1.09 to 1.58, mean 1.30 (1.32 1.58 1.34 1.32 1.09 1.16) | 464 CPU-s | 7 min 54 s | 6.6 to 6.0 |
| ss | now, side by side with before | pair_new_ss6 (`--samples 6 -j 1`) | 1.03 to 1.22, mean 1.13 (1.06 1.22 1.03 1.21 1.18 1.05) | 401 CPU-s | 6 min 50 s | 6.6 to 6.0 |

The runs of the bench before were made in a copy of this worktree's tree at commit 56a66c9
(build/ref_src, `git archive`), so that the bench's files could change meanwhile. At ff the bench
before was not run today beyond samples 1 and 2 (ref_ff1, ref_ff2, above); the round before gave
3.56 to 5.16 (mean 4.20) at a load of 7 to 13 (new_ff20).

The rows' 60 runs at these figures: about 20 x (1.17 + 1.24 + 2.60) = 100 CPU-minutes, against
about 155 in the round before; CI's last run (commit 71b3e8a, pending's ci-time) used 263.5 of its
330 CPU-minutes without this bench and lane133.

## Agreement with the bench before

The bench before is that of commit 56a66c9 (this worktree's HEAD before this round), run today
on the same 20 samples (ref_ss20, ref_tt20); the figures are each run's own lines.

**ss** (cut3_ss20 against ref_ss20):

| sample | codes, ref_ss20 | codes, cut3_ss20 | residual at code 1 / 31 / 62, ref_ss20 | cut3_ss20 | before_mv ref_ss20 / cut3_ss20 | cpu_min ref_ss20 / cut3_ss20 |
|---|---|---|---|---|---|---|
| 1 | 28 30 29 31 31 29 32 29 | 28 30 29 31 31 29 32 29 (the same) | 11.906 / 8.925 / 4.176 | 12.043 / 8.923 / 0.11 | 16.044 / 16.044 | 1.00 / 0.92 |
| 2 | 32 31 32 32 31 32 31 30 | 32 31 32 32 31 32 31 30 (the same) | 13.372 / 9.943 / 4.176 | 13.61 / 8.93 / 0.11 | 10.078 / 9.699 | 0.86 / 1.10 |
| 3 | 30 30 32 31 30 31 33 29 | 30 30 32 31 30 31 33 29 (the same) | 13.006 / 9.946 / 4.182 | 12.958 / 10.12 / 0.11 | 12.732 / 12.732 | 1.14 / 1.13 |
| 4 | 29 30 30 33 29 30 30 32 | 29 30 30 33 29 30 30 32 (the same) | 9.072 / 8.161 / 3.835 | 9.038 / 8.134 / 0.111 | 13.237 / 13.504 | 1.13 / 1.22 |
| 5 | 30 32 32 32 33 30 33 32 | 30 32 32 32 33 30 33 32 (the same) | 11.199 / 8.918 / 4.174 | 11.206 / 9.211 / 0.113 | 15.559 / 15.56 | 1.01 / 1.11 |
| 6 | 30 32 33 31 32 30 30 28 | 30 32 33 31 32 30 30 28 (the same) | 8.847 / 5.869 / 4.169 | 9.252 / 5.868 / 0.109 | 17.578 / 17.446 | 1.22 / 1.00 |
| 7 | 30 33 32 31 33 30 32 33 | 30 33 32 31 33 30 32 33 (the same) | 10.486 / 8.932 / 4.176 | 11.119 / 9.196 / 0.113 | 12.862 / 13.241 | 1.05 / 1.07 |
| 8 | 31 31 31 31 31 32 32 31 | 31 31 31 31 31 32 32 31 (the same) | 9.245 / 7.021 / 4.174 | 9.232 / 7.021 / 0.119 | 9.951 / 9.951 | 0.94 / 1.08 |
| 9 | 30 31 30 31 30 31 32 31 | 30 32 30 31 30 31 32 31 (slicers 1) | 12.818 / 8.921 / 4.175 | 12.838 / 6.89 / 0.11 | 7.905 / 7.903 | 0.96 / 1.27 |
| 10 | 30 30 31 32 31 28 30 29 | 30 31 31 32 31 28 30 29 (slicers 1) | 14.03 / 9.951 / 4.172 | 14.198 / 10.711 / 0.109 | 12.981 / 12.982 | 1.08 / 1.33 |
| 11 | 31 30 32 31 31 30 31 31 | 31 30 32 31 31 30 31 31 (the same) | 12.092 / 8.926 / 4.182 | 11.769 / 9.501 / 0.111 | 7.884 / 7.88 | 1.08 / 1.10 |
| 12 | 31 33 29 30 31 33 31 32 | 31 33 29 30 31 33 31 32 (the same) | 13.211 / 6.885 / 4.173 | 13.037 / 6.884 / 0.109 | 11.723 / 11.727 | 1.36 / 1.46 |
| 13 | 32 31 33 31 30 32 30 31 | 32 31 33 31 30 32 30 31 (the same) | 15.569 / 8.416 / 4.173 | 15.559 / 8.415 / 0.108 | 12.866 / 12.866 | 1.25 / 1.43 |
| 14 | 32 31 32 30 31 31 33 32 | 32 31 32 30 31 31 33 32 (the same) | 10.192 / 8.932 / 4.185 | 9.876 / 8.57 / 0.112 | 11.191 / 11.172 | 1.37 / 1.42 |
| 15 | 32 30 32 30 32 29 33 30 | 32 30 32 30 32 29 33 30 (the same) | 12.112 / 9.937 / 4.18 | 12.306 / 9.805 / 0.112 | 11.715 / 11.719 | 1.21 / 1.54 |
| 16 | 30 31 30 28 30 31 30 29 | 30 31 30 28 30 31 30 29 (the same) | 10.549 / 8.927 / 4.178 | 10.442 / 8.811 / 0.11 | 17.058 / 17.057 | 1.35 / 1.37 |
| 17 | 29 31 30 33 32 31 31 33 | 29 31 30 33 32 31 31 33 (the same) | 8.96 / 5.999 / 4.174 | 8.677 / 5.999 / 0.113 | 14.789 / 14.789 | 1.21 / 1.28 |
| 18 | 34 33 31 30 33 32 29 30 | 34 33 31 30 33 32 29 31 (slicers 7) | 14.064 / 9.938 / 5.624 | 12.196 / 9.698 / 3.044 | 16.818 / 16.817 | 1.21 / 1.32 |
| 19 | 31 31 32 29 30 30 30 30 | 31 31 32 29 30 30 30 30 (the same) | 13.659 / 9.932 / 4.173 | 13.69 / 10.485 / 0.106 | 10.962 / 10.962 | 1.20 / 1.24 |
| 20 | 32 31 32 31 30 32 33 31 | 32 31 32 31 30 32 33 31 (the same) | 16 / 9.941 / 4.177 | 16 / 9.941 / 0.109 | 14.265 / 14.519 | 1.10 / 1.34 |

The same codes in 17 of 20 samples. Samples 9, 10 and 18 each have one slicer one code higher
(slicer 1, slicer 1, slicer 7). In each the trial that differs read a decision still resolving at
its reading, 0.4 T after the edge: q was 0.55, 0.83 and 0.17 V in the bench before (read as 0)
against 1.47, 1.71 and 1.07 V now (read as 1), at trial codes 32, 31 and 31, where the slicer's din
lay 3.0, 2.2 and 1.9 mV below its threshold (copies of both calibrations on those samples reading
din, th and q at each trial: m_old_ssN, m_new_ssN): the comparator's own offset brought its input
there within the range where its decision's timing follows the solver's tolerances, and the two
codes are adjacent. With the same codes the residual is within 0.65 mV of the bench before (sample
7: 11.119 against 10.486 mV; the trips follow the decisions before them by up to about 1 mV,
docs/notes/offset-bench-search.md); sample 18's residual is 12.196 mV against 14.064 with slicer 7
a code higher. residual_mv: 8.68 to 16 mV, mean 11.95, 11 of 20 over 12 mV (before: 8.85 to 16,
mean 12.02, 11 over); before_mv 7.88 to 17.45 mV (7.88 to 17.58); the worst at code 1 in every
sample; step_mv 0.24 to 0.49 mV. Sample 20 reports 16 mV (the search's end) in both. res_c62 is a
bound in both (0.11 mV now, the middle of a bracket of about p_s -+ 11.5 mV; 3.8 to 5.6 mV before,
the middle of a bracket of several mV); res_c31 is resolved only as far as before_mv needs, in both.

**tt** (cut3_tt20 against ref_tt20):

| sample | codes, ref_tt20 | codes, cut3_tt20 | residual at code 1 / 31 / 62, ref_tt20 | cut3_tt20 | before_mv ref_tt20 / cut3_tt20 | cpu_min ref_tt20 / cut3_tt20 |
|---|---|---|---|---|---|---|
| 1 | 28 30 29 31 31 29 32 29 | 28 30 29 31 31 29 32 29 (the same) | 12.498 / 9.013 / 4.09 | 11.852 / 9.012 / 0.04 | 15.417 / 15.418 | 1.49 / 1.24 |
| 2 | 32 31 32 32 31 32 31 30 | 32 31 32 32 31 32 31 30 (the same) | 10.181 / 9.03 / 4.1 | 9.697 / 8.488 / 0.04 | 8.485 / 8.491 | 1.53 / 1.28 |
| 3 | 29 30 31 31 30 31 33 29 | 29 30 31 31 30 31 33 29 (the same) | 11.214 / 9.01 / 4.1 | 11.069 / 9.175 / 0.04 | 10.946 / 10.945 | 1.80 / 1.55 |
| 4 | 29 30 30 33 29 30 30 32 | 29 30 30 33 29 30 30 32 (the same) | 9.371 / 8.257 / 4.09 | 8.941 / 8.257 / 0.04 | 12.112 / 11.86 | 1.54 / 1.28 |
| 5 | 30 32 32 31 33 30 33 32 | 30 32 32 31 33 30 33 32 (the same) | 12.222 / 9.011 / 4.08 | 12.152 / 9.724 / 0.04 | 15.159 / 15.159 | 1.36 / 1.54 |
| 6 | 30 32 33 31 32 30 30 28 | 30 32 33 31 32 30 30 28 (the same) | 8.847 / 5.975 / 4.09 | 9.007 / 5.974 / 0.04 | 17.954 / 17.953 | 1.45 / 1.16 |
| 7 | 30 33 32 31 33 30 32 33 | 30 33 32 31 33 30 32 33 (the same) | 10.836 / 9.028 / 4.1 | 10.823 / 9.098 / 0.04 | 12.976 / 12.982 | 1.52 / 1.45 |
| 8 | 31 31 31 31 31 32 32 31 | 31 31 31 31 31 32 32 31 (the same) | 9.156 / 8.502 / 4.1 | 9.157 / 8.502 / 0.04 | 9.551 / 9.295 | 1.13 / 1.15 |
| 9 | 30 31 30 31 30 31 32 31 | 30 31 30 31 30 31 32 31 (the same) | 12.223 / 8.506 / 4.09 | 12.137 / 8.506 / 0.04 | 7.001 / 7 | 1.22 / 1.21 |
| 10 | 30 31 31 32 31 28 30 29 | 30 31 31 32 31 28 30 29 (the same) | 9.932 / 8.258 / 4.1 | 10.052 / 8.257 / 0.04 | 12.252 / 12.253 | 1.65 / 1.38 |
| 11 | 31 30 32 31 30 30 31 31 | 31 30 32 31 30 30 31 31 (the same) | 11.132 / 9.012 / 4.1 | 11.408 / 8.712 / 0.04 | 7.509 / 7.509 | 1.26 / 1.04 |
| 12 | 31 33 29 30 31 32 31 31 | 31 33 29 30 31 32 31 31 (the same) | 12.322 / 8.256 / 4.09 | 12.234 / 8.255 / 0.04 | 11.349 / 11.348 | 1.23 / 1.22 |
| 13 | 32 31 32 31 30 32 30 31 | 32 31 33 31 30 32 30 31 (slicers 2) | 12.804 / 8.252 / 4.08 | 10.407 / 6.499 / 0.04 | 11.182 / 10.952 | 1.22 / 1.00 |
| 14 | 31 31 32 30 31 31 32 32 | 31 31 32 30 31 31 33 32 (slicers 6) | 11.569 / 8.752 / 4.1 | 11.569 / 6.998 / 0.04 | 11.682 / 10.828 | 1.13 / 1.01 |
| 15 | 31 30 32 30 31 29 33 30 | 31 30 32 30 31 29 33 30 (the same) | 12.366 / 9.03 / 4.1 | 12.304 / 9.03 / 0.04 | 11.066 / 11.065 | 1.46 / 1.11 |
| 16 | 30 31 29 28 30 31 30 29 | 30 31 29 28 30 31 30 29 (the same) | 12.828 / 10.026 / 4.08 | 12.738 / 10.081 / 0.04 | 17.205 / 17.206 | 1.21 / 0.96 |
| 17 | 29 31 30 33 32 31 31 33 | 29 31 30 33 32 31 31 33 (the same) | 8.315 / 5.089 / 4.08 | 8.314 / 5.089 / 0.04 | 13.879 / 13.879 | 1.03 / 0.84 |
| 18 | 33 33 31 30 32 32 29 30 | 33 33 31 30 32 31 29 30 (slicers 5) | 11.51 / 9.008 / 4.1 | 11.851 / 9.008 / 0.04 | 16.17 / 16.17 | 1.30 / 1.00 |
| 19 | 30 31 32 29 30 30 30 30 | 30 31 32 29 30 30 30 30 (the same) | 12.325 / 10.026 / 4.09 | 12.265 / 10.026 / 0.04 | 10.042 / 10.042 | 1.22 / 1.00 |
| 20 | 32 31 32 31 30 32 33 31 | 32 31 32 31 30 32 33 31 (the same) | 13.802 / 10.003 / 4.1 | 13.556 / 10.003 / 0.04 | 13.112 / 13.111 | 1.09 / 1.01 |

The same codes in 17 of 20 samples; samples 13, 14 and 18 each have one slicer a code apart
(slicer 2 and slicer 6 one higher, slicer 5 one lower), the same kind of difference as at ss: the
trial that differs read q at 0.42, 0.89 and 1.65 V in the bench before against 1.25, 0.92 and
0.006 V now (against VDD/2 = 0.9 V), at trial codes 33, 33 and 32 (m_old_ttN, m_new_ttN). With the same codes the residual is within 0.65 mV of the bench
before (sample 1: 11.852 against 12.498 mV); sample 13's is 10.407 against 12.804 mV with slicer 2
a code higher. residual_mv: 8.31 to 13.56 mV, mean 11.08, 7 of 20 over 12 mV (before: 8.31 to
13.80, mean 11.27, 9 over); before_mv 7.00 to 17.95 mV (the same range); the worst at code 1 in
every sample. Sample 20's step_mv is 0: its worst slicer's decisions were not monotonic within
7 uV (named in its log).

**ff** (cut3_ff20; the bench before was not run at ff today beyond samples 1 and 2, above):

| sample | codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | before_mv | step_mv | cpu_min |
|---|---|---|---|---|---|
| 1 | 28 30 29 30 31 29 32 29 | 12.498 / 6.164 / 0.02 | 17.742 | 0.496 | 2.35 |
| 2 | 32 30 31 31 31 32 31 30 | 11.251 / 7.161 / 0.02 | 6.195 | 0.361 | 3.22 |
| 3 | 29 30 31 31 30 31 32 29 | 10.852 / 7.162 / 0.02 | 12.402 | 0.25 | 2.77 |
| 4 | 28 30 29 32 29 30 30 32 | 9.787 / 8.286 / 0.02 | 12.224 | 0.73 | 2.80 |
| 5 | 30 32 32 31 32 29 33 31 | 13.272 / 10.426 / 0.03 | 13.166 | 0.307 | 2.13 |
| 6 | 29 31 33 30 32 30 30 27 | 12.32 / 9.881 / 0.02 | 18.95 | 0.419 | 2.40 |
| 7 | 30 32 32 30 32 30 32 32 | 11.745 / 8.402 / 0.02 | 11.332 | 0.43 | 2.65 |
| 8 | 31 31 31 31 30 32 32 30 | 11.436 / 7.16 / 0.02 | 7.312 | 0.278 | 2.31 |
| 9 | 29 31 30 31 30 31 31 31 | 14.006 / 8.406 / 0.03 | 6.362 | 0.355 | 2.94 |
| 10 | 29 30 30 32 31 28 30 29 | 11.842 / 9.636 / 0.02 | 14.091 | 0.441 | 2.76 |
| 11 | 30 30 32 31 30 29 31 31 | 12.011 / 9.757 / 0.02 | 8.237 | 0.305 | 2.54 |
| 12 | 31 32 29 30 31 32 30 31 | 12.196 / 7.162 / 0.02 | 10.265 | 0.353 | 2.78 |
| 13 | 32 31 32 31 29 31 29 30 | 12.119 / 9.172 / 0.02 | 9.343 | 0.371 | 3.08 |
| 14 | 31 31 31 30 31 31 32 32 | 11.217 / 7.161 / 0.02 | 9.345 | 0.309 | 2.32 |
| 15 | 31 30 31 30 31 29 32 30 | 13.83 / 6.683 / 0.03 | 11.272 | 0.287 | 2.52 |
| 16 | 30 31 29 27 30 31 30 29 | 12.235 / 7.561 / 0.02 | 18.809 | 0.251 | 2.87 |
| 17 | 28 30 29 32 32 30 30 33 | 14.028 / 10.816 / 0.03 | 13.087 | 0.277 | 2.41 |
| 18 | 33 32 31 29 32 31 29 30 | 12.895 / 7.162 / 0.02 | 13.179 | 0.413 | 2.57 |
| 19 | 30 31 32 29 30 30 30 30 | 11.371 / 6.17 / 0.02 | 12.396 | 0.41 | 2.25 |
| 20 | 32 31 31 30 29 32 33 31 | 13.954 / 10.746 / 0.03 | 11.54 | 0.449 | 2.33 |

residual_mv 9.79 to 14.03 mV, mean 12.24, 12 of 20 over 12 mV; before_mv 6.20 to 18.95 mV; the
worst at code 1 in every sample. Against the round before at 0.1 pC (new_ff20: 9.80 to 15.89 mV,
16 of 20 over), 8 samples have codes one higher (slicers 0 and 1 of sample 1, 6 of 2, 7 of 3, 3 of
8 and 11, 0 and 4 of 16, 3 and 5 of 19), never lower, the direction of the charge tolerance's effect on
samples 1 and 2 above (a decision still resolving at its reading, as at ss, may account for some); samples 1, 16 and 19 moved most (15.89, 15.32, 15.12 mV then; 12.50, 12.24,
11.37 now). Sample 4's code-1 search spent its 20 levels a phase with three slicers of phase 0
within 0.7 mV of each other's residual (9.10 to 9.79 mV) and ended at a 0.73 mV bracket (step_mv
0.73, above the 0.5 mV aim); the round before ended there at 0.482 mV.

## What is left

At ss sample 1 the run deck now takes 7,829 transient iterations: the calibration's six trials
2,713 (35%), the code-1 search 2,270, code 31's 1,968 and code 62's 878; both decks' parse and
first set-up about 14 G instructions of about 90 G. The calibration's trials keep two clock cycles
(the first decision after an operating point is biased, above); code 31's search is as long as the
worst offset before trim takes to reach 0.5 mV from a 32 mV bracket (about seven levels, sample 1);
code 1's as long as its worst residual's. The fixed costs cannot be shared between the two decks.
A CPU-minute at ss would take about a fifth less work at today's load, or a quieter machine; the
levers not taken are a coarser resolution than 0.5 mV (one level less for each slicer resolved)
and a larger step limit (100 ps changed codes and gave non-monotonic decisions in the round before;
70 ps was not tried).


## One charge tolerance at every corner (commit 90f95d8)

**Asked.** The tolerance by the process name above (10 fC, ngspice's own, at ff; 100 fC at tt and
ss) is a solver option chosen by corner: one value, checked at every corner, replaces it.

**Runs.** The bench of commit 90f95d8 (the decks without ngspice's transient operating point,
docs/notes/offset-bench-op-fallback.md) with its one tolerance set to 1, 3, 10, 30 and 100 fC
(1e-15 to 1e-13 C), each in a copy of the tree (build/cand_V), samples 1 to 4 at each corner:
`signoff sim signoff/lane.toml offset --corner C --samples 4 -j 4 --out build/ch_C` (runs
build/cand_V/build/ch_C), one run at a time, the candidates of a corner one after another, at a
load average of 3 to 7 on 8 cores (other workers' runs); 1 fC was run at tt and ff only. The
transient iterations are ngspice's own counts (offset_run.log), which do not follow the load;
cpu_min does.

**tt**

| sample | charge tolerance | codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | residual_mv | before_mv | transient iterations | cpu_min |
|---|---|---|---|---|---|---|---|
| 1 | 1 fC | 32 33 33 32 33 33 34 30 | 9.225 / 4.299 / 9.74 | 9.74 | 21.879 | 18,220 | 1.74 |
| 1 | 3 fC | 32 33 33 32 33 33 34 30 | 9.096 / 4.301 / 5.6 | 9.096 | 21.881 | 14,911 | 1.31 |
| 1 | 10 fC | 31 33 33 32 33 33 34 30 | 10.605 / 5.948 / 7.11 | 10.605 | 21.89 | 12,507 | 0.95 |
| 1 | 30 fC | 31 33 33 32 33 33 34 30 | 10.605 / 5.948 / 7.11 | 10.605 | 22.143 | 10,438 | 0.78 |
| 1 | 100 fC | 32 33 33 32 33 33 34 30 | 8.848 / 5.065 / 5.36 | 8.848 | 22.645 | 9,020 | 0.71 |
| 2 | 1 fC | 31 31 33 32 34 30 32 32 | 8.332 / 5.948 / 4.83 | 8.332 | 17.738 | 16,177 | 1.46 |
| 2 | 3 fC | 31 31 33 32 34 30 32 32 | 8.204 / 5.944 / 4.58 | 8.204 | 17.615 | 13,723 | 1.42 |
| 2 | 10 fC | 31 31 33 32 34 30 32 32 | 8.081 / 5.573 / 2.93 | 8.081 | 17.615 | 11,619 | 0.93 |
| 2 | 30 fC | 31 31 33 32 34 30 32 32 | 8.333 / 5.947 / 2.93 | 8.333 | 17.616 | 9,811 | 0.78 |
| 2 | 100 fC | 32 31 33 32 34 30 32 32 | 5.2 / 2.928 / 7.23 | 7.23 | 18.622 | 9,600 | 0.71 |
| 3 | 1 fC | 31 30 33 30 29 33 32 30 | 7.33 / 5.269 / 3.73 | 7.33 | 13.93 | 19,220 | 1.84 |
| 3 | 3 fC | 31 30 33 30 29 33 32 30 | 7.313 / 5.258 / 3.71 | 7.313 | 13.504 | 16,253 | 1.59 |
| 3 | 10 fC | 31 30 33 30 29 33 32 30 | 7.335 / 5.269 / 3.73 | 7.335 | 13.93 | 13,504 | 1.01 |
| 3 | 30 fC | 31 30 33 30 29 33 32 30 | 7.34 / 5.27 / 3.73 | 7.34 | 13.93 | 11,301 | 0.86 |
| 3 | 100 fC | 31 30 33 31 29 33 32 31 | 7.198 / 5.193 / 7.6 | 7.6 | 14.696 | 9,529 | 0.74 |
| 4 | 1 fC | 30 33 32 32 30 32 34 32 | 6.191 / 4.063 / 7.35 | 7.35 | 19.394 | 18,430 | 1.59 |
| 4 | 3 fC | 30 33 32 32 30 32 34 32 | 6.07 / 4.064 / 6.7 | 6.7 | 19.741 | 16,036 | 1.44 |
| 4 | 10 fC | 30 33 32 31 30 32 34 32 | 7.33 / 5.009 / 3.82 | 7.33 | 19.401 | 11,720 | 0.87 |
| 4 | 30 fC | 30 33 32 32 30 32 34 32 | 6.074 / 4.064 / 2.94 | 6.074 | 19.738 | 9,833 | 0.79 |
| 4 | 100 fC | 30 33 32 32 30 32 34 32 | 6.074 / 5.614 / 2.93 | 6.074 | 20.783 | 8,578 | 0.74 |

| tt: samples 1 to 4 | 1 fC | 3 fC | 10 fC | 30 fC | 100 fC |
|---|---|---|---|---|---|
| transient iterations | 72,047 | 60,923 | 49,350 | 41,383 | 36,727 |
| time points | 18,816 | 15,228 | 11,476 | 9,113 | 7,796 |
| cpu_min, mean a run | 1.66 | 1.44 | 0.94 | 0.80 | 0.73 |

**ss**

| sample | charge tolerance | codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | residual_mv | before_mv | transient iterations | cpu_min |
|---|---|---|---|---|---|---|---|
| 1 | 3 fC | 31 33 33 32 33 33 34 30 | 8.111 / 5.886 / 4.677 | 8.111 | 21.562 | 13,184 | 1.38 |
| 1 | 10 fC | 31 33 33 32 33 33 34 30 | 8.109 / 5.891 / 4.675 | 8.109 | 21.569 | 11,067 | 0.83 |
| 1 | 30 fC | 31 33 33 32 33 33 34 30 | 8.11 / 5.891 / 4.675 | 8.11 | 21.569 | 9,330 | 0.60 |
| 1 | 100 fC | 31 33 33 32 33 33 34 30 | 8.109 / 5.891 / 4.675 | 8.109 | 21.57 | 8,370 | 0.78 |
| 2 | 3 fC | 31 31 33 32 34 30 32 31 | 6.578 / 4.851 / 3.016 | 6.578 | 17.522 | 13,113 | 1.04 |
| 2 | 10 fC | 31 31 33 32 34 30 32 31 | 6.587 / 4.857 / 3.03 | 6.587 | 17.523 | 11,065 | 0.87 |
| 2 | 30 fC | 31 31 33 32 34 30 32 31 | 6.099 / 4.606 / 2.905 | 6.099 | 17.523 | 9,781 | 0.73 |
| 2 | 100 fC | 31 31 33 32 34 30 32 31 | 6.097 / 4.607 / 2.955 | 6.097 | 17.523 | 8,792 | 0.84 |
| 3 | 3 fC | 31 30 33 30 29 33 32 30 | 5.95 / 4.575 / 3.06 | 5.95 | 13.421 | 13,506 | 1.28 |
| 3 | 10 fC | 31 30 33 30 29 33 32 30 | 5.955 / 4.579 / 3.044 | 5.955 | 13.421 | 11,267 | 0.86 |
| 3 | 30 fC | 31 30 33 30 29 33 32 30 | 5.954 / 4.578 / 3.052 | 5.954 | 13.077 | 9,481 | 0.71 |
| 3 | 100 fC | 31 30 33 30 29 33 32 30 | 5.574 / 4.387 / 7.132 | 7.132 | 12.97 | 9,465 | 0.88 |
| 4 | 3 fC | 30 33 32 31 30 32 34 32 | 4.09 / 5.197 / 1.45 | 5.197 | 19.89 | 14,835 | 1.37 |
| 4 | 10 fC | 30 33 32 31 30 32 34 32 | 4.098 / 5.2 / 1.455 | 5.2 | 19.889 | 12,341 | 0.81 |
| 4 | 30 fC | 30 33 32 31 30 32 34 32 | 4.092 / 4.797 / 1.057 | 4.797 | 19.438 | 10,350 | 0.73 |
| 4 | 100 fC | 30 33 32 31 30 32 34 32 | 3.78 / 4.931 / 5.518 | 5.518 | 20.084 | 10,599 | 0.98 |

| ss: samples 1 to 4 | 3 fC | 10 fC | 30 fC | 100 fC |
|---|---|---|---|---|
| transient iterations | 54,638 | 45,740 | 38,942 | 37,226 |
| time points | 13,702 | 10,847 | 8,781 | 8,084 |
| cpu_min, mean a run | 1.27 | 0.84 | 0.69 | 0.87 |

**ff**

| sample | charge tolerance | codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | residual_mv | before_mv | transient iterations | cpu_min |
|---|---|---|---|---|---|---|---|
| 1 | 1 fC | 32 33 33 32 33 33 35 30 | 10.755 / 5.982 / 7.11 | 10.755 | 23.653 | 18,628 | 2.23 |
| 1 | 3 fC | 32 33 33 32 34 33 35 30 | 10.63 / 5.022 / 7.12 | 10.63 | 23.529 | 20,924 | 2.08 |
| 1 | 10 fC | 32 33 34 32 33 33 35 30 | 10.755 / 5.984 / 7.1 | 10.755 | 23.653 | 18,701 | 1.85 |
| 1 | 30 fC | 32 33 34 32 34 33 35 30 | 10.756 / 5.981 / 7.11 | 10.756 | 24.531 | 19,823 | 1.93 |
| 1 | 100 fC | 31 33 33 32 34 33 35 30 | 12.758 / 6.025 / 13.87 | 13.87 | 24.031 | 28,379 | 2.04 |
| 2 | 1 fC | 32 31 33 32 34 30 32 32 | 7.248 / 5.236 / 8.77 | 8.77 | 19.293 | 22,235 | 2.18 |
| 2 | 3 fC | 32 31 33 32 34 30 32 32 | 7.124 / 5.236 / 8.75 | 8.75 | 18.796 | 23,354 | 1.99 |
| 2 | 10 fC | 32 31 33 32 34 30 32 32 | 8.248 / 5.981 / 11.04 | 11.04 | 19.673 | 24,199 | 1.95 |
| 2 | 30 fC | 32 32 33 33 34 30 32 32 | 7.255 / 5.239 / 3.58 | 7.255 | 19.925 | 20,023 | 2.17 |
| 2 | 100 fC | 32 31 33 32 34 30 32 32 | 8.249 / 5.981 / 16 | 16 | 19.799 | 28,109 | 2.08 |
| 3 | 1 fC | 31 30 33 31 29 33 32 31 | 8.617 / 5.981 / 5.09 | 8.617 | 14.816 | 18,963 | 2.16 |
| 3 | 3 fC | 31 30 33 31 29 33 32 31 | 8.618 / 5.981 / 5.09 | 8.618 | 14.315 | 20,088 | 1.51 |
| 3 | 10 fC | 31 30 33 31 29 33 32 31 | 8.874 / 5.981 / 9.99 | 9.99 | 15.069 | 23,043 | 1.86 |
| 3 | 30 fC | 31 30 33 31 29 33 32 31 | 9.249 / 5.981 / 5.6 | 9.249 | 14.941 | 20,614 | 2.28 |
| 3 | 100 fC | 31 30 33 31 29 33 32 31 | 9.249 / 5.984 / 16 | 16 | 15.948 | 27,777 | 2.31 |
| 4 | 1 fC | 31 33 32 32 30 32 34 32 | 8.129 / 5.622 / 4.58 | 8.129 | 20.606 | 18,172 | 2.11 |
| 4 | 3 fC | 31 33 32 32 30 33 34 32 | 6.627 / 4.502 / 7.15 | 7.15 | 20.006 | 23,075 | 1.91 |
| 4 | 10 fC | 30 33 32 32 30 33 34 32 | 8.122 / 5.62 / 9.55 | 9.55 | 20.61 | 22,650 | 1.92 |
| 4 | 30 fC | 31 33 32 32 30 32 34 32 | 8.131 / 6.568 / 4.58 | 8.131 | 22.024 | 19,509 | 1.95 |
| 4 | 100 fC | 31 33 32 32 31 33 34 32 | 7.249 / 4.043 / 16 | 16 | 20.681 | 28,248 | 2.15 |

| ff: samples 1 to 4 | 1 fC | 3 fC | 10 fC | 30 fC | 100 fC |
|---|---|---|---|---|---|
| transient iterations | 77,998 | 87,441 | 88,593 | 79,969 | 112,513 |
| time points | 18,843 | 17,238 | 14,483 | 10,637 | 10,592 |
| cpu_min, mean a run | 2.17 | 1.87 | 1.90 | 2.08 | 2.15 |

**Reading.** In some samples the calibration ends a code apart at each change of tolerance (tt
samples 1 and 4, ff samples 1, 2 and 4; even between 1 and 3 fC at ff): a trial decision still
resolving at its reading, as in the round above; either code is the calibration's, and the
figures are compared where the codes are the same.
- ss: 3 and 10 fC give the same residuals within 0.01 mV in all four samples (before_mv within
  0.01 mV); 30 fC lies 0.49 mV under in sample 2 and 0.40 mV under at code 31 in sample 4, and
  100 fC moves code 62 by up to 4.1 mV (sample 3: 7.132 against 3.06 mV).
- tt: 3 fC has the codes of 1 fC in all four samples, residual_mv within 0.13 mV in samples 2 and
  3, 0.65 mV in sample 4 (6.70 against 7.35, code 62) and at least 0.64 mV in sample 1 (slicer 0
  at code 62 left at its bracket within 9.1 mV at 3 fC, 9.74 mV at 1 fC): within the 1 mV by which
  the trips follow the decisions before them (docs/notes/offset-bench-search.md). 10 fC agrees
  within 0.25 mV where its codes are the same (samples 2 and 3); 100 fC moves a code in three of
  four.
- ff: with the codes of 1 fC (samples 2 and 3) 3 fC gives the same residuals within 0.02 mV, and
  10 fC does not: 11.04 against 8.77 mV in sample 2 and 9.99 against 8.617 in sample 3, code 62's
  trip 2.3 and 4.9 mV farther from its prediction; 30 fC moves codes in three of four and lies
  0.63 mV over in sample 3, and 100 fC reports the search's end (16 mV) at code 62 in three of
  four. So ngspice's own 10 fC, which the bench carried at ff, had not converged there: the ff
  figures of the rounds before (the nine misses of m_off_ff20, all at code 62, among them) were
  taken at a tolerance whose error at code 62 was 2.3 and 4.9 mV in these samples.

**Choice: 3 fC at every corner** (gen_offset.py, CHGTOL): the largest of the tolerances tried
whose figures agree with 1 fC's at every corner within the bench's own 1 mV, and at ff within
0.02 mV. Its cost over samples 1 to 4, in transient iterations: at tt 60,923 against 36,727 for the
100 fC carried there before (+66%) and 72,047 for 1 fC; at ss 54,638 against 37,226 (+47%); at ff
87,441 against 88,593 for 10 fC (the same) and 77,998 for 1 fC (fewer iterations, but 18,843 time
points against 17,238). The 20-sample runs of the bench with it: docs/notes/offset-trim-middle.md,
"On the bench of commit 90f95d8" (78.2 CPU-minutes for the 60 runs).

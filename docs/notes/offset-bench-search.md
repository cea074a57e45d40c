# offset bench: held references and a steered search on the shared din, about 5 times faster, still over CI's budget

**What the bench is now.** `offset_design` in signoff/lane.toml is a command bench,
benches/offset.sh, whose two decks benches/blocks/gen_offset.py writes (its docstring gives the
method). In short:
- the circuit is the first version's (the lane's front end, references and eight slicers on one
  din), with the references first in the deck;
- offset_op.sp solves it once from a cold start (gmin stepping, about 15 s) and prints it whole;
  offset_run.sp, the same circuit, holds bgr's and dacref's nodes and vbg, ibias_dac, vref, vhi
  and vlo there by .ic lines (benches/nodeset.sh), so that each of its transients' operating
  points converges in about 25 Newton iterations in place of gmin stepping;
- both decks use KLU. The first version ran on ngspice's default solver (its logs say "Using
  SPARSE 1.3"), where the project's other large benches use `.option klu`;
- the calibration is the first version's: six trials of two clock cycles, each from its own
  operating point, the second decision read;
- each threshold code's trips are searched in one transient from the operating point. The control
  script pauses it 0.35 T after every clock edge, reads the decisions of the phase whose edge comes
  next (0.4 T after its last edge) and din just before that edge, and sets the driver for that
  phase's next level: the middle of the widest bracket among its four slicers that can still be
  the code's worst residual (or, at code 31, the worst offset before trim), until those brackets
  are at most 0.5 mV wide, or 20 levels a phase are spent. A slicer that cannot be the worst keeps
  a wider bracket; its own figures (res_cC_sS, before_sS) are then the middle of that bracket, a
  bound, and the bracket is in the run's log; step_cC is the widest bracket of a slicer that can
  still be the code's worst (the resolution of res_cC);
- a check that both decks drew the same mismatch sample: each slicer's threshold at the run's
  first operating point (the same state as offset_op.sp's op) within 10 uV of offset_op.sp's.
  With `--samples 2` at tt the eight thresholds of each sample agreed to the 1 uV printed (0.852716
  to 0.852780 V in sample 1, 0.854357 to 0.854406 V in sample 2: the ladders' mismatch spreads
  them by tens of uV).

**Versions measured.** A: commit 824fa52, every bracket searched to 0.5 mV. B: commits bfe45f0
and 54cdb0c (the bench now; the same decks, the latter keeps ngspice's stderr in a file of its
own), only the brackets that can hold a code's worst figure, and the driver's new levels
through 1 kohm and 20 fF (20 ps) in place of a jump. An attempt with a front end for each slicer
measured 3 mV less at code 1 and was not kept (docs/notes/offset-bench-own-front-ends.md).

**CPU.** Each figure is the bench's own cpu_min (user and system time of the bench and its
ngspice runs) of one run of `signoff sim signoff/lane.toml offset --corner C --samples N -j 1`
(version A; the bench was named offset then) or `offset_design` (version B), on this machine
shared with other work (load average 6 to 12 on 8 cores):

| run | version A | version B | the first version |
|---|---|---|---|
| tt, no mismatch | 2.61 (3766 time points) | 3.03 (3770) | 1044 CPU-s, 17.4 min (`/usr/bin/time`) |
| ss, no mismatch | 2.34 (3376) | 2.76 (3475) | 920 CPU-s (offset_prof; docs/notes/offset-residual.md) |
| ff, no mismatch | 3.86 (3964) | 4.03 (4021) | 1272 CPU-s, 21.2 min (`/usr/bin/time`) |
| tt, samples 1 and 2 | 5.39 (7317), 4.97 (6899) | 3.27 (4094), 3.45 (4387) | about 1300 CPU-s a sample (docs/notes/offset-bench-cpu.md) |
| tt, 20 samples (`--samples 20 -j 3`) | | 3.27 to 4.77, 4817 CPU-s for the 20 (`/usr/bin/time`), 4.0 a run | |

Without mismatch the eight slicers trip together and the bound saves no level: version B's run
at tt took the same levels as A's (7 a code) and 3770 time points against 3766; the difference
in CPU is the machine's load.

Of a run of version A at tt without mismatch (ngspice's rusage): offset_op.sp 20 s (15.6 s of
gmin stepping); offset_run.sp 190 s, of which 178 s analysis, 133 s of it loading the matrix:
14,680 transient iterations at 12 ms each. With mismatch the four slicers of a phase trip at
different levels, and version A's searches took 14 to 20 levels a code in place of 7.

Where an iteration's time goes (scratch decks of the one-front-end attempt, a 3.2 ns trial at tt
without mismatch, loads 5 to 12, so roughly): 7.1 s of transient with the references replaced by
ideal sources, 1.9 s with the eight ladders replaced as well (a source behind 100 kohm and
0.5 pF each). The eight DAC ladders, static within a trial, take about three quarters of the
transient's time; they are the product's cells and stay in.

**20 samples at tt** (version B, `signoff sim signoff/lane.toml offset_design --corner tt
--samples 20 -j 3`, run folder fin_tt20). Samples 14 and 18 failed their own figure check in that
run: an ngspice note ("condition met", on stderr, unbuffered) landed inside a figure's line
(res_c1_s5, res_c31_s0), since the bench wrote ngspice's stdout and stderr to one file. Commit
54cdb0c gives each its own file; both samples were run again with it by hand (benches/offset.sh
with the run's own header.spice and cells.spice, build/rerun), to the same figures as the
failed runs' logs.

| sample | calibration codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | before_mv |
|---|---|---|---|
| 1 | 28 30 29 31 31 29 32 29 | 14.348 / 8.26 / 5.45 | 14.395 |
| 2 | 32 30 31 31 31 32 31 30 | 12.334 / 8.137 / 4.19 | 8.022 |
| 3 | 29 30 31 31 30 31 32 29 | 12.666 / 8.638 / 3.06 | 11.568 |
| 4 | 29 30 30 33 29 30 30 32 | 9.358 / 8.263 / 4.07 | 12.993 |
| 5 | 30 32 32 31 33 30 33 32 | 13.545 / 8.254 / 3.86 | 15.416 |
| 6 | 30 32 33 31 32 30 30 28 | 8.835 / 7.161 / 1.85 | 17.321 |
| 7 | 30 33 32 31 33 30 32 33 | 12.273 / 8.159 / 3.83 | 12.978 |
| 8 | 31 31 31 31 30 32 32 31 | 10.417 / 8.252 / 4.1 | 9.142 |
| 9 | 30 31 30 31 30 31 32 31 | 13.56 / 8.254 / 4.95 | 7.121 |
| 10 | 30 31 31 32 31 28 30 29 | 11.921 / 8.267 / 3.82 | 12.243 |
| 11 | 31 30 32 31 30 29 31 31 | 9.583 / 8.262 / 3.04 | 7.013 |
| 12 | 32 33 29 30 31 33 31 32 | 14.048 / 8.139 / 5.86 | 13.358 |
| 13 | 33 32 33 31 30 32 30 31 | 11.444 / 8.135 / 4.09 | 13.848 |
| 14 | 31 31 32 30 31 31 33 32 | 13.225 / 8.252 / 3.86 | 12.982 |
| 15 | 31 30 32 30 31 29 33 30 | 12.791 / 8.163 / 5.46 | 10.943 |
| 16 | 30 31 29 28 30 31 30 29 | 13.068 / 8.154 / 5.82 | 17.99 |
| 17 | 29 31 30 33 32 31 31 33 | 9.172 / 6.888 / 2.73 | 15.423 |
| 18 | 33 33 31 30 32 31 29 30 | 11.445 / 8.266 / 5.47 | 15.922 |
| 19 | 30 31 32 29 30 30 30 30 | 12.318 / 8.141 / 4.95 | 10.021 |
| 20 | 32 31 32 31 30 32 33 31 | 16 / 8.129 / 6.85 | 13.891 |

residual_mv is the code-1 figure in every sample: 8.84 to 16 mV, mean 12.12 mV; 12 of the 20
are over 12 mV. In sample 20 slicer 0 (code 1, calibration code 32) decided 1 down to 16 mV
below its prediction, the search's end, reported as 16 mV. At code 31 the worst is 6.89 to
8.64 mV, at code 62 1.85 to 6.85 mV; before_mv 7.01 to 17.99 mV. The first version's samples 1 and 2
gave 11.47 and 12.69 mV (docs/notes/offset-residual.md); its deck put the front end before the
references, so its samples are not these (its calibration codes differ from these in one slicer
in sample 1 and in five in sample 2). Why code 1 misses is in docs/notes/offset-residual.md (the
calibration's rounding, the codes clipped at 0, the offset's change with common mode); the
history effect below adds up to about 1 mV there.

**Agreement with the first version (no mismatch).** The first version's figures: tt and ff from
its runs on this machine (`signoff sim build/old_lane.toml offset_design --corner C --samples 0`,
the lane.toml of commit 9d368b7, 1044 and 1272 CPU-s), ss from docs/notes/offset-residual.md.
Calibration code 31 for all eight slicers in every run.

| corner | the first version: code 1 / 31 / 62, before (mV) | version A | version B |
|---|---|---|---|
| tt | 9.115 / 5.595 / 1.90, 2.665 | 9.206 / 5.100 / 1.83, 2.170 | 9.171 / 5.104 / 1.83, 2.174 |
| ss | 8.64 / 5.97 / 0.93, 3.04 | 8.938 / 6.032 / 0.106, 3.102 | 8.784 / 6.001 / 0.110, 3.071 |
| ff | 8.739 / 3.196 / 2.33, 0.266 | 8.626 / 3.416 / 3.37, 0.486 | 8.625 / 3.415 / 3.38, 0.485 |

The differences, up to about 1 mV, are of the size of the history effect below and of the first
version's creep (docs/notes/offset-bench-drift.md): that version measured each trip tens of
cycles into a staircase, this one 2 to 20 levels into a search.

**Largest time step.** 50 ps (20 ps in the first version). Version B's deck at tt without
mismatch, run by hand with 20 ps (build/exp/tm20sd): the same calibration codes and levels, and
9.171 / 5.099 / 1.83 mV, before 2.169 mV, against 9.171 / 5.104 / 1.83 mV and 2.174 mV with 50 ps;
4777 time points against 3770. The one-front-end attempt's deck gave the same codes and trips
within 1 uV with 20, 50 and 100 ps (docs/notes/offset-bench-own-front-ends.md).

**The trip depends on the decisions before it, by up to about 1 mV at code 1.** Sample 2 at tt,
the same deck run four ways, each with the same calibration codes (32 30 31 31 31 32 31 30):

| run | levels of the code-1 search | residual at code 1 (slicer 2) | at code 31 |
|---|---|---|---|
| version A (full search) | 19 | 11.542 mV | 8.169 mV |
| version A with `.option bypass=1` (a copy by hand) | 17 | 12.446 mV | 8.179 mV |
| bound search, driver jumps (a copy by hand) | 12 | 11.565 mV | 8.230 mV |
| version B | 8 | 12.334 mV | 8.137 mV |

In both version B and the bound search with jumps, slicer 2's first four levels (the fourth at
0.656232 V, decided 1, and at 0.656022 V, decided 0) put its trip between 0.656022 and 0.656232 V.
Version B's next levels (a 1 at 0.662 V, then 0s) ended at 0.655736 to 0.656232 V; the other run's
(five 1s at 0.657 to 0.664 V) moved it up: 0 at 0.656322 and 0.656614 V, 1 at 0.656893 V. Each
decision kicks charge onto the slicer's threshold node (0.5 pF on the ladder, about 0.5 us), in a
direction that follows the decision, and the node keeps it for far longer than a search
(docs/notes/offset-bench-drift.md), so the trip follows the decisions before it. The figures are
therefore not better than about 1 mV at code 1 (0.1 mV at code 31 here), whichever search is used;
the first version's ascending staircases measured each trip after a run of 0s. A search that gave
every measured decision the same history (a fixed number of 0s before each level, for instance)
would make it reproducible, at the price of cycles; not built.

**20 samples at ss** (version B with commit 54cdb0c's bench, `signoff sim signoff/lane.toml
offset_design --corner ss --samples 20 -j 3`, run folder fin_ss20; every run passed its checks;
3744 CPU-s for the 20 by `/usr/bin/time`, load average about 6):

| sample | calibration codes, slicers 0..7 | residual at code 1 / 31 / 62 (mV) | before_mv | cpu_min |
|---|---|---|---|---|
| 1 | 28 30 29 31 31 29 33 29 | 14.314 / 8.15 / 5.9 | 15.263 | 3.44 |
| 2 | 32 31 32 31 31 32 31 30 | 11.793 / 8.044 / 4.105 | 8.906 | 3.23 |
| 3 | 30 30 32 31 30 31 33 29 | 13.01 / 8.044 / 4.608 | 12.864 | 3.42 |
| 4 | 29 31 30 33 29 30 30 33 | 9.808 / 8.164 / 5.489 | 14.79 | 2.34 |
| 5 | 31 32 32 32 33 30 33 32 | 10.668 / 8.167 / 5.01 | 16.957 | 2.35 |
| 6 | 30 32 33 31 32 30 30 28 | 8.901 / 8.049 / 3.216 | 17.333 | 2.76 |
| 7 | 30 33 33 31 33 31 32 33 | 12.622 / 8.046 / 3.9 | 14.774 | 3.21 |
| 8 | 31 31 31 31 31 32 32 31 | 9.93 / 7.281 / 2.458 | 9.957 | 2.91 |
| 9 | 30 32 30 31 30 31 32 31 | 14.323 / 8.047 / 5.259 | 8.914 | 3.48 |
| 10 | 30 31 31 32 31 28 30 30 | 15.306 / 8.05 / 3.426 | 12.46 | 3.06 |
| 11 | 31 30 32 31 30 30 31 31 | 10.585 / 8.051 / 4.994 | 7.392 | 3.46 |
| 12 | 32 33 30 31 31 33 31 32 | 14.643 / 8.299 / 3.415 | 14.788 | 3.00 |
| 13 | 33 32 33 32 31 32 30 31 | 12.608 / 8.041 / 3.579 | 16.063 | 2.91 |
| 14 | 32 31 32 30 32 32 33 32 | 9.589 / 8.046 / 2.059 | 12.872 | 3.68 |
| 15 | 32 30 32 31 32 29 33 31 | 8.539 / 6.017 / 4.917 | 11.845 | 3.00 |
| 16 | 30 31 30 28 30 31 30 29 | 10.947 / 8.04 / 4.898 | 17.549 | 3.08 |
| 17 | 29 31 30 33 32 31 31 33 | 9.521 / 8.04 / 4.472 | 16.83 | 3.01 |
| 18 | 33 33 31 30 33 32 29 30 | 13.631 / 8.291 / 3.982 | 16.946 | 3.45 |
| 19 | 31 31 32 29 30 30 30 31 | 12.277 / 8.033 / 3.925 | 10.963 | 3.46 |
| 20 | 33 31 32 31 30 32 33 32 | 16 / 8.158 / 7.005 | 15.017 | 3.72 |

residual_mv 8.54 to 16 mV, mean 11.95 mV, 10 of the 20 over 12 mV, the code-1 figure in every
sample; in sample 20 slicers 5 and 6 decided 1 down to 16 mV below their predictions (reported as
16 mV). At code 31 6.02 to 8.30 mV, at code 62 2.06 to 7.01 mV; before_mv 7.39 to 17.55 mV.

**Two samples at ff** (`--corner ff --samples 2 -j 1`, run folder fin_ff2): calibration codes
28 30 29 30 31 29 32 29 and 32 30 31 31 31 32 30 30; residual at code 1 / 31 / 62 14.139 /
8.307 / 9.910 and 9.487 / 6.840 / 5.430 mV; before_mv 16.126 and 5.324 mV; 5.78 and 6.15
CPU-minutes a run.

**Not done.** The other 18 samples at ff (the rows ask for 20 at each corner); a run on a quiet
machine; a search that gives each measured decision the same history.

**Since.** The bench (still run by hand as `offset_design`) costs 1.7 to 1.8 CPU-minutes a run at tt
and ss and about 4.2 at ff (the cold op by source stepping, the map ops dropped, a larger
charge tolerance, clk1 as the complement of clk0, codes 31 and 62 searched only as far as the run's
worst needs, and the save list kept through the searches): docs/notes/offset-bench-minute.md, with
its 20 samples at each corner against the tables above (taken before the references were resized,
commit 7ad1e96).


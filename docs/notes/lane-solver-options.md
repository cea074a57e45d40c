# Lane: the solver's options and the windows, chosen against today's decks

**Asked.** The architecture ("CI time") gives the lane at most 30 CPU-minutes a corner in CI; the
CI run of commit 3e799e2 took 69.6, 56.6 and 77.8 at tt, ss and ff (three windows side by side,
Gear with a 20 ps step limit). The changed decks must give the same bits, the eye height within
2 mV, the eye width within 0.01 UI and the model's errors within 1 point of today's, on the same
trained codes, at tt, ss and ff.

**Result.** Two windows side by side in place of three, the trapezoidal rule with a 50 ps step
limit in place of Gear with 20 ps, and up to 300 Newton iterations for each window's operating
point before gmin stepping (run 4 below): 37.4, 33.8 and 48.6 CPU-minutes at tt, ss and ff,
against 69.6, 56.6 and 77.8, still over the 30 asked; the same bits (0 errors), the eye width
within 0.006 UI, the model's errors within 0.9 point and the energy within 0.02 pJ of today's, but
the eye height 2.7, 1.8 and 4.3 mV lower, beyond the 2 mV asked at tt and ff (signoff/pending,
lane-cpu and lane-agreement). The delay table's deck runs on KLU (below).

## Where a window's time went

From ngspice's `rusage` and `/usr/bin/time` on the decks of the run below (all CPU figures are
the process's user time; ngspice's own "analysis time" counts wall time and grew with the load):

- **Subcircuit expansion and parsing:** about 2 CPU-minutes a deck (some 1,950 MOSFETs and 977
  poly resistors, each with its own model card from the kit's parameter expressions).
- **The operating point:** at tt the deck's Newton iterations stop at ngspice's limit of 100
  (itl1), and dynamic gmin stepping then took about 290 CPU-s (an op-only copy of window a: 403
  CPU-s in all against 117 with `itl1=1000`, where plain Newton converged in 113 iterations to
  the same solution: din, vref, vhi and the thresholds to the last digit printed; one demux
  output held the other state). At ss the op took about 20 s. At ff plain Newton does not
  converge within 1,000 iterations, nor with the eight slicers' latches, the trees' latches and
  the demultiplexers' dynamic nodes held by `.ic` through it, nor with `rshunt=1e12`: dynamic
  gmin stepping takes about 200 to 300 CPU-s there. Source stepping (`gminsteps=0`) and
  ngspice's transient operating point (`optran`) ended elsewhere: the transient operating point
  does not hold the references' `.ic` nodes, and its result had vhi below vlo.
- **The transient:** 4.4 to 6.1 Newton iterations a time point, about 13 CPU-ms an iteration
  (nearly all of it loading the devices), and 57 to 60 time points a UI, a quarter of them
  rejected. The truncation error, not the step limit, sets the steps: of the 15,621 accepted
  steps of run 1 at tt below, 368 were 40 ps or longer. So the transient costs about 5 CPU-s a
  UI at tt and ss and 6 at ff, on this machine shared with other runs (load 6 to 12 on 8 cores).

## Option trials on 30 and 40 ns of window a at tt

Copies of window a's deck of the base run (below), each one ngspice process, side by side:

| options | transient iterations | time points (rejected) |
|---|---|---|
| Gear, 20 ps (today) | 10,170 | 2,572 (419) |
| Gear, 50 ps | 10,051 | 2,444 (573) |
| trapezoidal, 20 ps | 8,507 | 2,041 (181) |
| trapezoidal, 50 ps | 7,561 | 1,721 (372) |

Over 40 ns, trapezoidal with 50 ps: 10,968 iterations; with `trtol=15` 8,815; with
`reltol=2e-3` 8,705; with `chgtol=1e-13` 9,593; with `abstol=1e-10 vntol=1e-5` 10,664. Those
are savings of at most a fifth, each to be checked on whole runs (below).

## Whole runs on the same trained codes

Today's decks: the CI run of commit 3e799e2 (its lane bench is the same as at commit 52071be, and
its characterisation, training and codes are deterministic). The base run, `signoff sim
signoff/lane.toml lane --corner tt,ss,ff -j 3 --out build/base_lane` on commit 52071be, gave the
same trained codes at each corner (tt: delay 26, vref 40, DAC 44 37 25 19 and 44 38 25 19; ss:
35, 35, 45 38 24 18 and 44 38 25 18; ff: 61, 46, 43 36 26 19 twice); its windows were stopped by
the bench's 55-minute limit with nine windows and other runs on the machine, so no figure of
today's decks comes from it. Runs 1 and 3 are single transients of the whole stream (bits 0 to
311, compared 16 to 311) run by hand on that run's characterisation, codes and header; run 2 is
the bench (`signoff sim`, one transient); run 4 is the bench as committed.

| run | corner | eye height (mV) | eye width (UI) | model errors (%) | energy (pJ) | bit errors | CPU |
|---|---|---|---|---|---|---|---|
| today: 3 windows, Gear 20 ps (CI, 3e799e2) | tt | 297.8 | 0.844 | 7.8, 1.3 | 6.49 | 0 | 69.6 min (bench) |
| | ss | 310.2 | 0.790 | 3.1, 0.9 | 6.15 | 0 | 56.6 min |
| | ff | 288.7 | 0.852 | 6.9, 1.4 | 6.80 | 0 | 77.8 min |
| 1: one transient, trapezoidal 50 ps | tt | 297.10 | 0.8460 | 7.65, 1.19 | 6.491 | 0 | 2,384 s (transient deck) |
| | ss | 308.88 | 0.7976 | 3.08, 0.45 | 6.147 | 0 | 1,894 s |
| | ff | 286.01 | 0.8537 | 7.21, 2.28 | 6.817 | 0 | 2,708 s |
| 2: one transient, trapezoidal 50 ps, trtol 15, itl1 300 | tt | 299.88 | 0.8336 | 7.65, 1.61 | 6.490 | 0 | 28.83 min (bench) |
| | ss | 309.58 | 0.7927 | 4.02, 0.54 | 6.140 | 0 | 28.33 min |
| | ff | 287.77 | 0.8411 | 9.87, 0.33 | 6.801 | 0 | 46.54 min |
| 3: as 2 with reltol 2e-3 | tt | 300.24 | 0.8099 | 8.26, 0.96 | 6.505 | 0 | 1,337 s (transient deck) |
| | ss | 317.73 | 0.7874 | 2.20, 1.15 | 6.139 | 0 | 1,166 s |
| 4: two windows, trapezoidal 50 ps, itl1 300 (committed) | tt | 295.11 | 0.8491 | 8.39, 1.49 | 6.491 | 0 | 37.44 min (bench) |
| | ss | 308.41 | 0.7937 | 3.24, 1.12 | 6.147 | 0 | 33.76 min |
| | ff | 284.37 | 0.8565 | 7.73, 2.03 | 6.818 | 0 | 48.58 min |

In the CI run of commit 71b3e8a (run 4's bench, `/usr/bin/time -v bash .ci/run` on a fresh clone)
the lane gave run 4's figures to the last digit at every corner, in 38.83, 36.65 and 49.04
CPU-minutes; the whole CI run took 43.6 minutes and 263.5 CPU-minutes (README.md).

Run 2's folder is build/lane1w and run 4's build/lane2w (`signoff sim signoff/lane.toml lane
--corner tt,ss,ff -j 3`); runs 1 and 3 are scratch folders outside the project. Run 1 shared
the machine with nine windows of the base run and the offset bench's runs (load 10 to 13), runs
2 and 4 with fewer (load 6 to 8), so their CPU figures are not strictly comparable: the same
deck's CPU varied by 15 to 20% with the load.

**What the runs show.**
- The eye's figures move by a few mV with any change of the solver: at tt, bit by bit at the
  sampling instant, run 2 differs from run 1 by -5.6 to +10.5 mV (mean 0.0), and the worst 1
  and 0 are the same bits (159 and 107) in both. The eye height is a minimum over 309 bits, so
  it follows that scatter; the tolerance of 2 mV is about its size.
- `reltol=2e-3` (run 3) moved the eye by 7.5 mV at ss and its width by 0.034 UI at tt: not kept.
- `trtol=15` (run 2) saved a fifth of the iterations at tt and ss, but none at ff, where the
  longer steps took 9 Newton iterations each (141,171 against 133,108), and it moved the width
  by -0.0104 UI at tt and -0.011 at ff and the model's height error by 3 points at ff: not kept.
- The trapezoidal rule with 50 ps (run 1) met every tolerance at tt and ss, and at ff all but the
  height, 2.7 mV low. With two windows (run 4) the height is 1.8 to 4.3 mV below today's at every
  corner: the trapezoidal rule's eye is lower than Gear's by about that much, more than the
  scatter. The scatter alone: window a of run 4 and the first 164 bits of run 1 are the same deck
  but for the run's end time, which sets ngspice's first steps, and bit by bit they differ by
  -2.6 to +2.5 mV at tt (bits 3 to 139, read from each run's eye.csv 1.7 ps after the instant);
  the worst 1 and 0 are bits 13 and 218 in runs 1, 2 and 4 alike. Gear with 50 ps costs what Gear with 20 ps costs (the trials above), so the
  next attempt is Gear in two windows, whose figures differ from today's only by the windows.
- One transient for the stream cost the least CPU, but a window of it took about an hour of wall
  time at ff on a loaded machine; in CI the lane at ff and lane133 start 10 to 15 minutes in
  (signoff starts runs in the order of the rows), so the lane would end after CI's 60 minutes.
  Two windows side by side, each about 215 UI, take about 60% of that wall time for one more
  expansion, parse and operating point and 72 UI more (a preamble, 24 warm-up bits and a tail).
- One operating point a corner given to every window as its initial conditions was not built:
  it needs a deck of its own (its own expansion and parse, about 2 CPU-minutes) or a window that
  waits for another's, and with `itl1=300` the operating point at tt and ss costs less than that.
  At ff, where gmin stepping stays, it would save about 2 CPU-minutes a corner.

## Further trials on the first 60 ns of window a (after the CI run of commit 71b3e8a)

Copies of window a's deck of run 4 at tt (build/lane2w; at ff the same for ff) ending at 60 ns
(the reset, the preamble and bits 0 to about 46), each one ngspice process with the start-up
lines that signoff gives its runs (one thread, `ngbehavior=hsa`), in scratch folders outside the
project; a change's iterations and time points are ngspice's, and its waveforms are compared
with the committed options' by the rising 0.9 V crossings of clk0 and clk1 from 15 ns on (30 and
29 edges, interpolated between the points that `wrdata` writes) and by din.

| deck (tt) | transient iterations | time points (rejected) | clk0 edges against the committed deck: mean, largest shift | clk1 | din: largest difference |
|---|---|---|---|---|---|
| committed: trapezoidal, 50 ps | 18,051 | 3,815 (865) | | | |
| Gear, 20 ps (the decks before) | 24,195 | 5,655 (1,115) | 2.2, 5.8 ps | 4.0, 9.2 ps | 5.6 mV |
| 5: the five stimulus sources as B sources with `pwl(time, ...)`, which set no breakpoints | 16,936 | 3,565 (968) | 1.5, 7.0 ps | 1.9, 8.1 ps | 4.9 mV |
| 6: `chgtol=1e-13` | 15,699 | 3,177 (703) | 15.7, 36.0 ps | 17.2, 38.7 ps | 15.4 mV |
| 7: `itl4=20` (20 Newton iterations a time point before the step is cut, not 10) | 18,051 | 3,815 (865) | the same run | | |

- **5, the stimulus without breakpoints:** 7% fewer time points, but 560 CPU-s against 318 for
  the committed deck (both started together on the same machine): ngspice evaluates each B
  source's piecewise-linear table of some 350 points at every iteration. The breakpoints of the
  PWL sources (about seven a UI: DQ, the two aggressors, both DQS pins) set few of the steps. Not
  kept.
- **6, the charge tolerance:** 13% fewer iterations, but the strobe's clock edges moved by 16 ps
  on average and up to 39 ps (the delay line's step is 25 ps), where Gear against the
  trapezoidal rule moves them by 2 to 4 ps on average: the tolerance is too loose for the strobe
  path's small capacitors. Not kept.
- **7:** no time point was cut for want of convergence: every rejected point was rejected by the
  truncation error.
- **At ff** (the committed deck, 60 ns): the operating point took 1,832 iterations (dynamic gmin
  stepping), the transient 22,879 iterations for 3,974 points (866 rejected), 5.8 a point
  against 4.7 at tt.

So the lane's steps are set by the truncation error at its own edges (the eight comparators, the
latches, the trees, the clock generator), not by the stimulus's breakpoints or by Newton's
failures, and the tolerances that would take longer steps move the eye or the clocks beyond what
is asked. Solver options do not bring the lane to 30 CPU-minutes a corner. What is left is the
bench's structure: one window (one parse and operating point and 72 UI fewer, about 9 to 12
CPU-minutes a corner, but its wall time puts the lanes that start 10 to 15 minutes into CI past
the 50 minutes, above), and the characterisation, about 8.7 CPU-minutes of each lane run at tt,
which the link bench at the same corner also runs (benches share no results).

## The characterisation

- The delay table's deck with KLU: 190 against 224 CPU-s at tt (both at once, on the base run's
  deck), the same 48 edge times within 0.01 ps. Kept.
- The pulse runs with a 50 ps step limit: 78 and 73 against 86 and 84 CPU-s, but the pulse
  response moved by up to 3.6 mV (at 76.7 ns, aggressor B's pulse). Not kept.

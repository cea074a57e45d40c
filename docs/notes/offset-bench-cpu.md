# offset bench: a run takes many CPU-minutes, not the one aimed at (M3)

**Seen (first version).** CPU time of one run (one mismatch sample) of the offset bench, from
`/usr/bin/time -v` around `signoff sim signoff/lane.toml offset --corner C --samples N -j 1`
(user time divided by the runs), on this machine shared with other work (load average 8 to 14
on 8 cores), with the behavioural bgr and dacref of that time:

| corner | runs | user time | per run | wall |
|---|---|---|---|---|
| tt | 2 (`--samples 2`) | 1477 s | 739 s (12.3 min) | 24 min 43 s |
| ss | 1 (`--samples 0`, no mismatch) | 427 s | 427 s (7.1 min) | 7 min 19 s |
| ff | 1 (`--samples 0`, no mismatch) | 644 s | 644 s (10.7 min) | 10 min 54 s |

**Where the time goes now (bgr and dacref in transistors).** The same deck (commit 6e85a7b) with
`rusage` prints after each analysis (a copy run as offset_prof, tt, sample 1, load average about
9 on 8 cores): 1497 s elapsed for the run. Of it, 1493 s of analysis: 912 s in transients
(19,594 time points, 72,370 iterations, 5,950 equations; about 4.2 CPU-s a simulated ns) and
about 580 s in the 19 operating points (the first op alone 15.3 s, each calibration trial's
transient op plus its 3.1 ns about 45 s): every operating point falls back to gmin stepping
(dynamic gmin stepping fails, true gmin stepping converges; 1,940 iterations for the first),
as in the dac bench (docs/notes/dacref-dc-sweep.md). Parsing and subcircuit expansion: 5.3 s.
The staircases took most of the transient time: at code 1 the coarse transient took 133 s and
the fine one (52 levels) 350 s, each with its operating point.

**What was tried (this branch, benches/blocks/gen_offset.py).** One transient from one operating
point for the whole run, paused by the control script to read decisions and change sources
(`stop when v(mark) > 0`, mark = time - v(tz), tz set before each `resume`). Between windows the
clocks are off for 20 us at the new codes (the ladder settles to within 5 uV of the operating
point after a half-scale change, a direct run at tt; such a window costs about 1.6 CPU-s:
57 time points for 40 us), in place of an operating point each. The staircases' levels are set
cycle by cycle, the four slicers of each phase on their own level (din moves twice a period),
and a phase's staircase ends when its four slicers have flipped. Cycles used at tt, sample 1:
coarse 9 / 5 / 9 and fine 11 / 22 / 7 at codes 1 / 31 / 62, against 12 to 20 and 20 to 52
levels in the first version.

Three ngspice facts met on the way (each cost a run):
- A source whose corners are moved by `alter` during a paused transient is no longer stepped at
  them: ngspice sets a source's next breakpoint only at its own corners, so a moved pulse or PWL
  is smeared over the large steps of a settling window (a clock pulse read 0.41 V where it was
  at 0 and 0.46 V where it was at 1 V in a small test deck). The plan of the run is therefore fixed
  when the deck is written (every clock pulse and drive change in the deck's PWL sources); the
  script changes levels only, and sets a window's unused clock pulses to 0.
- A number substituted into a command (`$&x`) keeps 6 digits: at 20 to 400 us into the
  transient that is 0.1 to 1 ns, so `stop when time > $&t` and `meas ... at=$&t` land on the
  wrong cycle. The pauses go through the source vtz (`alter vtz = t`, a vector) and each reading
  is interpolated between the two time points around it, from vectors.
- In `let`, `<` and `>` are read as redirections (`let m = (a < 3)` writes a file): the masks use
  `lt`, `ge`, `gt`.

**CPU of a run with this version** (`/usr/bin/time -v`, load average 8 to 10 on 8 cores):
tt, sample 1: 5.6 min of wall time (06:19:42 to 06:25:16) against 25 min for the first version
on the same sample; see the report of this branch for ss and ff. That is still about five times
the 1 CPU-minute aimed at, and its figures do not agree with the first version's
(docs/notes/offset-bench-numerics.md), so the rows stay pending and the bench is run by hand as
offset_design.

**Next steps, by expected gain.** Settle the numerics first (the tolerance study in
docs/notes/offset-bench-numerics.md): the cost of a run depends on the step and tolerance that
give repeatable decisions. Then: a tick (a time point every 20 ps) only around each clock edge;
fewer coarse cycles (a larger first step); the operating point from node sets of the references
(benches/nodeset.sh) so that the one that remains does not take gmin stepping.

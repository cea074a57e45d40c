# offset bench: a run takes many CPU-minutes, not the one aimed at (M3)

**Seen (first version).** CPU time of one run (one mismatch sample) of the offset bench, from
`/usr/bin/time -v` around `signoff sim signoff/lane.toml offset --corner C --samples N -j 1`
(user time divided by the runs), on this machine shared with other work (load average 8 to 14
on 8 cores), on the offset branch before dacref in transistors was merged (merge fa05850):

| corner | runs | user time | per run | wall |
|---|---|---|---|---|
| tt | 2 (`--samples 2`) | 1477 s | 739 s (12.3 min) | 24 min 43 s |
| ss | 1 (`--samples 0`, no mismatch) | 427 s | 427 s (7.1 min) | 7 min 19 s |
| ff | 1 (`--samples 0`, no mismatch) | 644 s | 644 s (10.7 min) | 10 min 54 s |

**Where the time goes now (bgr and dacref in transistors).** The same deck (commit 6e85a7b) with
`rusage` prints after each analysis (a copy run as offset_prof, `--corner tt --samples 2 -j 1`,
load average about 9 on 8 cores): 2600 CPU-s for the two runs (45 min of wall time), and for
sample 1 1497 s elapsed. Of it, 1493 s of analysis: 912 s in transients
(19,594 time points, 72,370 iterations, 5,950 equations) and
about 580 s in the 19 operating points (the first op alone 15.3 s, each calibration trial's
transient op plus its 3.1 ns about 45 s): every operating point falls back to gmin stepping
(dynamic gmin stepping fails, true gmin stepping converges),
as in the dac bench (docs/notes/dacref-dc-sweep.md). Parsing and subcircuit expansion: 5.3 s.
The staircases took most of the transient time: at code 1 the coarse transient took 133 s and
the fine one (52 levels) 350 s, each with its operating point.

**What was tried.** One transient from one operating point for the whole run, paused by the
control script, with 20 us of clocks off in place of each operating point (commit 07f6bab): 335
CPU-s a run at tt, 198 at ss and 266 at ff, but its decisions were wrong after the long
clock-off, and it was not kept (docs/notes/offset-bench-one-transient.md).

Three ngspice facts met on the way (each cost a run):
- A source whose corners are moved by `alter` during a paused transient is no longer stepped at
  them: ngspice sets a source's next breakpoint only at its own corners, so a moved pulse or PWL
  is smeared over the large steps of a settling window (a clock pulse read 0.41 V where it was
  at 0 and 0.46 V where it was at 1 V in a small test deck). The tried version fixed the plan of
  the run when the deck was written (every clock pulse and drive change in the deck's PWL
  sources); the script changed levels only, and set a window's unused clock pulses to 0.
- A number substituted into a command (`$&x`) keeps 6 digits: at 20 to 400 us into the
  transient that is 0.1 to 1 ns, so `stop when time > $&t` and `meas ... at=$&t` land on the
  wrong cycle. The tried version paused through a source (`alter vtz = t`, t a vector) and
  interpolated each reading between the two time points around it, from vectors.
- In `let`, `<` and `>` are read as redirections (`let m = (a < 3)` writes a file): the masks use
  `lt`, `ge`, `gt`.
- A `compose` line of about 1,300 numbers was not read whole (the vector was not made); pieces
  of 200 were.

**Next steps, by expected gain.** The operating points: about 580 of the 1300 CPU-s of a run at
tt (sample 1) go to the 19 operating points' gmin stepping; node sets of the references
(benches/nodeset.sh) or a cause of the non-convergence (docs/notes/dacref-dc-sweep.md) would cut
most of it. Then fewer of them (the two that map the drive to din can come from the coarse
transient's own readings), and staircases set cycle by cycle within each transient (the pauses
and readings above), keeping each window's start at its operating point.

**Since.** The operating points' gmin stepping and the staircases are gone from the bench: the
references are held at their own solution and the trips are searched by a bisection that the
control script steers, 5 to 7 times faster but still about 3 to 4 CPU-minutes a mismatch run
(docs/notes/offset-bench-search.md).

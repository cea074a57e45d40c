# delay: 128 fresh transients were too long for CI; one stepped transient now

**Seen.** The delay bench ran each of the 128 codes in its own transient from a fresh operating
point: 21 to 25 CPU-minutes a corner in the CI run of commit 9de2f93, and CI could not hold it at
ss and ff beside the lane's windows (docs/notes/ci-time-block-benches.md).

**Where the time went** (tt, on the shared machine, the deck of commit 56661b2):
- the whole run: 1711 s of CPU (28.5 minutes; 28:47 wall), 128 transients of 9 ns for the first
  code and then each 0.3 ns past the previous code's clk1 edge: 763.8 ns simulated in all,
  77435 time points, and 128 operating points, each through dynamic gmin stepping;
- a copy of that run's deck cut to codes 0 and 127, with `rusage all` after each transient
  (ngspice alone, the run's own start-up file): for code 0, 26.5 s in all, of which 17.6 s
  analysis, 14.5 s of it the 9 ns transient (908 points at the 10 ps step limit, 16 ms a point,
  10.8 s of it loading the devices) and about 3 s the operating point; the rest (about 9 s)
  reading the deck and models, once a run.
So about three quarters of the time went to transient points, nearly all at the 10 ps limit,
and most of the rest to the 128 operating points: the cost is the simulated time.

**Fix.** One transient steps the code while the strobe runs (benches/blocks/delay.sp): code 0 is
held from the operating point and read on the 2nd edges, as the fresh-start deck read every code;
then a binary counter of seven PULSE sources steps the code every 1.75 strobe periods (3.5 UI).
Each code is read on the tree output's (xdly.m40) first rising and falling edges from 0.7 ns
after its step to 0.4 ns before the next, and on the clk0 and clk1 edges that follow them. clk0
and clk1 are the delayed strobe and its complement, so a glitch of a step leaves nothing behind;
the pins' crossing of each edge is taken within half a period of the previous code's delay, and
a code whose delay moves by more than a quarter period is named as a miss. 373.2 ns in one
transient with one operating point, against 763.8 ns and 128 operating points.

**Seen (a step too close).** The first version stepped every 1.5 periods and read edges from
0.4 ns after the step to 0.2 ns before the next. At tt (commit f0dd3bb) it agreed with the
fresh-start deck within 1.23 ps at every code, in 476 s of CPU (7.9 minutes, 33179 points). At
ss it read code 80 17 ps early (d0 3910.0 ps between 3905.4 and 3946.7; d1 normal), so the
largest step read 36.7 ps (code 81, against the row's 35) and the phase error 16 ps (code 80).
**Cause:** code 80 moves three tree levels (79 to 80), and its rising edge reached m40 0.43 ns
after the step: at ss that edge entered the tree while the select lines were still settling
(codes 82, 84 and 86, fine bits only, read right at 0.45 ns). **Fix:** edges from 0.7 ns after
the step; to keep a span of a whole period that always holds a rising and a falling edge, the
step every 1.75 periods (2 periods would be 427 ns; 1 period a code cannot hold both edges clear
of the steps).

**Checked against the fresh-start deck** at tt, on the same cells (the old deck of commit 56661b2
run with `signoff sim signoff/lane.toml delay_design --corner tt`, the new one of commit 2aec235
with `signoff sim signoff/lane.toml delay --corner tt`; their DELTAB tables of all 128 codes
compared code by code, as printed, to 0.1 ps at most):
- d0 differs by at most 0.36 ps (code 104), mean -0.04 ps; d1 by at most 0.30 ps (code 21),
  mean +0.11 ps; the phase error by at most 0.60 ps (code 60), mean +0.15 ps. At 10 ps steps the
  time grid alone moves a delay by a few ps (docs/notes/delay-bench.md), so the two decks agree
  well within their own step error;
- code 0 is the same to the digit (1656.88 ps), as the two runs are the same up to the first step;
- range 2146.92 against 2147.02 ps; largest step 17.72 ps (code 34) against 17.46 ps (code 10);
  smallest step 14.06 against 14.12 ps; phase error 7.0 ps (code 114) against 6.89 ps (code 114);
  mean -5.23 against -5.38 ps.
The ss run of the new deck matches the old deck's ss figures of commit c24c1b0 where the cells
have not moved them: smallest step 19.1 ps in both, largest 25.0 ps (code 2) against 24.2 ps
(code 2); its code 0 reads 2110.8 ps against 2126.0 ps there (cells changed since; the old deck
was not rerun at ss).

**CPU time** (one ngspice, `/usr/bin/time -v` around `signoff sim`, on the machine shared with
other helpers' runs, load average 4 to 16 on 8 cores, so each figure is above what a quiet
machine gives: the old deck took 14.0 CPU-minutes at tt on a quieter machine, 28.5 here):

| deck | tt | ss | ff |
|---|---|---|---|
| old, 128 fresh transients | 1711 s (28.5 min) | not rerun (18.8 min, c24c1b0) | not rerun (23.6 min, c24c1b0) |
| new, one transient, 38493 points | 538 s (9.0 min) | 614 s (10.2 min) | 682 s (11.4 min) |

Each new run took 9 to 11.4 minutes of wall time. The about 5 CPU-minutes that CI's budget asks
for a corner is not shown on this machine: against the old deck on the same machine the new one
takes 3.2 times less CPU at tt (538 against 1711 s); a quiet machine (the old deck's 14.0 against
28.5 minutes) would put it near 4.5 to 5.5 minutes a corner, not measured.

**R12 kept:** a copy of the ss run's deck cut to end at 30 ns (ngspice alone, the run's own
start-up file) named codes 9 to 127 as "DELAY MISS code K: ... (-1: not found)", printed
"DELAY MISS: 119 codes without an edge; no figure is printed" and no figure. The quarter-period
jump check was not made to fire in a run.

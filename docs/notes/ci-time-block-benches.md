# CI went past 60 minutes with the dac and delay benches in it

**Seen.** The CI run of commit 9de2f93 (`bash .ci/run` on a fresh clone) had every new block
bench in its sign-off: dac at tt, ss and ff, delay at ss and ff, loop at ss, phase_mm with 20
samples at each corner, and the two faults that rerun a dac run and a link run. It was stopped
after 41 minutes (36 minutes of `signoff run`), when it could not end within 60:
- the delay runs had measured 100 of 128 codes at ss and 58 at ff after 36 minutes of wall time
  (25 CPU-minutes each): the ff run was on course for about 80 minutes, past the bench's
  40-minute limit;
- the dac runs took 11 to 14 minutes of wall time (about 7 CPU-minutes alone on the machine);
- signoff starts the runs in the order of the rows that need them, at most about eight at once:
  lane ss, dac at three corners, loop, delay at two corners and link at tt went first, so the
  lane runs at tt and ff started 14 minutes in and lane133 21 minutes in, each needing some 30
  minutes with two ngspice windows; twelve ngspice processes shared eight cores;
- the characterisation's DAC table, 128 operating points each solved through ngspice's gmin
  stepping since bgr and dacref are in transistors (docs/notes/dacref-dc-sweep.md), made each
  link and lane run about 4 CPU-minutes longer (link at tt 17.9 CPU-minutes, 9.5 before).

**Cause.** Three decks far longer than the architecture's CI plan assumed: the delay deck runs
128 transients of about 9 ns from a fresh start each (the plan split its codes over parallel
runs), the dac deck's operating points do not converge by Newton's method with the
transistor references (the plan assumed cheap operating points), and the offset deck (7 to 12
CPU-minutes a run) was already kept out for the same reason. Their sum is more CPU time than the
8 cores have in 60 minutes beside the four lane runs.

**Fix, for now.** The dac and delay decks run by hand, as the benches dac_design and
delay_design (like offset_design), and their rows stand on signoff/pending with the figures of
the runs made; the loop bench, phase_mm and the bandgap's benches stay in CI. **Still to do:**
find why Newton's method fails on bgr and dacref (a dc sweep whose steps do not change the
DAC's output still needs gmin stepping at every point: both the bandgap alone and dacref alone
cause it, the behavioural pair does not, checked on copies of the characterisation's deck), and
make the delay deck short (one transient stepping the code as the logic does, or fewer periods a
code), so that these rows come back into CI.

## The CI run of commit d8b51ca (dac and delay out): the lane at ff failed, and still too long
With the dac and delay decks out, `bash .ci/run` on a fresh clone of commit d8b51ca started every
link and lane run at once, but each one's characterisation spent about 12 minutes of wall time
on the DAC table (seven tables decks side by side, each about 5 CPU-minutes), so the lane windows
started 15 to 20 minutes into the sign-off. Then:
- the lane at ff and lane133 at tt failed: both windows' transient operating point did not
  converge (gmin and source stepping failed, then the transient op stopped with "timestep too
  small"; the retry with the trapezoidal rule failed the same way). With bgr and dacref
  behavioural the same lane passed at ff (CI run of commit 8c009fc), after the delay-code fix of
  docs/notes/lane-op-delay-code.md;
- the lane at tt passed (0 of 341 bits wrong, eye 303.4 mV and 0.838 UI, 6.48 pJ, 64.0
  CPU-minutes); the lane at ss was still in its windows after 30 CPU-minutes each;
- the run was stopped after 56 minutes, before the faults.
**Not fixed yet.** The lane's failures and the CI time stand on signoff/pending
(`lane:spec:bit_errors`, `ci-time`). The common cause to find first is why Newton's method does
not converge on bgr and dacref (dac-speed): it slows every characterisation and very likely
breaks the lane's operating point at ff.

**Which block breaks the lane's operating point** (after that run, by hand: window a's deck of
the lane at ff from that run, its `.tran` replaced by `op`, ngspice 45 with ngbehavior=hsa as
signoff runs it, the cells swapped on copies):
- bgr and dacref behavioural (as in commit d17809d): converges by dynamic gmin stepping,
  33 s of analysis;
- bgr in transistors, dacref behavioural: dynamic and true gmin and source stepping fail, the
  transient op converges, 116 s;
- bgr behavioural, dacref in transistors: every fallback fails ("Transient op failed, timestep
  too small"), as in the CI run.
So dacref in transistors is what breaks the lane at ff; the bandgap only slows it. dacref's
operating point (its four two-stage amplifiers with 900 um2 MIM compensation, and the
difference amplifiers' resistor networks) is the place to look first.

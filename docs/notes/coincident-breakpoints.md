# A control step on a stimulus edge point stopped the lane's runs

**Seen:** the CI run of the lane stopped in two places with "Timestep too small", each at a
breakpoint: the delay table's run at tt at 35.0 ns ("trouble with node vdl0#branch"), and window
a of `lane133` at tt at 12.003 ns ("trouble with node xlane.xs0.xdac.c5b"). The first reproduced
in 13 s on a 40 ns cut of the same deck.

**Cause:** two breakpoints 1e-17 s apart. The stimulus (`chosel stim`) writes the midpoint of each
DQS edge at T0 + m UI, for example 3.499999999e-08 s; the delay code's step (awk, `%.6e`) was at
3.500000e-08 s, and the clock generator's reset release at T0 - 8 UI, which is also a DQS edge
point (1.2e-08 s at 1.333 Gb/s). ngspice places a time point at each, cannot make the step
between them and gives up. Whether the two round to the same number or not is luck, so the same
deck passed at one rate and stopped at the other.

The run after the first fix stopped the same way at its very end: both windows of `lane` at tt,
at 190 ns and 180 ns, and window a of `lane133` at 171 ns, each the end time of its `.tran`,
which was T0 + k UI and so again a DQS edge point.

**Fix:** every step of a control source, and every run's end time, lies half a UI from the
stimulus's edge points: the delay code changes half a UI after its window starts, the reset is
released at T0 - 7.5 UI, the pulse runs' ideal clocks start half a UI late, and each run ends
half a UI after a bit boundary (`benches/lane.sh`). An edge spans 235 ps at the
0-100% points, so half a UI keeps every control step at least 257 ps from the nearest edge point.

**Still seen:** with those fixes, window a of `lane` at ss stopped at 155.715 ns ("trouble with
node xlane.xs0.xdac.c5b"), a breakpoint where all five stimulus sources start an edge at the same
time (the same number in each), with no control step near it. Copies of that deck cut at 165 ns
(folder kept in no file; each one ngspice run) passed 155.7 ns with KLU and the trapezoidal rule,
KLU with Gear, KLU with `rshunt=1e12`, KLU with Gear and `rshunt`, and the default solver; each
then stopped at its own end, 165 ns, which was again an edge point, whatever the solver. Gear with
KLU ran about 25% slower than the trapezoidal rule, the default solver about 30% slower. The cause
of the stop at 155.7 ns was not found: the run that stopped there differed from the one that
passed only in its end time, which sets no step there.

**Stands in:** a window that stops with "Timestep too small" runs once more with the other
integration method, and `bench.log` names the window and the time it stopped; any other failure,
or a second stop, ends the bench.
In the CI run of commit 2639c55 the same window stopped at the same time, 155.715 ns, so the stop
follows from the deck and is not chance; the window's run with Gear then completed with 0 bit
errors, and the whole CI run took 25.7 minutes. With that run
(after a stop) the CI run of commit e13a245 took 28.5 minutes, close to the 30 allowed: so the
windows now integrate with Gear first and fall back to the trapezoidal rule.
The CI run of commit 4c9b6db, Gear first, took 24.0 minutes; no window stopped.

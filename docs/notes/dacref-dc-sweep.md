# dac bench: every code needs gmin stepping once dacref is in transistors

**What happened.** The dac bench sweeps a code source over 0..63 in one dc analysis (bench
sources turn it into the code bits), as the vref bench does. With the behavioural dacref the
whole bench took 13 CPU-seconds at tt. With dacref in transistors, ngspice fell back to dynamic
gmin stepping at every code, and one 64-code sweep with the eight ladders took about 125
CPU-seconds at tt; the first bench (three vref codes, two ladder loads, six sweeps) took 11
minutes at tt. The results do not depend on the tolerances: the outputs of codes 0 to 7 (eight
ladders on dacref, tt) were the same to 0.1 uV with the default tolerances and with reltol 1e-5
(vntol 1e-8) and 1e-6 (vntol 1e-9, abstol 1e-14).

**Tried (scratch decks at tt, codes 0 to 7; gmin stepping stayed at every code in each):**
dacref and one ladder: KLU, reltol 1e-4, gmin 1e-10, itl2 20, vntol 1e-5, rshunt 1e10 (which
moved the output by 4 mV: the ladder is 1 Mohm a unit). One buffer (dacref_otans) and one
ladder: abstol 1e-9 and 1e-10, reltol 1e-5, rshunt 1e12 to 1e14 (1e12 moved the output by
0.04 mV), a tail of 10 uA, an ideal resistor and capacitor for the compensation, a standard-Vt
output device; code bits ramped over three quarters of each code step with dc steps of a quarter
code (dacref and one ladder). dacref and eight ladders: gminfactor 100, gminsteps 3 (outputs 0.1
mV off), itl2 10 and 500. gminsteps = 0 (source stepping) on one buffer and one ladder avoided
gmin stepping but gave outputs 0.1 mV off. The same ladder on an ideal amplifier (a VCVS of gain
1e4, with or without 10 kohm of output resistance) converged at every code without gmin stepping:
Newton does not reach the transistor amplifiers' operating point from the previous code's. The
cause was not found further.

**What the bench does now.** The rows' figures come from one 64-code sweep at vref's reset code
(34) with all eight ladders swept together, the worse load: with dacref before its output
devices were resized (28/4 and 18/4 um), at tt, "all" gave a largest step of 5.899 mV and a DNL of 0.83% of an LSB, and ladders 1 to 7 at
code 32 ("one") 5.857 mV and 0.38%. At vref's codes 0 and 63 the bench reads codes 0, 31, 32 and
63 only (range, full scale, centring). CPU: about 126 s at tt, 105 s at ss and 159 s at ff, and
about 2 minutes a mismatch sample: with 20 samples the two S2 rows cost about 40 CPU-minutes in
CI. A faster sweep (a cause of the non-convergence, or a bench that reuses one operating point)
remains to be found.

## With the bandgap in transistors (after both were merged)
With `cells/bgr.spice` in transistors as well, the dac bench at tt took more than 7 CPU-minutes
(`signoff sim signoff/lane.toml dac --corner tt --samples 0`, stopped), against 198 s for the same
deck with the behavioural bandgap of commit d17809d on a copy (72 gmin-stepping notes for its
64 codes). With `.option itl1=1000 itl2=1000 gminsteps=0` on a copy, each code's point failed
Newton and source stepping and was solved by ngspice's transient op; with `.option
rshunt=1e12`, dynamic gmin stepping failed at every code and true gmin stepping solved it. The
characterisation's DAC table (benches/chars.sh) solves its 128 points the same way (128
gmin-stepping notes in the link bench's tables.log at ss), adding about 4 CPU-minutes to a link
run. The cause was not found; the 20-sample rows of the second review's case S2 are run by hand
until it is (signoff/pending, dac-speed).

## Cause found, and the fix: node sets from the circuit's own operating point
**Cause.** signoff runs ngspice in its HSPICE compatibility mode (`set ngbehavior=hsa` in its
start-up file). In that mode a `.dc` sweep solves every point from scratch, as a fresh operating
point, in place of starting Newton from the previous point (ngspice's DC transfer-curve routine);
so does every `op` in a control loop. The same one-amplifier deck (dacref_otans as a unity buffer,
ss) needed gmin stepping at every point of a five-point sweep in that mode, and only at the first
point with no compatibility mode or with the ps, lt or ki modes. From a cold start, Newton's
method cycles on these two-stage amplifiers: the buffer's operating point took 4854 iterations
from scratch (`.option itl1=10000`), and 36 to 10386 for small changes of its output device's
width, with no trend (a chaotic dependence, not a badly designed operating point); a level-1
model of the same amplifier behaved the same way. Given `.nodeset` lines at the solution for the
four amplifier outputs and their first stages, the whole of dacref converged in 14 iterations;
with the outputs 5 mV off it cycled again. So the node sets must come from the circuit's own
solution.

**Fix.** A bench solves the references once in a small deck (`op`, then `print all` with no
`.save` line), and `benches/nodeset.sh` turns the node voltages of bgr, dacref and their nets into
`.nodeset` lines for the decks that follow:
- the characterisation's DAC table (benches/chars.sh): 64 operating points in 18 s at tt against
  2 minutes, the same values within 0.1 uV (a scratch copy of the CI run's deck, commit d8b51ca);
  the vref table moves to a deck of its own, which needs neither bgr nor dacref;
- the lane's windows (benches/lane.sh): window a's deck of the CI run of commit d8b51ca, run as
  an operating point by hand with the node sets of the references at the trained codes,
  converged at tt, ss and ff (110, 120 and about 120 s of analysis; dynamic and true gmin stepping
  and source stepping still fail on the whole lane, and ngspice's transient op then succeeds),
  where at ff it had failed without them. Tried on the same deck at ff and not kept: `.option
  itl1=2000` (failed, 16 minutes), node sets for every node of the lane from an operating point
  with behavioural references (converged by source stepping, 286 s), the sparse solver in place
  of KLU (converged by source stepping, 113 s, but about 1.5 times slower a Newton iteration in
  the transient), and `.ic` on every node with or without `uic` (held: converged but slow to
  load; `uic`: the first step failed).

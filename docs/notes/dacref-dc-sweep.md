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

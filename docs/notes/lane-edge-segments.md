# Lane windows: the stimulus edge as one straight ramp

**What happened.** With bgr and dacref in transistors, a lane window took about 28 CPU-minutes
at tt (1710 s of analysis for window a in the CI run of commit d8b51ca), and the eight windows of
a CI run (the lane at three corners and lane133) took more than half of CI's 8 cores x 60
minutes. Three quarters of a window's time is ngspice's device evaluation (1224 s of its 1626 s
of transient), so the time goes with the number of Newton iterations: 88745 over 20304 time
points.

**Cause.** The stimulus wrote each edge as a raised-cosine S-curve in four straight segments
(`kEdgeSegments`, model/src/stim.h): five PWL points an edge, on five sources (DQ, the two
aggressors, both DQS pins). Every PWL point is a breakpoint: ngspice places a time point on it,
restarts its integration at first order and cuts the step. The S-curve's three inner corners,
59 ps apart, come on every edge.

**Measured.** The first 45 ns of window a at tt (the CI run's deck of commit d8b51ca, the
references held at their solution, both runs side by side on the same loaded machine): with the
S-curve's five points, 37344 iterations, 3697 accepted and 696 rejected time points, 1075 s of
transient; with each edge's two end points only (a straight ramp), 16340 iterations, 3226 and
649 time points, 503 s. (That ramp kept the S-curve's 0-100% time, so its 20-80% time was 141 ps;
the bench's ramp keeps the 100 ps.)

**Change.** `kEdgeSegments = 1`: an edge is a straight ramp with the 20-80% time asked for
(100 ps), 0-100% in 167 ps. The driver's pad capacitance and the channel round the corners
before the receiver. The characterisation's pulse responses come from the same stimulus program,
so the link model and the lane see the same edges. The stimulus test's case of an edge longer
than the UI moved from 400 to 500 ps of 20-80% time (a ramp's 0-100% time is 5/3 of it).

**Then, over a whole window.** The lane bench at tt with the straight ramps (`signoff sim
signoff/lane.toml lane --corner tt`, by hand, commit 247914f, on a machine with other runs):
window a took 82887 Newton iterations over 14788 accepted and 3846 rejected time points, 1319 s
of analysis, against 88745 iterations, 16667 and 3637 time points and 1710 s in the CI run of
commit d8b51ca (the S-curve, a more loaded machine). So over a whole window the ramps save about
7% of the iterations, not half: the first 45 ns, with the strobe's preamble and few data edges,
were not a fair sample of the window. The lane's figures there: 0 of 341 bits wrong, eye 303.2 mV
and 0.841 UI, 6.48 pJ a bit, the model within 6.4% and 1.5% (against 303.4 mV, 0.838 UI,
6.48 pJ, 6.3% and 1.5% with the S-curve in the CI run of commit d8b51ca). The ramps stay: they
cost nothing in the eye and save a little time; the windows' time is otherwise the transistors'
device evaluation.

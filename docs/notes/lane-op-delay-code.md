# The lane's operating point at ff failed with the trained delay code

**Seen.** In the CI run of commit f9ada9a (`bash .ci/run` on a fresh clone, the first with the
lane on trained codes), the lane bench at ff stopped: both windows' operating points failed
("Dynamic gmin stepping failed ... source stepping failed ... Transient op failed, timestep too
small"), first with Gear and again with the trapezoidal rule. The codes that the logic trained
at ff were delay code 62, vref code 46, DAC codes 43 36 26 19 and 42 36 26 20.

**Cause, as far as it was run.** With signoff's start-up file (`ngbehavior=hsa` among its
settings) the ff window's deck was run again for its operating point alone, four ways: with the
trained codes it failed; with the placement program's codes of the run before (delay code 4,
vref code 47) it converged; with those codes and only the trained delay code 62 it failed, and
with only the trained vref or only the trained DAC codes and assignments it converged. So the
operating point at ff does not converge with the delay line at code 62. Without the start-up
file the trained codes converged. The line's transient through its codes does run (the delays
run steps through 24 codes from an operating point at code 0), so this was read as the solver's
trouble with that static state, not a state the circuit cannot hold; why code 62 and the hsa
settings together stop gmin and source stepping was not found.

**Fix.** The lane bench's delay code sources start at code 0 and step to the trained code 2.5 UI
into the run (benches/lane.sh), before the strobe starts at 8 UI and half a UI away from the
stimulus's edge points, as the logic changes the code while no strobe edge goes through the
line. With that, the same ff deck's operating point converged and its transient ran through the
step (a 5 ns run by hand). In the CI run of commit 8c009fc the lane at ff ran on its trained
codes (delay code 62) with no window stopped: 0 bit errors in 342, eye 288.4 mV and 0.842 UI.

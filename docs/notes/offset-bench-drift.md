# offset bench: the trips drift during each transient, and a fine staircase missed its slicer

**Seen.** At tt with mismatch (`signoff sim signoff/lane.toml offset --corner tt --samples 2`,
before the fix below, the fine windows then reaching 0.5 mV above each coarse bracket), one
slicer at threshold code 1 was not flipped by the fine staircase in each of two samples: slicer 2
of sample 1 (coarse bracket 0.6706 to 0.6735 V, fine staircase up to 0.6740 V; a copy of that
run's deck cut to code 1, with its calibration codes) and slicer 1 of sample 2 (coarse bracket
0.6732 to 0.6762 V, fine staircase up to 0.6771 V). Both runs were stopped by hand after it. In both the slicer had the highest bracket, so its
levels came last in the fine staircase, about 35 to 40 cycles into the transient, where the
coarse staircase had reached it after about 8.

A copy of the deck in calibration without mismatch (every slicer at code 30, four cycles from
the operating point) read slicer 0's threshold node th just before each of phase 0's edges:
0.84020 V at the operating point, then 0.83766, 0.83782 and 0.83796 V: a drop of 2.5 mV at the
first evaluation, then a recovery of about 0.15 mV a cycle. vref fell 3.5 mV in the same cycle.

**Cause (as far as it was followed).** The first evaluations after the operating point move
charge onto the comparator's threshold node (0.5 pF on the ladder) and, in calibration, onto
vref; the nodes then creep back over many cycles. A trip measured late in a transient is
therefore higher than one measured early; the coarse and fine staircases measure a slicer at
different times, so the fine trip can leave the coarse bracket. The size of the creep over a
whole staircase was not measured.

**Fix taken.** The fine windows reach 2.5 mV above each coarse bracket (1 mV below), and a
slicer that the fine staircase still misses reports the end of its coarse bracket farther from
the host's prediction (3 mV resolution, the pessimistic side), with a line naming it, instead of
stopping the run.

**Open.** The measured trips carry this creep, an error of the bench of a few mV of either sign
against the periodic steady state that a long run would reach. Starting each transient in that
state (initial conditions on th and vref from a first long run, or a warm-up of several tens of
ns before each staircase) would remove it; neither is built (the warm-up would add tens of
cycles to each of the twelve transients of a run).

**Also open.** The coarse brackets of one sample (sample 1 at tt) differed by up to 13 mV between
the whole run and a copy of its deck cut to threshold code 1 (calibration left out, its codes
set by hand), though the staircase and the codes were the same. Pinning every SR latch at q = 0
for the operating points (`.ic`, now in the deck) left sample 2's coarse brackets exactly as they
were without it, so the latches' state there is not the cause; the cause was not found. What the
calibration's transients leave behind in ngspice (the starting guess of the next operating
point) is the next suspect.

# offset bench: one front end a slicer was faster, but it measured 3 mV less at code 1

**Tried.** A version of the offset bench (commit 8b65ca9: benches/offset.sh and
benches/blocks/gen_offset.py there) gave each of the eight slicers its own copy of the DQ front
end (pad_esd, odt, calsw, the wires of dq_c and din) and its own driver, with 100 fF on each din
for the other seven comparators' inputs (7 x 14.2 fF, strongarm bench), so that each slicer could
be searched on its own din. Each slicer's trip at a threshold code was found in one transient
from the operating point: a warm-up cycle, then 6 decisions, din moved after each by -+8, 4, 2, 1
and 0.5 mV through a sample-and-hold of q (bench B-sources) that steered the driver. The
calibration and the held references were as in the bench that replaced it
(docs/notes/offset-bench-search.md).

**Seen.** Without mismatch at tt (`signoff sim signoff/lane.toml offset --corner tt --samples 0`
on that commit, run folder new_tt0), calibration code 31 for all eight, and:

| threshold code | own front ends | the same deck, the eight slicers on din0 (a copy) | the first version (shared din, staircases) |
|---|---|---|---|
| 1 | 6.34 mV | 9.30 mV (slicer 0) | 9.115 mV |
| 31 | 5.29 mV | 4.46 mV (slicer 0) | 5.595 mV |
| 62 | 1.99 mV | 1.86 mV (slicer 0) | 1.90 mV |
| before_mv | 2.36 mV | 1.53 mV (slicer 0) | 2.665 mV |

The copy ("the eight slicers on din0") is the own-front-end deck with xs1..xs7 moved onto din0 and
din0's 100 fF removed, run by hand (`ngspice -b offset_run.sp` in build/exp/shared, the same
held references); only slicer 0's search drove din there, so only its figures stand. The first
version's figures are its own run at tt without mismatch (`signoff sim build/old_lane.toml
offset_design --corner tt --samples 0`, the lane.toml of commit 9d368b7; 1044 CPU-s, load about
10 on 8 cores).

CPU (`/usr/bin/time -v`, user time of the whole `signoff sim`; load average 10 to 12 on 8 cores):
210 s with a largest step of 20 ps; 168 s with 50 ps and 166 s with 100 ps, whose codes and
trips equalled the 20 ps run's within 1 uV (decks run by hand in build/exp/tm50 and tm100).

**Cause.** With the slicers on one din, the comparators that evaluate at the same edge (four a
phase, and the other phase's four, whose precharge edge comes 5 ps before) kick din together; with
a front end each, a slicer meets only its own kickback, in calibration and in operation. At
code 1 (din about 0.67 V, the comparator's lowest common mode) this moved the trip by about 3 mV,
in the direction that lowers the residual, the figure that the row judges. That difference
between the calibration's din and operation's is what M5 asks the bench to measure.

**Fix taken.** Not kept: the bench keeps the eight slicers on one din as the lane does, and
searches their trips there with a bisection that the control script steers
(docs/notes/offset-bench-search.md).

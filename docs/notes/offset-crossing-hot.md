# offset: the residual over 12 mV at ff, 105 C, VDD 1.71 V, VDDQ 1.26 V

**What missed.** In the final sweep the offset bench at the crossed point ff_hot_lowv_vqhi (ff, VDD
1.71 V, VDDQ 1.26 V, 105 C, res/cap low; record sweep/runs/ff_hot_lowv_vqhi.offset.log on commit
79cabab, nominal, no mismatch) gives residual_mv 12.361 against the row offset_residual's 12 mV. It
is code 1's residual (slicers 0 to 3 12.361 mV, 4 to 7 12.357 mV, all eight calibrated to code 31,
vref code 46 at 0.948 V); code 31 gives 6.301 mV and code 62 0.09 mV. The other eleven points give
4.245 (fs_cold) to 8.089 mV (tt_lowv_vqhi). CI judges the row at tt, ss and ff over 20 mismatch
samples a corner, where it is met (pending offset-comparator-range).

**Cause, as read from the records and the bench (no run was made for this note).** The bench
predicts each slicer's trip by the host's rule with the DAC's ideal step
(benches/blocks/gen_offset.py: p_s = vref + (a_s - cal_s - 0.5) x 5.86 mV), so code 1 after a
calibration to code 31 is expected 30.5 x 5.86 = 178.7 mV below vref. The DAC's real step follows
vbg (dacref: 5.86 mV x vbg / 1.2 V). With the bandgap's mend (commit b82f8ff) vbg at this point went
from -0.264% to +0.283% (docs/notes/bgr-vbg-hot.md), and 178.7 mV x 0.547% = 0.98 mV. On the cells
before (the bandgap and vref's tap mux before; the same bench, record on commit f2c50b2, since
replaced) code 1's residual there was 11.351 mV: it rose 1.01 mV, within the search's 0.25 mV
resolution of 0.98, while codes 31 and 62 stayed within 0.01 mV. The other hot points with res/cap
low moved the same way: ff_hot 7.083 to 8.088 mV (vbg -0.204 to +0.333%), ff_hot_lowv 6.700 to 7.338
mV (-0.264 to +0.283%, read to 0.5 mV there), ss_rclow 3.569 to 4.702 mV (+0.006 to +0.614%). The
rest, the 11.35 mV read before, is by the bench's own account the trip's change with common mode
over the 179 mV from the calibration at vref to code 1 (docs/notes/offset-trim-middle.md, "Left
open"; the row slicer_trip_cm misses at every point). Why it is larger here than at ff_hot (8.09 mV,
VDD 1.89 V, the same VDDQ, vref code and temperature) was not traced.

**Not mended.** Its pending row: offset-crossing-hot. What would reach it: a smaller trip move over
common mode (the comparator's side, lane:spec:slicer_trip_cm), or a host rule that places the codes
with the DAC's step as built rather than the ideal one; neither was tried.

# offset: the residual after trim misses 12 mV at threshold code 1 (tt, two samples of two)

**Seen.** `signoff sim signoff/lane.toml offset --corner tt --samples 2 -j 1` (the offset bench,
benches/blocks/offset.sp): in both samples the residual misses 12 mV, at code 1:

| sample | calibration codes, slicers 0..7 | residual_mv (slicer, code) | worst at code 1 / 31 / 62 | before_mv |
|---|---|---|---|---|
| 1 | 30 30 28 31 30 31 31 31 | 12.05 (slicer 0, code 1) | 12.05 / 8.59 / 6.38 mV | 14.41 mV |
| 2 | 32 28 29 32 30 31 31 30 | 13.18 (slicer 3, code 1) | 13.18 / 8.10 / 4.39 mV | 14.41 mV |

Every trip was resolved by the fine staircase (fine steps 0.509 to 0.526 mV); no slicer missed.
Without mismatch (`--samples 0`), calibration code 31 for all eight at ss and ff; residual at
codes 1 / 31 / 62: ss 9.53 / 5.97 / 0.06 mV (before_mv 3.04 mV), ff 8.24 / 2.70 / 2.33 mV
(before_mv 0.24 mV). The fine step was 0.593 mV at ss, code 1, and 0.555 mV at ff, code 62,
coarser than the 0.5 mV aimed at (the drive-to-din map taken from the coarse
staircase's two ends is not linear enough there; a smaller fine step in drive would fix it, not
done).

**Where the residual comes from.** The residual of slicer s at code a is its measured trip less
the host's prediction vref + dac(a) - dac(cal_s). Four parts, as far as these runs show them:

1. Quantisation, with a bias. The calibration keeps a trial bit when the slicer decides 1, so it
   ends at the largest code whose threshold still lies below vref: the true zero-offset code lies
   between cal_s and cal_s + 1. The host's rule takes cal_s itself, so for an offset that does not
   change with common mode the prediction lies 0 to 1 LSB (0 to 5.86 mV) above the trip, half an
   LSB on average, not +-0.5 LSB around it. Without mismatch (`--samples 0`, the bench's first
   version) the clk1 slicers had calibration code 31 and a residual of 2.93 mV at code 62, half an
   LSB, with their operating offset at about 0. A prediction of vref + dac(a) - dac(cal_s) - 0.5
   LSB would centre it (+-2.93 mV); that is the host code's choice (its mapping), not changed here.
2. The offset's change with common mode. At code 1 the slicers trip about 180 mV below vref, the
   comparator's lowest common mode; sample 2's residuals are 6.2 to 13.2 mV there, 1.6 to
   8.1 mV at code 31 and 0.1 to 4.4 mV at code 62.
3. Codes past the DAC's end. Code 1 + (cal_s - 32) is below 0 for every slicer whose calibration
   code is under 31, the usual case (the zero-offset slicer calibrates to 31 by part 1): those
   slicers run at code 0, so the eight do not aim at one threshold at code 1, and the predictions
   spread by up to 4 LSB there. Each is still judged against its own prediction (at code 0).
4. The bench's own error: the trips creep by a few mV during each transient
   (docs/notes/offset-bench-drift.md), and calibration (two cycles) and operation (tens of cycles
   into a staircase) are read at different points of that creep.

**Not done.** Separating parts 2 and 4 (a run with the creep removed); the other 18 samples at
tt, and any at ss and ff with mismatch (each run takes many CPU-minutes:
docs/notes/offset-bench-cpu.md).

## With bgr and dacref in transistors

The same bench (its deck unchanged, run as a copy with CPU prints, offset_prof:
`signoff sim signoff/lane.toml offset_prof --corner tt --samples 2 -j 1`), after bgr and dacref
were merged in transistors:

| sample | calibration codes, slicers 0..7 | residual_mv (code) | worst at code 1 / 31 / 62 | before_mv |
|---|---|---|---|---|
| 1 | 28 30 29 30 31 29 32 29 | 11.47 (code 1) | 11.47 / 7.59 / 6.39 mV | 17.40 mV |
| 2 | 32 31 32 32 32 32 31 31 | 12.69 (code 1) | 12.69 / 8.59 / 5.39 mV | 11.52 mV |

Every trip was resolved by the fine staircase (fine steps 0.500 to 0.541 mV). Sample 2 still
misses 12 mV at code 1; sample 1 meets it by 0.53 mV.

Without mismatch at ss (`signoff sim signoff/lane.toml offset_prof --corner ss --samples 0 -j 1`):
calibration code 31 for all eight, residual 8.64 / 5.97 / 0.93 mV at codes 1 / 31 / 62, before_mv
3.04 mV; 920 CPU-s for the run.

# scan: the run clouds 0000 and 1111 go unmeasured when in reach

## What failed

`tb_scan` (`make -f tb/unit/train.mk`) brings the clouds of history 000 and bit 0 into reach
with vref at SCANLIM's lowest code. Of the 9 that come into reach on bits whose flywheel stays
locked, 8 came back unmeasured: a step of the centre's successive approximation did not count
128 qualifying bits within SCAN_STEP_CYC. The ninth (centre code 1, its only passing trial one
code below the cloud, where two decisions in three are ones) was measured, and right. Every
other cloud of those bits, clipped or in reach, in the first pass or the rescan, was measured as the bench
predicts.

## Cause

The scan counts a bit only if its decided history equals its true history, so that the slicer
under scan is the one that decided it. For the cloud 0000 (history 000, bit 0) the bit before
it, d[n-1], has history 000 or 001 (by d[n-4]); history 000 is always the scanned slicer's, and
with 000 and 001 on one slicer, as the grouping of nearby levels gives (and the bench's
assignment does), d[n-1] is always decided by the slicer under scan. A passing trial of the
approximation lies below the cloud: there that slicer decides most zeros as ones, d[n-1] is
decided wrong, the bit's decided history is not 000 and it does not qualify. The same holds for
1111 above its cloud. With the bench's assignment (histories 2k and 2k + 1 on slicer k) the
other clouds' preceding bits are decided by other slicers; another assignment can make other
clouds share this. It follows from the scan as specified (docs/logic.md, "The scan"); it is
not a slip of `rtl/scan.sv`.

## Consequence

These two clouds of each phase are the outermost (h0 + h1 + h2 + h3 from vref). By the
second review's figures (S1: a swing of about +-351 mV, a reach of about 185 mV) and SCANLIM's
reset (vref moved by at most 12 codes, about 54 mV) they stay clipped in both passes (an
estimate, not a run), and a clipped run cloud is measured: every trial lies on its far side,
where the run is decided right (in the bench the cloud 1111, still clipped in the rescan with
vref high, comes back measured and clipped). On a channel with little ISI they are in reach in the first pass and go
unmeasured: 14 clouds a phase are left, above MIN_CLOUDS, and by inspection the fit of dc and
h0..h3 keeps its rank from them. Each costs up to SCAN_STEP_CYC (64 us) a cloud and pass.

## Fix

Not made: docs/logic.md fixes the rule and the search. Ways out, for the design's owner: an
assignment that gives histories 000 and 001 (and 110 and 111) different slicers leaves the bits
of the pattern 10000 qualifying at any trial (d[n-1], of history 001, is then decided by another
slicer), at half the rate; or a search for the run clouds that walks toward the cloud from its
safe side (from above for bit 0), so that no trial lies beyond it. `tb_scan`
keeps the case: a run cloud in reach is accepted unmeasured or right, and the count is printed.

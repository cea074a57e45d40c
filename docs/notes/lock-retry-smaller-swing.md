# The coarse sweep fails on a far end with a smaller swing

**Seen.** The design review's T5: a far end with a markedly smaller swing ends in `lock_fail` at
the coarse sweep although its eye is open. On the logic bench's channel at half its swing
(tests/cases/logic/tt_half: every response of the tt record halved about the all-0 level, by
tests/cases/logic/make_half.sh), the RTL of commit 5971c7d ended with STATUS 0x03010, lock_fail
in step 3, after 0.921 ms (`build/bin/logic_bench tests/cases/logic/tt_half
model/host/preset.txt clean`, by hand).

**Cause.** The all-0 level stays at 0.567 V and the ones' DC level falls to about 0.88 V, the tt
eye's middle; the eye's middle falls to about 0.72 V (vref codes 5 and 6 after training, below).
At the reset vref, code 34 at 0.849 V, the preset's thresholds are set for the full swing's ISI
about it. Estimated from the taps fitted after training (h0 about 100 mV, h1 27, h2 9, h3 8): a
one lies at about 0.822 V plus its history's ISI (-44 to +44 mV), its slicer's threshold near
0.849 V plus the preset's level for that history (-75.6 to +75.6 mV), so the ones of seven of
the eight histories fall below their thresholds, by 7 to 58 mV, and no delay code gives a stream
with under 1 error in 100.

**Fix.** With no lock at the reset vref, `seq` moves every bit's vref a quarter of its range
below the reset code (code 18), the host writes the preset with its thresholds scaled toward
vref (`host::retry_preset`), and the sweep runs again; then the same a quarter above (code 50);
then the reset code back and `lock_fail` (docs/logic.md, "The coarse sweep's retry"). The scale
is a half, and less where a slicer's common mode, with its trim, would leave the comparator's
tested 0.60 to 1.14 V (the design review's U5).

**After** (commit 241d8b8, `signoff sim signoff/lane.toml logic --out build/sim_logic`: failures 0
of 85 checks, 0.67 CPU-minutes): the case `halfswing` trains to `done` (STATUS 0x4d001, retry
field 1) in 11.714 ms. The retry preset at code 18 took scale 0.5 on every bit and phase, the
slicers' common mode 0.7448 to 0.8092 V in the retry's sweep. The first placement moved vref
from codes 11 and 12 to 6 (fitted dc -28.5 to -21.3 mV); the second fitted h0 97.8 to 102.7 mV
(the clean case's 195.6 to 203.8), h1 26.0 to 29.3 mV, and dc within -2.9 to +1.3 mV at vref
codes 5 and 6. 100 us of traffic after training: 0 errors on every bit. The clean case is
unchanged (16.042 ms, the same fits); the inverted PRBS and the stuck-at-0 bit end in lock_fail
after three sweeps in 1.931 ms (0.921 before), the retry presets 0.504 ms apart, which is what a
sweep that never locks takes; step 3's time-out is 5 ms. The link at tt on the same commit (`signoff sim signoff/lane.toml link
--corner tt --out build/link_tt`): six trainings of six, margin 0.3980 UI (0.3980 on commit
4d8bfa9's characterisation), 0.3741 UI at 1e-15, window 0.4325 UI, 3.58 CPU-minutes.

**What decides it, by scratch runs** (copies of the tree in /tmp, not committed; the same case
unless said):

| variant | outcome |
|---|---|
| committed (codes 18 and 50, scale 0.5) | `done`, 11.714 ms, at code 18 |
| unscaled preset at the retry (scale 1.0) | `done`, 11.590 ms; common mode 0.7155 to 0.8385 V |
| retry within SCANLIM (codes 22 and 42) | `done`, 12.135 ms, at code 22 |
| 0.45 of the swing, committed | `done`, 12.265 ms |
| 0.45 of the swing, codes 22 and 42 | scan_fail in step 7 after a lock at code 42 (STATUS 0x87040) |
| 0.40 and 0.30 of the swing, committed | lock_fail after three sweeps (1.931 ms) |

So at half the swing neither the scale nor the quarter's distance decides; at 0.45 the quarter
does, and below about 0.45 the retry does not reach. The scale keeps the slicers in the tested
range with any preset and tables; on this channel it never had to go below a half (the steps
below a half are held by the host cases retry_low_vref, retry_high_vref and retry_refused).

**U5's figures.** The review put the preset's outer threshold at the retry near 0.595 V at ss
(0.571 V with trim) and 1.110 V at ff. With the project's preset (outer levels -76.04 and +76.04
mV, model/host/preset.txt) and vref at VDDQ (0.58 + 0.00375 k), as the tt table runs, code 18 at
VDDQ 1.14 V is 0.738 V and the outer threshold 0.662 V unscaled (0.638 V with a 24 mV trim, 3
sigma of the 8 mV budget), 0.700 V at half scale (0.676 V); code 50 at VDDQ 1.26 V is 0.967 V and
the outer threshold 1.043 V (1.067 V), 1.005 V at half scale (1.029 V). These are computed, not
simulated; the host checks each slicer against the corner's own tables in every retry.

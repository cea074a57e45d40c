# vref's centring window cut short by the end of its range

**Seen.** In the logic bench's clean case (tests/cases/logic/tt, `build/bin/logic_bench ... clean`
before the fix, at commit 23faf51 with the RTL merged), every bit's vref centring (step 4)
passed from about code 8 up to code 63, the top of vref's range, and took the middle, codes 35
to 37. The first placement's fit then found the eye's middle 16 to 28 mV above that vref (its
dc term), and every threshold carried that offset: 20 mV of the DAC's reach spent on one side
(R7).

**Cause.** With the preset DFE the slicers' thresholds ride on vref, so the passing run of vref
codes is as wide as the DFE's eye (about 330 mV at tt) and reaches past the top of vref's range
(0.82 VDDQ, about 100 mV above the eye's middle of 0.885 V at tt). The run is cut at code 63,
and the middle of a cut run is not the middle of the eye.

**Fix.** The host moves vref at the placement (`host::recentre_vref`, model/host/map.cpp): each
bit's vref goes to the code nearest vref(trained) + dc, dc the mean of the two phases' fitted
dc, and the levels are placed relative to the moved vref. After the fix, in the same case (the
logic bench in the CI run of commit 8c009fc, its logic_bench.log), the first placement moved the
bits' vref from codes 35 to 37 to codes 40 and 41 (fitted dc 16.0 to 27.6 mV), and the second
scan's fit found dc within -3.4 to +2.9 mV. The steps and their order are unchanged; the test
is `host_recentre_vref` (model/tests/test_host.cpp).

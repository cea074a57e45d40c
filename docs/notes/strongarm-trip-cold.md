# strongarm: 20 mV decides wrong at 0.60 V at ss, -40 C

**What missed.** The architecture's strongarm budget: 20 mV decides correctly over a common mode
of 0.60 to 1.14 V at every crossed corner (T1). The strongarm bench in the sweep (records
sweep/runs/ss_cold.strongarm.log and ss_cold_vqhi.strongarm.log on commit 37d18eb; `signoff sim
sweep/pvt.toml strongarm --corner P --at temp=-40 --samples 0`) finds the trip in the lane's
impedances (din - th at the trip, no mismatch) at **+21.97 mV at 0.60 V** at ss_cold and
ss_cold_vqhi (ss, VDD 1.71 V, -40 C; VDDQ 1.14 and 1.26 V give the same figures to 2 uV): a +20 mV
input there decides 0. The other trips at those points:

| common mode | 0.60 | 0.72 | 0.84 | 0.97 | 1.07 | 1.14 V |
|---|---|---|---|---|---|---|
| trip, ss_cold (mV) | +21.97 | -5.06 | -2.68 | +1.95 | +5.99 | +8.88 |
| trip, ss_hot_vqhi, the locked slow corner's temperature (mV) | -6.31 | -6.80 | -4.34 | 0.00 | +3.70 | +6.24 |

At the other ten points every trip lies within 15.07 mV of zero (ff_hot at 0.72 V), so 20 mV
decides there, with 4.9 mV to spare at worst. At ss_cold at 0.60 V the kicks are small (din falls
2.52 mV and th 1.43 mV within 100 ps of the edge, against 9.27 and 10.18 mV at 0.84 V), the trip
after a '1' and after a '0' differ by 3.2 mV (0.25 to 0.85 mV at the other common modes), and on
ideal sources at 0.61 V the comparator takes 435.8 ps to decide 20 mV of either sign (503.6 ps to
q; 230.9 and 286.2 ps at ss_hot_vqhi): the lvt pair is in weak inversion there, and the trip turns
steeply between 0.72 and 0.60 V.

**Cause.** Not established. What the records show is the slow pair at 0.60 V, -40 C, with the
trip moving by 27 mV over the last 120 mV of the range, while the kicks are at their smallest; no
run separates the comparator's own systematic offset there (the bench measures the trip in the
lane's impedances only) from the lane's impedances.

**Where the lane puts the comparator.** At ss_cold vref at the eye's middle is code 37, 0.819 V,
and code 1 about it 0.641 V (loop bench, record sweep/runs/ss_cold.loop.log on commit 65e7931):
there the loop bench decides with 0 failures and at least 13.9 mV of overdrive left on din 20 ps
before the edge, in 740 ps. Code 0 reaches about 0.635 V. Training's scan moves vref toward the
end that brings a cloud in, as far as the comparator's tested range allows (0.60 V), so the lane
may put a slicer below 0.64 V at ss, -40 C.

**Fix.** Not mended: the comparator is not resized here (its rows and its pending rows,
strongarm-topology, slicer-tq and slicer_trip_cm, are its own work). The miss stands on
signoff/pending as strongarm-trip-cold until the comparator decides 20 mV at 0.60 V at ss,
-40 C, or the tested range that training keeps to is raised there.

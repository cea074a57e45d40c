# settle: vref's step to code 0 cold, held by vref's tap mux

## What failed

At the crossed point ss_cold (ss, VDD 1.71 V, VDDQ 1.14 V, -40 C, res/cap high) the settle bench's
case e, vref from code 34 to code 0 (0.661 V there) under an rdac6 at code 62 riding on dacref,
settled to 1/4 LSB in 26.10 us (`signoff sim sweep/pvt.toml settle --corner ss_cold --at temp=-40
--samples 0 -j 1`, run build/s_cold0 on commit 258dbfb; 25.98 us in sweep/results.md on commit
23263e2), against the 16 us that the training logic waits after a code change (row
settle_vref_dac, design review S4 and T7).

## Cause: vref's output resistance at code 0, not dacref

Read from the waveforms of case e at ss_cold (the bench's deck with `.save` lines added, scratch):
vref_b, dacref's buffer of vref, stays within 0.7 mV of vref all through the step (within 0.2 mV
from 20 us on), and vhi, vlo and the threshold follow vref_b. No amplifier of dacref slews: the
first-stage outputs of B2, AH and AL move by 11, 10 and 4 mV over the step. The slow part is vref
itself, whose error decays with a time constant of about 5.8 us: 19.8 mV at 8 us, 4.8 mV at
16 us, 1.1 mV at 25 us after the change.

Headroom at code 0 cold, read on the way (an operating point of dacref on its own bandgap with
vref at code 0 at ss_cold, scratch deck): AH's tail (standard NMOS 4/4 um) has 0.130 V across it
against a saturation voltage of 0.111 V, 19 mV from triode, and its output conductance is 3.1 uS
against B1's 0.16 uS (2.47 uA against B1's 2.65); B2's tail has 0.164 V, AL's PMOS tail 0.44 V
against 0.23. The settling does not depend on it (the ideal-step row below), but it is the
thinnest headroom in dacref at the low end.

Split on scratch copies of the deck at ss_cold (case e alone, dacref on its own bandgap):

| variant | to 1/4 LSB after the change |
|---|---|
| as in the bench | threshold 25.3 us; vref itself 22.4 us |
| vref an ideal 1 ns step from 0.8065 to 0.6612 V (dacref and rdac6 alone) | threshold 8.8 us |
| vref with nothing on it (dacref's input on an ideal source) | vref itself 21.1 us |

So no change of dacref can meet the row here: the threshold cannot settle before vref does, and
vref alone, with no dacref input on it, takes 21.1 us. dacref's input (B2's 80/8 um pair) adds
about 1.3 us to vref's settling and dacref with rdac6 about 3 us of lag behind vref; both are small
beside vref's own time.

vref's output resistance (an AC current into vref at 1 Hz, vref alone at ss_cold, scratch deck):
419 kohm at code 0, 67.6 kohm at code 34, 29.0 kohm at code 63. At code 0 every level of the tap
mux passes through its PMOS switch (pfet_01v8_lvt 4/0.35 um, gate at 0 V, body on VDDQ): with
its source at 0.661 V it has |Vgs| = 0.661 V against |Vth| = 0.667 V (body effect included), so
each of the six switches in series is at its threshold, 63.6 kohm each (gds 15.7 uS). Into the
12.7 pF of vref's decap that is the 5.3 us time constant seen. With VDDQ at 1.26 V (ss_cold_vqhi)
code 0 sits at 0.731 V and the same step takes 15.0 us; at ss and 105 C 11.2 us. vref's own
bench at ss_cold (`signoff sim sweep/pvt.toml vref_settle --corner ss_cold --at temp=-40`, run
build/vs_cold) finds no settling time for its cases 63 -> 0 and 34 -> 0 within its 11 us window
and stops (at ss, 105 C: 6.67 and 6.10 us, run build/vs_ss).

## The bench's bias, found on the way

The settle bench hung three dacrefs on one bandgap output, so each one's bias diode took a third
of it: 2.35 uA each at ss_cold (an operating point of the bench's deck with an ammeter in each
ibias_dac) against the 7.06 uA that rx_lane's one dacref gets there. Since commit d9dab39 each
dacref has a bandgap of its own. That is not the cause of the miss (26.10 us before, 25.34 us
after at ss_cold); the figures at every point are below.

## Figures: settle at tt, ss, ff and the twelve crossed points

`signoff sim signoff/lane.toml settle --corner C` at tt, ss and ff, and `signoff sim sweep/pvt.toml
settle --corner P --at temp=T --samples 0 -j 1` at the crossed points. Before: runs build/base_P on
commit 258dbfb. After: runs build/own_P, made on the tree that commits d9dab39 and 856a30e record
(run before those commits, with the same files). dacref and every cell unchanged.

| point | settle_vref_dac before / after (max 16 us) | settle_dac before / after | settle_cal before / after |
|---|---|---|---|
| tt | 8.94 / 8.33 | 7.51 / 7.58 | 1.53 / 1.48 |
| ss | 11.95 / 11.24 | 10.28 / 10.38 | 1.85 / 1.84 |
| ff | 6.05 / 5.81 | 5.24 / 5.32 | 1.21 / 1.23 |
| ss_cold | **26.10 / 25.34** | 9.53 / 9.64 | 2.20 / 2.21 |
| ss_cold_vqhi | 15.00 / 14.26 | 9.53 / 9.63 | 1.69 / 1.69 |
| ss_hot_vqhi | 11.76 / 11.01 | 10.28 / 10.38 | 1.70 / 1.71 |
| ff_hot | 7.55 / 5.85 | 5.69 / 5.73 | 1.23 / 1.23 |
| ff_hot_lowv | 7.60 / 5.93 | 5.66 / 5.73 | 1.22 / 1.22 |
| ff_hot_lowv_vqhi | 7.60 / 5.86 | 5.69 / 5.73 | 1.15 / 1.15 |
| ff_cold_vqlo | 6.14 / 5.98 | 5.24 / 5.32 | 1.20 / 1.21 |
| tt_lowv_vqhi | 8.85 / 8.25 | 7.51 / 7.58 | 1.39 / 1.40 |
| ss_rclow | 7.45 / 6.88 | 5.50 / 5.57 | 1.38 / 1.38 |
| ff_rchigh | 11.24 / 10.31 | 9.78 / 9.89 | 1.70 / 1.71 |
| sf_hot | 12.32 / 11.65 | 10.41 / 10.50 | 1.97 / 1.98 |
| fs_cold | 6.14 / 5.88 | 5.18 / 5.25 | 1.13 / 1.13 |

The crossed points were run again through `KEEP=1 BENCHES=settle JOBS=2 sweep/run.sh` on commit
beea8c2 (records sweep/runs/POINT.settle.log, sweep/results.md), with the same figures as the
runs own_P. ss_cold_vqhi, the next slowest, keeps 1.74 us of the 16.

settle_dac rises by 0.04 to 0.11 us with dacref on its full bias (the full-scale steps of rdac6 on
dacref's rails at code 34); it stays within 16 us everywhere. The row settle_vref_dac_cold
(`at = {temp = [-40]}` at ss, the point ss_cold exactly) reads 25.34 us in run build/own_ss.

## The mend, which is vref's: wider PMOS switches in the tap mux

Not made here (vref's cell is not this work's); measured on scratch copies of the runs' decks
with the PMOS of vref_m2 (every PMOS of the tap mux) widened, the rest as committed:

| mux PMOS | settle_vref_dac at ss_cold | ss_cold_vqhi | tt / ss / ff | ff_cold_vqlo | settle_cal at ss_cold; tt / ss / ff |
|---|---|---|---|---|---|
| 4/0.35 um (as built) | 25.34 | 14.26 | 8.33 / 11.24 / 5.81 | 5.98 | 2.21; 1.48 / 1.84 / 1.23 |
| 8/0.35 um | 17.3 (case e alone) | not run | not run | not run | not run |
| 16/0.35 um | 12.05 | 10.10 | 7.32 / 10.07 / 5.60 | 5.66 | 1.41; 1.16 / 1.43 / 0.99 |

The 16/0.35 um rows are the bench's full decks of runs build/own_P rerun by hand with ngspice
(SPICE_USERINIT_DIR on each run's spice folder) on the edited cells; settle_dac is unchanged by it
(9.64 us at ss_cold). Not measured with the wider switches: vref's kickback bench, vref's own
levels and settling benches, the off switches' leakage at 105 C, the loop, offset and lane benches.
A transmission gate at each level would also do it but needs the select bits' complements in the
cell. dacref is left as it was; the row stays missed until vref's tap mux is mended.

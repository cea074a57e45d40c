# settle: vref's step to code 0 cold, held by vref's tap mux

## What failed

At the crossed point ss_cold (ss, VDD 1.71 V, VDDQ 1.14 V, -40 C, res/cap high) the settle bench's
case e, vref from code 34 to code 0 (0.661 V there) under an rdac6 at code 62 riding on dacref,
settled to 1/4 LSB in 25.34 us (`signoff sim sweep/pvt.toml settle --corner ss_cold --at temp=-40
--samples 0 -j 1`, run build/own_ss_cold; the sweep's record on commit beea8c2 the same), against
the 16 us that the training logic waits after a code change (row settle_vref_dac, design review
S4 and T7; the project row settle_vref_dac_cold binds it at ss, -40 C). vref's own bench there
(`signoff sim sweep/pvt.toml vref_settle --corner ss_cold --at temp=-40`, run build/vs_cold)
found no settling time for 63 -> 0 and 34 -> 0 within its 11 us window and stopped.

## Cause: vref's tap mux at code 0, not dacref

Read on scratch copies of the settle deck at ss_cold (case e alone, `.save` lines added): vref_b,
dacref's buffer of vref, stays within 0.7 mV of vref all through the step, and no amplifier of
dacref slews; the slow part is vref itself, whose error decays with a time constant of about
5.8 us. Under an ideal 1 ns step of vref, dacref and rdac6 bring the threshold within 1/4 LSB in
8.8 us; vref with nothing on it took 21.1 us.

vref's output resistance (an AC current into vref at 1 Hz, vref alone at ss_cold): 419 kohm at
code 0, 67.6 kohm at code 34, 29.0 kohm at code 63. At code 0 every 2:1 of the tap mux passed t0
through its PMOS (pfet_01v8_lvt 4/0.35 um, gate at 0 V, body on VDDQ): with its source at 0.661 V,
|Vgs| = 0.661 V against |Vth| = 0.667 V (body effect included), 63.6 kohm each, six in series,
into the 12.7 pF of vref's decap. The low codes alone are slow: the higher a code's taps sit, the
more drive its PMOS switches get (46 kohm at code 31, 79 at code 32, where a new group starts).

Found on the way: AH's tail in dacref (standard NMOS 4/4 um) has 0.130 V across it at code 0 cold
against a saturation voltage of 0.111 V (an operating point of dacref on its own bandgap, scratch);
the settling does not depend on it (the ideal-step figure above).

## The bench's bias, found on the way

The settle bench hung three dacrefs on one bandgap output, so each one's bias diode took a third
of it (2.35 uA at ss_cold against the 7.06 uA that rx_lane's one dacref gets). Since commit d9dab39
each dacref has a bandgap of its own. That was not the cause (26.10 us before, 25.34 us after at
ss_cold; runs build/base_P and build/own_P).

## Options weighed

Scratch decks at ss_cold (the header of run build/vs_cold, vref alone, one instance per case: the
output resistance by AC at 1 Hz, the step 34 -> 0 to 1/4 LSB of its level at 41 us), and the vref
bench's own deck on each variant at ff_hot (ff, 105 C, VDDQ 1.26 V) and ss (105 C) for the levels,
where the off switches leak most. Level error: the largest over the 64 codes against 0.58 + 0.00375
code, in LSB. Run by hand with ngspice (SPICE_USERINIT_DIR on run build/vs_cold's spice folder).

| tap mux | code 0, kohm | vref 34 -> 0, us | level error ff_hot / ss, LSB | cost |
|---|---|---|---|---|
| as built: PMOS 4/0.35 um, well on VDDQ | 419 | 22.76 | 0.0007 / 0.0006 | |
| PMOS 16/0.35 um | 149 | 8.34 | 0.0023 / 0.0034 | 4 x the PMOS width (1008 um against 252); the threshold 12.05 us at ss_cold (settle deck by hand) |
| PMOS 32/0.35 um | 92 | 5.53 | not run | 8 x the width |
| PMOS 4/0.35 um, well on t63 | 255 | 14.68 | not run | one well hung on a string tap |
| PMOS 8/0.35 um, well on t63 | 163 | 9.36 | not run | |
| PMOS 4/0.35 um, body on its y side (a well each) | 153 | 9.47 | 0.0010 / 0.0014; 0.049 at ff_hot with a well diode | 63 wells; the kit has no n-well-to-substrate diode, so its leakage is only estimated (ps2dn, deep n-well to substrate, as a stand-in) |
| PMOS 8/0.35 um, body on its y side | 100 | 6.19 | 0.0010 / 0.0013; 0.066 with the well diode | 63 wider wells |
| transmission gate at every 2:1, ideal complements | 41.7 | 3.01 | 0.0010 / 0.0013 | a vdd pin for the complements |
| native NMOS on both sides, ideal complements | 41.7 | 2.98 | 0.0021 / 0.0027 | a vdd pin; no PMOS |
| transmission gate at every 2:1, complements from inverters on VDDQ | 45.5 (46 at most over the codes) | 3.29 | 0.0011 / 0.0013 | 63 native NMOS and 12 MOS of inverters |
| transmission gate where a 2:1's i0 can sit below t32 (committed) | 45.5 (79 at most, code 32) | 3.28 | the vref bench, below | 32 native NMOS and 12 MOS of inverters |

A transmission gate takes the code 0 path down to the string's own resistance; wider PMOS or a
body on the source only lessen the body effect or widen a device at its threshold. Complements
made inside the cell from VDDQ need no new pin: a code bit at 0 / vdd into an inverter on VDDQ gives
VDDQ / 0 V (an input at vdd, above VDDQ, holds its PMOS off), and the native NMOS beside the PMOS
then has 0.42 VDDQ of gate drive at the lowest tap (0.48 V at VDDQ 1.14 V). Above t32 (0.70 VDDQ)
the PMOS alone has |Vgs| of at least 0.80 V at VDDQ 1.14 V, so the groups t32..t63 and the 2:1s of
the last three levels that take g4, g6 and h2 keep the PMOS and native NMOS pair as built: 32
native NMOS are added, not 63, and the worst code, 32, is 79 kohm (an ideal complement of vdd would
give 41.7 at code 0; the gates' drive from VDDQ is the 3.8 kohm between).

## The mend (commit d25efeb, cells/vref.spice)

vref_m2t, a 2:1 with a native NMOS 2/0.5 um (as the i1 side's) beside the i0 PMOS on the select
bit's complement, in the four groups t0..t31 (vref_m8t) and at the 2:1s that take g0, g2, h0 and k0;
six inverters of 1/0.15 um from VDDQ make the complements. The tree is 63 PMOS, 95 native NMOS and
12 MOS of inverters, 170 MOS against 126. Off, the added NMOS has its gate at 0 V, at least 0.58
VDDQ under its source, as the i1 side's.

Figures on the tree that commit d25efeb records (`signoff sim`, run folders build/tg_*):

| bench | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| vref_settle: 33 -> 34 / 63 -> 0 / 34 -> 0, us | 1.22 / 2.96 / 2.64 | 1.61 / 4.00 / 3.56 | 0.92 / 2.09 / 1.90 | 1.27 / 4.91 / 4.49, 1.70 / 6.68 / 6.10, 0.95 / 3.42 / 3.12 |
| vref: largest step error, % of a step | 0.029 | 0.015 | 0.0018 | 0.00065 / 0.0175 / 0.0091 |
| vref: largest level error, LSB | 0.00064 | 0.00067 | 0.00054 | 0.00033 / 0.00065 / 0.00028 |
| vref: string current, uA; output at code 34, kohm | 8.85; 45.5 | 7.29; 55.8 | 10.88; 36.4 | the same |
| vref_kick: vref ripple / shift / din at the sample, mV | 2.36 / -0.98 / 0.00 | 2.10 / -0.92 / 0.00 | 2.67 / -1.04 / 0.00 | the same to 0.01 mV |
| settle: settle_vref_dac, us | 7.37 | 10.13 | 5.65 | 8.33 / 11.24 / 5.81 |
| settle: settle_dac, us | 7.58 | 10.38 | 5.32 | 7.58 / 10.38 / 5.32 |
| settle: settle_cal, us | 1.53 | 1.86 | 1.19 | 1.48 / 1.84 / 1.23 |
| dac: range / step, mV | 184.369 / 5.8939 | 183.104 / 5.8532 | 184.285 / 5.8929 | the same to every digit printed |

Runs: vref_settle build/tg_vs_C, vref build/tg_vref_C, vref_kick build/tg_vk_C, settle
build/tg_settle_C, dac build/tg_dac_C (the dac with `--samples 0 -j 1`). Before: the cell of
commit f00d9de on the same decks of vref, vref_settle and vref_kick, run by hand (build/old_vref/),
settle runs build/own_C, the dac table of docs/blocks.md. At ff_hot the vref bench gives 0.0157%
and 0.00066 LSB against 0.0143% and 0.00070 before (run build/tg_vref_ff_hot). The step errors,
before and after, are 1.3 uV or less. settle_cal moves by -0.04 to +0.05 us: vref's part of that
case (tgv) is within 4 ns of before, and the move is din's (tg 2.479 -> 2.527 us at tt); it was not
traced further.

At ss, -40 C: vref_settle 33 -> 34 in 1.65 us, 63 -> 0 in 3.70 us, 34 -> 0 in 3.28 us (run
build/tg_vs_cold); settle_vref_dac_cold 9.48 us, met (run build/tg_settle_ss).

The twelve crossed points in the final sweep (records sweep/runs/POINT.settle.log on commit 376a8a5:
this cell with the bandgap of commit b82f8ff; sweep/results.md), against the sweep's records on
commit beea8c2 (the cell before, and the bandgap before): every row met at every point.

| point | settle_vref_dac before / now (max 16 us) | settle_dac now | settle_cal before / now |
|---|---|---|---|
| ss_cold | **25.34** / 9.48 | 9.63 | 2.21 / 2.21 |
| ss_cold_vqhi | 14.26 / 9.62 | 9.63 | 1.69 / 1.69 |
| ss_hot_vqhi | 11.01 / 10.26 | 10.38 | 1.71 / 1.71 |
| ff_hot | 5.85 / 5.70 | 5.73 | 1.23 / 1.21 |
| ff_hot_lowv | 5.93 / 5.76 | 5.73 | 1.22 / 1.22 |
| ff_hot_lowv_vqhi | 5.86 / 5.71 | 5.73 | 1.15 / 1.15 |
| ff_cold_vqlo | 5.98 / 5.68 | 5.32 | 1.21 / 1.21 |
| tt_lowv_vqhi | 8.25 / 7.46 | 7.58 | 1.40 / 1.39 |
| ss_rclow | 6.88 / 5.69 | 5.58 | 1.38 / 1.39 |
| ff_rchigh | 10.31 / 9.77 | 9.88 | 1.71 / 1.52 |
| sf_hot | 11.65 / 10.18 | 10.51 | 1.98 / 1.96 |
| fs_cold | 5.88 / 5.81 | 5.25 | 1.13 / 1.11 |

The sweep of this cell on the bandgap before (commit d72c67b) read settle_vref_dac within 0.03 us
of these and settle_dac within 0.01 us, which is also settle_dac before; settle_cal at ff_rchigh
was 1.68 us there, 1.52 now (not traced). The slowest threshold after a vref step is now 10.26 us
(ss_hot_vqhi), 5.74 us inside the 16. At ss_cold it is 9.48 us against the 8.8 us of the scratch
deck with an ideal step of vref: dacref and rdac6 now take most of it.

Rows that hang slicers on vref, on commit d25efeb:
- the loop bench at ss (`--samples 0 -j 1`, run build/tg_loop_ss): 0 failed decisions and 641 ps
  at 105 C (641 / 637 ps at code 1, 601 / 609 at code 62), 0 and 740 ps at -40 C (740 / 721,
  721 / 720), vref code 37; the run build/loop_ss on commit 6dd3551
  (docs/notes/loop-op-thresholds.md) read the same but 719 ps for that 720;
- the offset bench at tt without mismatch (run build/tg_off_tt): residual_mv 8.582 mV, before_mv
  5.564 mV, vref code 41, slicers 4 to 7 trimmed to code 32; the cell of commit f00d9de, put back in
  the worktree for one run (build/old_off_tt), gave 8.598 and 5.442 mV with all eight at code 31.

The final sweep (commit 79cabab, records sweep/runs/POINT.BENCH.log) ran the link, loop and offset
benches with the mend at the twelve crossed points: the link trains six of six at every point
(margin 0.3721 to 0.4018 UI), the loop meets its rows at every point (354 to 739 ps, 0 failed
decisions; ff_hot, ff at 105 C, 385 ps), and the offset bench's residual is 4.245 to 12.361 mV
(missed at ff_hot_lowv_vqhi, docs/notes/offset-crossing-hot.md). Not run with the mend here: the
lane and lane133, the offset bench's mismatch samples, the dac bench's mismatch rows. The lane's
deck gains 44 MOS (vref's), about 2% of its MOSFETs; its CPU time with them was not measured.

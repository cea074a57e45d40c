# bgr: the bias outputs at the crossed points, and why no untrimmed law meets 9 to 11 uA there

## What misses
The two outputs are 2 dVbe / R1, a PTAT current over high-resistance poly. The project's rows
bgr_ibias_min and bgr_ibias_max (9 to 11 uA) hold at tt, ss and ff (10.01, 10.82, 9.18 uA on the
cell of commit b82f8ff, runs build/b2_C) but not at the crossed points: 6.98 uA at ss_cold and
ss_cold_vqhi, 6.82 at ff_rchigh, 14.34 at ff_hot, ff_hot_lowv and ff_hot_lowv_vqhi, 14.71 at
ss_rclow (runs build/x2_P.bgr; the final sweep's records sweep/runs/POINT.bgr.log on commit 376a8a5
the same; 7.02, 6.87, 14.18 to 14.19 and 14.53 uA on commit 23263e2, before M1 took two units and
more of dVbe became Q1's knee term).

## The resistor alone
A scratch deck held R1 (res_high_po, w=1, l=65.73) on 1 V at each run's own kit head and
temperature (the heads of the runs above, scratch script build/scr/rpts.py, not committed), and set
beside it the currents that a law 10.01 uA x (T / 300.15 K)^x x R1(tt) / R1(point) would give:

| point | T (C) | R1 (ohm) | R1 / R1(tt) | bench (uA) | x = 0 | x = 0.33 | x = 0.6 | x = 1 |
|---|---|---|---|---|---|---|---|---|
| tt, tt_lowv_vqhi | 27 | 21731 | 1.000 | 10.01 | 10.01 | 10.01 | 10.01 | 10.01 |
| ss, ss_hot_vqhi | 105 | 25601 | 1.178 | 10.82 | 8.50 | 9.17 | 9.76 | 10.71 |
| ff, ff_cold_vqlo | -40 | 18207 | 0.838 | 9.18 | 11.95 | 10.99 | 10.27 | 9.28 |
| ss_cold, ss_cold_vqhi | -40 | 23778 | 1.094 | 6.98 | 9.15 | 8.42 | 7.86 | 7.11 |
| ff_hot, ff_hot_lowv(_vqhi) | 105 | 19602 | 0.902 | 14.34 | 11.10 | 11.98 | 12.75 | 13.98 |
| ss_rclow | 105 | 19176 | 0.882 | 14.71 | 11.35 | 12.24 | 13.03 | 14.29 |
| ff_rchigh | -40 | 24307 | 1.119 | 6.82 | 8.95 | 8.23 | 7.69 | 6.95 |
| sf_hot | 105 | 25883 | 1.191 | 10.67 | 8.41 | 9.07 | 9.66 | 10.59 |
| fs_cold | -40 | 18007 | 0.829 | 9.28 | 12.08 | 11.12 | 10.38 | 9.39 |

Over the fifteen points: x = 1 (PTAT) 6.95 to 14.29 uA (2.06 times; the bench, with the knee,
6.82 to 14.71, 2.16 times); x = 0.6, 7.69 to 13.03 (1.69); x = 0.33, 8.23 to 12.24 (1.49); x = 0
(flat in temperature), 8.41 to 12.08 (1.44).

- At one temperature the res corner alone spans 1.35 times: at 105 C R1 is 25883 ohm at sf_hot
  (res high) and 19176 ohm at ss_rclow (res low), both within the specification's ranges. Any
  current f(T) / R1 keeps that ratio between the two points (the bench: 14.71 / 10.67 = 1.38),
  and 9 to 11 uA allows 1.22.
- The locked corners pair res high with 105 C (ss) and res low with -40 C (ff), where a PTAT law
  cancels the resistor: 10.71 and 9.28 uA by the law, 10.82 and 9.18 on the bench. A current flat
  in temperature would give 8.50 uA at ss and 11.95 at ff, both outside the rows: R1 at ss is
  1.178 times its tt value, the sheet's +13.8% and the body's temperature coefficient (tc1
  5.14e-4/K) from 27 to 105 C.
  The law meets both CI rows only for x between about 0.33 and 1.12 (from the R1 figures above:
  ss needs 1.059 <= 1.2599^x <= 1.294, ff needs 0.753 <= 0.7768^x <= 0.921).
- Other resistors of the kit (the res corners' sheet values in parameters_res_high.spice and
  parameters_res_low.spice, read, not simulated): high over low sheet is 1.222 for n-diffusion
  (120 +-12 ohm/sq), 1.32 for generic poly, 1.336 for high-resistance poly, 1.353 for the 2 kOhm
  poly, 1.36 for metal 1, 1.373 for p-diffusion, 1.54 for local interconnect and 1.74 for n-well.
  Only n-diffusion reaches 1.222, which is 11 / 9 itself: a current over it would need to be
  exactly centred and exactly flat against its temperature coefficient (tc1 1.42e-3/K, about
  +-10% over -40 to 105 C) with nothing left for its width corner or mismatch. A current set by
  MOS devices moves with the MOS corners as well.

So no untrimmed current of this kit holds 9 to 11 uA at every crossed point: the spread is the
res corner's at a fixed temperature. Holding it would need a trim of each part (not built) or
the rows read at the locked corners only, as now.

## A narrower law, and what the consumers see
The crossings narrow as x falls, while the CI rows hold for x >= 0.33 (at x = 0.33 both sit at
their edges, 9.17 and 10.99 uA). A law near x = 0.6 (60% PTAT and 40% flat, each over R1, at tt)
would give 9.76 / 10.27 uA at ss / ff and 7.7 to 13.0 uA at the crossed points, in place of 6.8 to
14.7. The core's own current must stay PTAT for vbg = Vbe3 + (R3/R1) dVbe, so the flat part would
need its own voltage-to-current stage (vbg over a poly resistor through an amplifier into a PMOS
mirror) beside the core: not built. The figures for x = 0.33 and 0.6 are the law's, from the
table, not a simulated cell.

The consumers today see 6.82 to 14.71 uA (-32 / +47%): dqs_rx mirrors ibias_dqs 15 to 40 times
(its preamplifier tail, 400 uA at tt, runs 273 to 588 uA) into poly loads, whose I R drop then
follows temperature only (the poly's corner cancels); dacref mirrors ibias_dac 4/10 into its
amplifiers' tails and 1:1 into their output stages. In the final sweep (records
sweep/runs/POINT.BENCH.log on commits 376a8a5 and 79cabab, sweep/results.md) the benches that
carry the outputs meet every row at every crossed point: delay (dqs_rx on ibias_dqs; phase error
at most 20.1 ps, ss_cold), dac, settle, loop and link. settle_vref_dac at ss_cold, where the bias
is 6.98 uA, takes 9.48 us against 16: the 25.98 us there before was vref's tap mux at code 0, not
the bias, mended by its transmission gates (docs/notes/settle-vref-cold.md). The offset bench's
miss at ff_hot_lowv_vqhi came with vbg's rise there (docs/notes/offset-crossing-hot.md). A consumer
that had to meet its rows at 9 to 11 uA only would need the trim above; as they stand, the
consumers hold their rows over -32 / +47%, and the outputs' own rows at the crossings stay printed
as unmet (sweep/results.md; pending bgr-ibias-crossings).

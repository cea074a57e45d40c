# bgr: vbg 1.006% low at sf, 105 C

## What failed
At the crossed point sf_hot (process sf, VDD 1.71 V, 105 C, res and cap high) vbg read 1.18793 V,
-1.00562% against the row bgr_vbg's +-1.0% (`signoff sim sweep/pvt.toml bgr --corner sf_hot
--at temp=105 --samples 0 -j 1 --out build/b_sf0`, the cell of commit 258dbfb; the sweep's figure on
commit 23263e2 is the same).

## Cause
Read from that run's deck rerun by hand with the internal nodes printed, and from copies of the
kit's PNP model with one term switched off at a time (scratch decks, the same kit heads):

- Not the amplifier: its offset at the operating point is 0.02 to 0.11 mV at every point. Not the
  mirror's drain voltages: M3 carries 0.987 to 0.990 of M2's current at every point (vbg's branch
  at 1.2 V, the core's at 0.64 to 0.87 V), a 0.1% spread of the PTAT drop.
- The PNP model's emission coefficient falls away from 30 C as a parabola (tnf2 = -8.8e-7/K^2:
  -0.44% at -40 C, -0.48% at 105 C). Every term of vbg is an nf Vt, so vbg follows it: with tnf2
  set to 0 the bgr at tt reads +0.37 / 0.00 / +0.03% at -40 / 27 / 105 C in place of -0.08 / 0.00
  / -0.49%. The cell's R3/R1 had put the flat part near 0 C, so the hot end took the droop: -0.49%
  at tt, 105 C.
- Q1's high-injection knee (ikf 33 uA at 30 C, 24 uA at 105 C) adds a convex part to dVbe that
  grows with the current: without it (ikf x1000) vbg at tt would be -0.55 / -1.01 / -2.67%. It
  is what ties vbg to the res corner at 105 C: ss (res high) -0.67%, ss_rclow (res low) +0.01%;
  with ikf x1000 the two differ by 0.04%.
- sf's low PNP gain: the combined library scales bf by sw_nw_rs_mult^0.75 (0.42 at sf, 1.3 at
  ss), so bf is about 16 at sf, 105 C against 37 at ss (by the model's equations). The base current lowers Vbe3 and, through
  the knee, dVbe: with bf x1000 sf_hot reads -0.50% and ss -0.44%. This is the step from ss
  (-0.67%) to sf (-1.01%).

## Fix (commit b82f8ff)
M1 takes two units (w=64 l=8 nf=8, 10 uA into Q1) and R1 is lengthened to hold 10.01 uA at tt
(l=52.75 to 65.73); R3 is unchanged and vbg at tt stays 1.2000 V (+0.0026%), so the DAC's full
scale at tt does not move. Q1's current density against Q2's is then 48 in place of 24: dVbe is
109 mV at tt in place of 88, R3/R1 falls from 5.0 to 4.1, and more of dVbe is Q1's convex knee
term, which lifts vbg at 105 C against 27 C (at tt: -0.22 / 0.00 / -0.11% at -40 / 27 / 105 C).
The compensation capacitor goes from 60 x 60 to 72 x 72 um (7.2 to 10.4 pF), which brings the
supply-step excursions back to those before (below); the start-up copy went to a half unit for
the reason in docs/notes/bgr-startup-balance.md (it moves no DC figure of vbg).

The cost: vbg now leans more on the model's knee (ikf x0.8 / x1.25 move vbg at tt by +0.35 /
-0.29% at 27 C and +0.69 / -0.60% at 105 C, against +0.25 / -0.20% and +0.52 / -0.42% before;
scratch copies of the model), the res corner moves vbg at 105 C by 1.0%
(ss -0.39%, ss_rclow +0.61%) in place of 0.68%, the spread over the fifteen points is 1.42% in
place of 1.15% (better centred), and the supply current is 50.5 uA at tt in place of 44.2 (5 uA
into Q1, 1.25 uA more in the start-up copy), 91 uW.

Runs (the cell of commit b82f8ff, `signoff sim`, one thread, --samples 0 unless named):

| point | vbg before (%) | vbg after (%) | ibias after (uA) | run after |
|---|---|---|---|---|
| tt | +0.004 | +0.003 | 10.01 | build/b2_tt |
| ss | -0.673 | -0.395 | 10.82 | build/b2_ss |
| ff | -0.056 | -0.149 | 9.18 | build/b2_ff |
| ss_cold, ss_cold_vqhi | -0.080 | -0.256 | 6.98 | build/x2_ss_cold.bgr, x2_ss_cold_vqhi.bgr |
| ss_hot_vqhi | -0.673 | -0.395 | 10.82 | build/x2_ss_hot_vqhi.bgr |
| ff_hot | -0.204 | +0.333 | 14.34 | build/x2_ff_hot.bgr |
| ff_hot_lowv, ff_hot_lowv_vqhi | -0.264 | +0.283 | 14.34 | build/x2_ff_hot_lowv.bgr, x2_ff_hot_lowv_vqhi.bgr |
| ff_cold_vqlo | -0.056 | -0.149 | 9.18 | build/x2_ff_cold_vqlo.bgr |
| tt_lowv_vqhi | -0.009 | -0.009 | 10.01 | build/x2_tt_lowv_vqhi.bgr |
| ss_rclow | +0.006 | +0.614 | 14.71 | build/x2_ss_rclow.bgr |
| ff_rchigh | -0.212 | -0.414 | 6.82 | build/x2_ff_rchigh.bgr |
| sf_hot | -1.006 | -0.810 | 10.67 | build/x2_sf_hot.bgr |
| fs_cold | +0.143 | +0.072 | 9.28 | build/x2_fs_cold.bgr |

The crossed points ran as `signoff sim sweep/pvt.toml bgr --corner P --at temp=T --samples 0 -j 1`
with T the point's own; "before" is the same command on the cell of commit 258dbfb (runs
build/b0_*, build/b_sf0), equal to the sweep's records on commit 23263e2. The final sweep's records
(sweep/runs/POINT.bgr.log on commit 376a8a5, the merged cells) give the "after" figures to the
digits above at every point: vbg -0.81% (sf_hot) to +0.61% (ss_rclow), every point within the
row.

Held (the rows' own runs):

| row | before (commit 258dbfb) | after (commit b82f8ff) | run after |
|---|---|---|---|
| bgr_vbg, tt / ss / ff | +0.004 / -0.673 / -0.056% | +0.003 / -0.395 / -0.149% | build/b2_C |
| bgr_ibias_min = max, tt / ss / ff | 10.01 / 10.76 / 9.21 uA | 10.01 / 10.82 / 9.18 uA | build/b2_C |
| bgr_startup, ss -40 / 105 C | 22.37 / 19.48 us | 30.62 / 26.27 us | build/r2_ss |
| bgr_startup, ff -40 / 105 C | 16.87 / 14.80 us | 19.57 / 18.53 us | build/r2_ff |
| bgr_startup_slow, ss -40 / 105 C | 820.5 / 825.9 us | 830.0 / 827.1 us | build/r2_ss |
| bgr_startup_slow, ff -40 / 105 C | 705.7 / 782.8 us | 724.5 / 777.2 us | build/r2_ff |
| dac_step_mismatch (20 samples, tt) | 5.981 mV (run a2_dac) | 5.980 mV, sample 12 | build/d2_tt20 |
| dac_range_mismatch (20 samples, tt) | 182.15 mV (run a2_dac) | 182.22 mV, sample 17 | build/d2_tt20 |
| dac_range, tt / ss / ff | 184.37 / 183.10 / 184.29 mV | 184.37 / 183.62 / 184.11 mV | build/d2_tt20 (nominal), d2_ss, d2_ff |
| dac_step, tt / ss / ff | 5.894 / 5.853 / 5.893 mV | 5.894 / 5.869 / 5.887 mV | as above |
| settle_dac, tt / ss / ff | 7.512 / 10.280 / 5.241 us | 7.512 / 10.286 / 5.240 us | build/s2_C |
| settle_vref_dac, tt / ss / ff | 8.940 / 11.950 / 6.054 us | 8.940 / 11.942 / 6.063 us | build/s2_C |
| settle_cal, tt / ss / ff | 1.526 / 1.850 / 1.215 us | 1.526 / 1.851 / 1.215 us | build/s2_C |

The "before" settle, dac (ss, ff) and bgr_ramp figures are runs of the cell of commit 258dbfb on
today's tree (build/s0_C, build/basetree/build/d0_C, build/r0_C); the settle figures in
docs/notes/dac-mismatch-attempts.md (7.11 / 9.75 / 4.96 us) are of an older tree. The dac
bench's 20 samples on the new cell: full scale -1.05 to +0.94% (1 of 20 beyond +-1.0%, sample 4;
3 of 20 before), vbg 1.1864 to 1.2108 V, centring -1.64 to +1.04 mV (dacref's offsets, as before), DNL 0.89 to
2.11%
(`python3 benches/dac_split.py build/d2_tt20`); 584 CPU-seconds, 5.3 minutes of wall time.
At the crossed points where vbg moved most, the dac bench (`signoff sim sweep/pvt.toml dac
--corner P --at temp=T --samples 0`, runs build/x2_P.dac): step 5.931 / 5.917 / 5.869 / 5.879 mV
and range 185.50 / 184.91 / 183.62 / 183.90 mV at ss_rclow / ff_hot / ff_rchigh / ss_cold (the
sweep on commit 23263e2: 5.895 / 5.885 / 5.881 / 5.889 and 184.38 / 183.92 / 183.99 / 184.23).
In the final sweep's records (sweep/runs/POINT.dac.log, commit 376a8a5) the same four figures to
the digits above; over the twelve points step 5.844 (sf_hot) to 5.931 mV and range 182.84 (sf_hot)
to 185.50 mV. settle at ss_cold on this cell alone: settle_vref_dac 26.11 us, 26.10 on the cell
before (run build/x2_ss_cold.settle, build/x0_ss_cold.settle): vref's tap mux at code 0, mended
since by its transmission gates, 9.48 us in the final sweep (record sweep/runs/ss_cold.settle.log;
docs/notes/settle-vref-cold.md).

Mismatch (the bgr bench at tt, 20 samples: `signoff sim signoff/lane.toml bgr --corner tt
--samples 20 -j 2`): vbg 1.1864 to 1.2108 V, 5.94 mV sigma (0.495%), -1.13 to +0.90%, 1 of 20
beyond +-1.0% (run build/b2_tt20); before 1.1845 to 1.2126 V, 6.79 mV (0.566%), -1.29 to +1.05%,
2 of 20 (run build/b0_tt20). The new devices draw no new random numbers, so the samples are the
same draws. A copy of the old cell with one resistor added at its head (which shifts every draw)
read 4.39 mV sigma over the same 20 seeds: 20 samples pin the sigma only to about +-30%.

Supply steps (a scratch transient, not a committed bench: the bgr bench's circuit with vdd 5% up in
10 ns at 20 us, then to 0.95 vdd in 10 ns at 60 us; the largest excursion of vbg after each step
and the last time it is 0.5 mV from its end value):

| cell | 5% up, tt / ss / ff | 10% down, tt / ss / ff | settled (5% up, tt) |
|---|---|---|---|
| commit 258dbfb (Cc 7.2 pF) | 10.4 / 11.0 / 10.9 mV | 18.8 / 25.4 / 14.5 mV | 4.7 us |
| M1 two units, Cc 7.2 pF | 12.9 / 12.4 / 13.2 mV | 21.9 / 25.7 / 22.5 mV | 5.8 us |
| commit b82f8ff (Cc 10.4 pF) | 9.5 / 11.1 / 9.8 mV | 18.8 / 25.7 / 16.5 mV | 4.3 us |

## Attempts on the way (scratch decks; R3, and R1 where named, retuned each time to vbg at tt
+0.0036% and 10.01 uA)
1. A common base resistor for the three PNPs (res_high_po, 3.5 to 5.2 kOhm, bases on one node):
   it cancels the base current's share, but it lifts vbg more cold (bf falls with temperature)
   than hot, so with vbg at tt held, the lowest point (sf_hot or ss) read -0.96 to -0.99%. It also adds random draws, which
   would move every later device's sample in the dac bench. Not kept.
2. Q1, Q2, Q3 as 1 / 24 / 1 devices (Q1 four times denser): -0.66 to +1.10% over the fifteen
   points; ss_rclow beyond +1%. Q1 four times sparser (4 / 96 / 4): -1.23 to +0.22%. Q2 96
   devices with M1 one unit (density ratio 48 without more of the knee): -1.08 to +0.17%, sigma
   5.89 mV. So the hot end follows the knee's share, and the sigma the larger dVbe.
3. M1 of 5, 6, 7, 8, 10 and 12 fingers (1.25 to 3 units): -0.95 / -0.90 / -0.85 / -0.81 / -0.74
   / -0.68% at the lowest point and +0.18 / +0.34 / +0.48 / +0.62 / +0.85 / +1.05% at the
   highest (ss_rclow), vbg sigma 6.24 / 6.07 / 5.93 / 5.73 / 5.59 mV for 6, 7, 8, 10 and 12 fingers. Eight
   fingers (two whole units, as M4 and M5) kept: both ends at least 0.19% inside the row.
4. The 3.4 um PNP (pnp_05v5_W3p40L3p40: knee 386 uA, tnf2 -3e-8): its flat vbg sits near 1.214
   V at 27 C (estimated from one temperature sweep of a first sizing), so a 1.2000 V output would need a divider or a current-mode output; not built.
   Two resistor types in R3 (a temperature-coefficient tilt about 27 C) would bring in the two
   sheets' independent process spread (2.5 to 3.75% each in the kit), which no bench here runs;
   not built.

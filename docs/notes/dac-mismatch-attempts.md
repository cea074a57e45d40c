# dac: the second review's S2 rows, met by dacref's and the bandgap's matching

**The rows.** `dac_step_mismatch` (largest threshold DAC step at most 6 mV) and
`dac_range_mismatch` (reach on the nearer side of VREF at least 180 mV), the dac bench
(benches/dac.sh) with 20 fixed-seed mismatch samples at tt. Every run below is
`signoff sim signoff/lane.toml dac --corner tt --samples 20 -j 2 --out build/signoff/NAME`, and each
sample is split into its parts by `python3 benches/dac_split.py build/signoff/NAME` (the bandgap's
vbg, each dacref amplifier's input offset read from the references' operating point at vref code
34, the ladder's share from the bench's own figures). The split's per-sample figures below are at
vref code 34; the rows' figures are the bench's, worst over vref codes 34, 0 and 63.

| run | change | step, 20 samples (max 6 mV) | range, 20 samples (min 180 mV) | full scale | centring | DNL | vbg | CPU |
|---|---|---|---|---|---|---|---|---|
| before, s2_base (cells of commit 9d368b7) | none | 5.853 to **6.046**, 5 over (samples 9, 12, 18, 19, 20) | **177.45** to 187.86 (sample 17) | -1.41 to +2.14% | -5.52 to +1.94 mV | 0.95 to 2.30% | 1.1806 to 1.2240 V (10.8 mV sigma) | 1324 s |
| attempt 1, a1_dac | dacref's amplifiers | 5.862 to **6.022**, 4 over (samples 12, 18, 19, 20) | 181.55 to 188.13 | -1.53 to +2.00% | -1.65 to +1.04 mV | 0.89 to 2.11% | as before | 1312 s |
| attempt 2, a2_dac | attempt 1 and the bandgap's mirror and pair | 5.874 to 5.981 | 182.15 to 186.39 | -1.21 to +1.05% | -1.64 to +1.04 mV | 0.89 to 2.11% | 1.1845 to 1.2126 V (6.8 mV sigma) | 1323 s |

Full scale, centring and DNL are the bench's worst-case figures over the 20 samples; CPU is user
time of the whole run (`/usr/bin/time -v`, 2 ngspice processes, the machine's load average 9 to 11
on 8 cores). Figures in bold miss their row. The nominal run (no mismatch) at tt: step 5.925,
5.912 and 5.894 mV; range 184.86, 184.93 and 184.37 mV; DNL 0.86, 0.60 and 0.60%.

## The misses before, split

Step (each sample's step is about 5.86 mV x (1 + full-scale error) x (1 + DNL); the row leaves
(1 + fs)(1 + DNL) at most 1.024):

| sample | step, mV | full scale, % | of it: vbg | of it: AH and AL | DNL, % |
|---|---|---|---|---|---|
| 9 | 6.035 | +1.86 | +0.85 | +0.85 | 1.71 |
| 12 | 6.046 | +1.62 | +0.58 | +1.01 | 1.54 |
| 18 | 6.001 | +0.51 | +1.20 | -0.68 | 2.03 |
| 19 | 6.035 | +2.14 | +1.71 | +0.48 | 0.97 |
| 20 | 6.021 | +1.88 | +2.00 | +0.02 | 1.24 |

(B1's offset and the resistor ratios add at most 0.13% each; the ladder's share of the full scale is
0.01%.) So two of the five step misses came from the bandgap alone (19, 20), two from the bandgap
and dacref's difference amplifiers together (9, 12) and one from the ladder's DNL on a high vbg
(18). Over the 20 samples the bandgap's part of the full scale had 0.90% sigma, dacref's (B1, AH, AL
and the ratios) 0.57%.

Range: sample 17, 177.45 mV, with the DAC's middle 5.52 mV below vref at vref code 63 (5.47 mV at
code 34: B2's offset -2.55 mV, AH's and AL's offsets, +2.71 and +2.24 mV at their inputs, -2.86 mV
between them, the ladder -0.01 mV); its full scale was -0.89% (vbg -0.62%). The four amplifiers' input offsets spread 1.09
(B1), 1.02 (B2), 1.04 (AH) and 1.53 mV (AL) sigma. The kit's threshold mismatch is 10.9 mV um for the lvt PMOS
against 3.4 for the standard NMOS and 5.5 for the lvt NMOS: the NMOS-input amplifiers' offsets came
mostly from their lvt PMOS mirror loads (2/8 um), AL's from its lvt PMOS pair (40/4 um).

## Attempt 1: dacref's amplifiers (rows: range met, step missed)

A load's threshold mismatch reaches the input times gm_load / gm_pair; in strong inversion that is
proportional to 1 / (L sqrt(I)), so longer loads at more current, with pairs of four times the
area. In all four amplifiers: pairs 80/8 (NMOS) and 120/8 (AL's lvt PMOS), mirror loads 16/16,
tails 4 uA in place of 1 uA, Miller capacitors 7.2 pF in place of 1.8 (the unity-gain frequency,
gm_pair / Cc, stays near where it was by an estimate from the currents, not simulated), output devices resized against the new loads' level (24/4
PMOS in the NMOS-input cells, 22/4 NMOS in AL) so that each amplifier's systematic offset stays
within 0.11 mV at tt. Input offsets then spread 0.31 (B1), 0.34 (B2), 0.29 (AH) and 0.55 mV (AL)
sigma; dacref's share of the full scale 0.19%; the centring -1.65 to +1.04 mV; the nominal DNL fell from 0.86 to 0.60% (the higher
first-stage gain holds vhi and vlo against the ladders' current). Cost: dacref draws 73.3 uA from
vdd at tt in place of 61.2, and four MIM capacitors of 60 x 60 um in place of 30 x 30.

Tried on the way (the references' operating point alone at vref code 34 over the same 20 samples,
scratch decks): a standard-Vt PMOS pair for AL has half the lvt's mismatch but left its tail 0.11 V
at tt, in triode; loads of l = 32 um are outside the kit's model bins (lmax 20 um for the lvt PMOS).

Runs: build/signoff/a1_dac (20 samples at tt); `signoff sim signoff/lane.toml settle --corner ss`:
settle_dac 9.76 us, settle_vref_dac 11.59 us (at most 16; 9.73 and 12.50 us before).

## Attempt 2: the bandgap's mirror and pair (both rows met)

vbg's spread came from the amplifier's input offset (reaching vbg about 6 to 9 times; 8.7 mV of the
10.8 mV sigma follows the pair's measured offset over the 20 samples) and from the PMOS mirror: M3's
current against M2's carries the PTAT drop on R3, about 0.44 V, into vbg. Measured on the bgr bench
(`signoff sim signoff/lane.toml bgr --corner tt --samples 20`), vbg sigma at tt:

| bandgap | vbg sigma, 20 samples | 5% supply step in 10 ns, vbg's excursion (tt / ss / ff) |
|---|---|---|
| before: mirror 16/4, lvt pair 64/4 | 10.8 mV (0.90%) | 6.4 / 6.3 / 7.0 mV, within 0.3 mV about 1 us after the step at tt |
| R1 and R3 twice as wide (w = 2 um) | 10.8 mV | not run |
| mirror 32/8 (every device on g) | 8.1 mV | 8.4 / 11.0 / 6.6 mV |
| mirror 32/8, lvt pair 128/4 (kept) | 6.8 mV (0.57%), -1.29 to +1.05% | 10.4 / 11.0 / 10.9 mV, within 0.5 mV about 5 us after the step at tt |
| mirror 64/16, lvt pair 128/4 | about 5.6 mV (0.46%, the bench's 20 decks rerun by hand on this cell) | 16.9 / 23.9 mV (tt / ss) |

The supply steps are scratch transients (not a committed bench): vdd steps 5% up in 10 ns, then 10%
down; on the 10% step down vbg moved 10.7 / 13.9 / 8.6 mV before and 18.8 / 25.4 / 14.5 mV with the
kept bandgap. A standard-Vt PMOS pair (half the lvt's mismatch) left the tail 36 mV at tt with its
body on vdd or on its source. The 64/16 mirror gave the least spread but doubled the excursions
again, so the 32/8 mirror is kept.

Runs: build/signoff/a2_dac (20 samples at tt): step 5.874 to 5.981 mV (the largest, 5.981, in
sample 12: full scale +0.56%, DNL 1.50%), range 182.15 to 186.39 mV (sample 4: vbg -1.29%).

The locked rows without mismatch, on the kept cells (`signoff sim signoff/lane.toml BENCH --corner C
--samples 0 -j 1 --out build/signoff/OUT`, OUT a2_dac_C, a2_bgr_C, a2_ramp_C and a2_settle_C; dac
at tt from the nominal run of a2_dac; the bgr bench's 20 samples at tt in a2_bgr_tt20):

| row | tt | ss | ff |
|---|---|---|---|
| dac_range (min 180 mV) | 184.37 | 183.10 | 184.29 |
| dac_step (max 6 mV) | 5.894 | 5.853 | 5.893 |
| bgr_vbg (+-1.0%) | +0.00% | -0.67% | -0.06% |
| bgr_ibias_min / max (9 / 11 uA) | 10.01 | 10.76 | 9.21 |
| bgr_startup (max 50 us), at -40 / 105 C | 19.1 / 16.8 | 22.4 / 19.5 | 16.9 / 14.8 |
| bgr_startup_slow (max 1050 us), at -40 / 105 C | 771 / 795 | 820 / 826 | 706 / 783 |
| settle_dac (max 16 us) | 7.11 | 9.75 | 4.96 |
| settle_vref_dac (max 16 us) | 8.51 | 11.59 | 5.95 |
| settle_cal (max 16 us) | 1.53 | 1.85 | 1.21 |

bgr_startup binds ss and ff; the tt column is the same bench at tt. At ss the bandgap's vbg moved
from -0.31% to -0.67% and the DAC's full scale with it (-0.71%, was -0.40%). Not among the locked
rows but read on the way: at ss, -40 C (the sweep's ss_cold) settle_vref_dac takes 25.98 us with
the kept cells (25.75 us in the sweep's record then, with the old ones), so that case is neither
mended nor made worse by dacref's new amplifiers (vref's tap mux at code 0, mended since: 9.48 us,
docs/notes/settle-vref-cold.md); the bgr bench there gives vbg 1.1990 V and
7.03 uA, at ff, 105 C 1.1976 V and 14.19 uA (the currents as before).

The loop bench, whose eight slicers' DACs ride on bgr and dacref, at ss on the kept cells
(`signoff sim signoff/lane.toml loop --corner ss --samples 0 -j 1 --out build/signoff/a2_loop_ss`,
584.6 CPU-seconds): critical_loop 650 ps (at most 750; 651 ps in the README's table before),
loop_failures 0. Not run on the kept cells: link and lane (their characterisation starts five
ngspice runs at once, more than this work's share of the machine) and the offset bench.

The planted start-up slip (tests/faults/bgr_no_startup.patch) still stops the kept bandgap: the
bgr_ramp decks of a2_ramp_ss and a2_ramp_ff, rerun by hand with ngspice on a copy of their cells
with XMS3's gate on vss, print start_us 1000 and start_slow_us 2000 at ss and ff, -40 and 105 C
(row bgr_startup, at most 50 us; signoff's own fault run was not started). The patch applies to
the changed cell (`git apply --check`, as every patch in tests/faults/).

CPU (user time, `/usr/bin/time -v`, load average 9 to 11 on 8 cores): dac 54.8 s at ss and 74.8 s
at ff, settle 66.9 / 68.6 / 55.2 s at tt / ss / ff, bgr about 2 s a corner and 18.5 s for 20
samples, bgr_ramp 16 to 17 s a corner.

Attempt 1's run (a1_dac) had the first sizes of the loads' drain and source perimeters (pd 18.58,
ps 37.16 um for the 16/16 loads, against 17.16 and 34.32 by the cell's own convention since); the
perimeters set junction capacitance only, and attempt 2's run, on the committed cells, reads each
amplifier's offset and the centring within 0.01 mV of attempt 1's in every sample.

## What stands

- Both S2 rows are met over the 20 samples, with 19 uV of the step's 6 mV and 2.15 mV of the
  range's 180 mV to spare in the worst samples. Samples 21 to 40, held out (none was run or read
  while the cells were sized), on the kept cells (`signoff sim signoff/lane.toml dac --corner tt
  --samples 40 -j 2 --out build/signoff/a2_dac_40`, 2568 CPU-seconds, 23.6 minutes of wall time):
  step 5.861 to 5.967 mV, range 182.60 to 186.02 mV, full scale -0.78 to +0.90%, centring -0.78
  to +1.29 mV, DNL 0.66 to 2.25%, vbg 1.1898 to 1.2089 V; samples 1 to 20 of that run repeat
  a2_dac's figures. The step's margin stays thin: another draw may miss it.
- The architecture's split of the window (full scale +-1.0% from the bandgap and the ratio,
  centring 1 mV, DNL 1%) still does not hold in every sample: full scale -1.21 to +1.05% (beyond
  +-1.0% in 3 of the 20 samples), centring -1.64 to +1.04 mV (beyond 1 mV in 3), DNL 0.89 to 2.11%
  (beyond 1% in 18: the ladders' resistor mismatch at the MSB; the nominal DNL is 0.60%). vbg alone spreads -1.29 to +1.05%. A trim of the bandgap or of dacref is not built.
- The bandgap's larger mirror and pair cost supply rejection in fast steps (above); no row binds
  it.
- Not run: a third attempt (the rows were met at the second); the ladders' arrays are unchanged.

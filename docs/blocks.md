# Chosel blocks: first-cut figures

Each figure below was measured by the design bench named beside it, with
`signoff sim signoff/lane.toml BENCH --corner C` (the benches are registered in
`signoff/lane.toml` and run by hand, `make block B=BENCH CORNER=C`; no row judges them yet). The
values are as the bench printed them on the cells as committed; where a figure was not measured,
it says so. Corners: tt (1.8 V, 27 C, VDDQ 1.2 V), ss (1.71 V, 105 C, VDDQ 1.14 V, res and cap
high), ff (1.89 V, -40 C, VDDQ 1.26 V, res and cap low).

## Channel (bench `channel`, no corners)

| figure | value | limit |
|---|---|---|
| loss_db, -20 log10 abs(S21) at 600 MHz, 50 ohm | 8.045 dB | 7.6 to 8.4 |
| fext_db, 20 log10 abs(S41) at 600 MHz, each neighbour | -26.03 dB, -26.03 dB | -27 to -25 |
| reflection_ui, main cursor to the largest later peak | 2.49 UI | 1.5 to 3.5 |

The ladder (`benches/channel/gen_channel.py`, which writes `channel.spice`): 40 ohm DRAM package
(1 cm), 18.6 cm of 50 ohm board, a lumped connector (4.0 pF, 1.8 nH, 4.0 pF), 11.4 cm of board,
40 ohm controller package (1.5 cm); three skin R-L cells and two dielectric G-C branches per
section, 85% of each section's delay in lossless T lines (rel=10); neighbours coupled with
kL 0.07 and kC 0.035. 1361 elements for the five lines. Its pulse response into the 48 ohm
receiver: h1, h2, h3 about 85, 33 and 26 mV with a residual beyond h3 of about 61 mV in all, and
each neighbour's crosstalk pulse +30/-34 mV at the pin (from the generator's own analysis,
`gen_channel.py --report`). `tests/channel/test_pulse_fft.py` (in `make test`) checks the
transient pulse against the inverse FFT of the ac S21 and S41: within 0.014% and 0.008% of the
main cursor against a bound of 0.2%. Plot: `docs/channel.png`.

## Front end and reference

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| pad_esd | capacitance at the pad, 0.85 V | 251 fF | 284 fF | 218 fF | frontend |
| pad_esd | over 0.45 to 1.26 V | 251-258 fF | 283-299 fF | 218-222 fF | frontend |
| odt | resistance at 0.85 V (48 at tt; 40 to 57 everywhere, rows odt_termination and, at ss -40 C, odt_termination_cold) | 48.3 ohm | 56.0 ohm (55.8 at -40 C) | 41.1 ohm | frontend, cells of commit e7065ba (docs/notes/odt-switch-cold.md); 41.0 to 56.1 ohm at the twelve crossed points (sweep/results.md) |
| odt | over 0.45 to 1.26 V | 48.2-48.5 | 55.8-56.2 | 41.0-41.3 | frontend, the same runs |
| calsw | series resistance, worst pad level (limit 100 at ss) | 55 ohm | 84 ohm | 34 ohm | frontend |
| calsw | bandwidth into 150 fF, worst level | 13.0 GHz | 8.4 GHz | 21 GHz | frontend |
| calsw | shunt resistance at 0.58 / 0.70 / 0.82 VDDQ (about 100 at ss, M5) | 46 / 54 / 65 ohm | 67 / 77 / 92 ohm | 31 / 36 / 44 ohm | frontend |
| calsw | shunt off: leakage out of vref at 0.82 VDDQ, din at 0.45 V | 0.004 nA | 0.27 nA | 0.001 nA | frontend |
| front end | pad to din delay | 8.3 ps | 12.1 ps | 5.4 ps | frontend_tran |
| front end | capacitance at the pin, 600 MHz | 595 fF | 633 fF | 555 fF | frontend, cells of commit e7065ba (612, 647 and 576 fF with the ODT before it) |
| vref | step (0.00375 VDDQ) | 4.500 mV | 4.275 mV | 4.725 mV | vref |
| vref | largest step error | 0.029% | 0.015% | 0.0018% | vref, runs tg_vref_C on commit d25efeb (the cell before it 0.0007 / 0.018 / 0.009%) |
| vref | string current | 8.9 uA | 7.3 uA | 10.9 uA | vref |
| vref | settling to 1/4 step, one step / full scale | 1.22 / 2.96 us | 1.61 / 4.00 us | 0.92 / 2.09 us | vref_settle, runs tg_vs_C on commit d25efeb (transmission gates in the tap mux); at ss, -40 C (ss_cold) 1.65 / 3.70 us, run tg_vs_cold (before: 1.27 / 4.9, 1.70 / 6.7, 0.95 / 3.4 us, and no settling time within 11 us at ss_cold, run vs_cold on commit 258dbfb; docs/notes/settle-vref-cold.md) |
| rdac6, behavioural dacref | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.2 us | 9.9 us | 5.0 us | settle (CI run of commit 4c9b6db) |
| vref, behavioural dacref, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 7.6 us | 10.3 us | 5.3 us | settle (CI run of commit 4c9b6db) |
| calsw, vref | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.50 us | 1.84 us | 1.19 us | settle (signoff sim, 80 um shunt) |
| rdac6, dacref in transistors | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.51 us | 10.28 us | 5.24 us | settle `--corner C --samples 0` on the cells of commit 45ebacd (rdac6's out on 72 fF, its 0.5 pF behind 1.5 kohm; runs fix_settle_C, docs/notes/loop-never-rising.md); 7.11 / 9.75 / 4.96 us with the 0.5 pF at out (runs a2_settle_C, docs/notes/dac-mismatch-attempts.md); 9.73 us at ss before the S2 sizing |
| vref, dacref in transistors, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 8.94 us | 11.95 us | 6.05 us | the same runs fix_settle_C; 8.51 / 11.59 / 5.95 us in runs a2_settle_C; 12.50 us at ss before the S2 sizing |
| calsw, vref, S2 sizing | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.53 us | 1.85 us | 1.21 us | the same runs |
| rdac6, dacref on a bandgap of its own | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.58 us | 10.38 us | 5.32 us | settle `--corner C` with each dacref on its own bandgap, as in rx_lane (bench of commit d9dab39; until then three dacrefs shared one ibias_dac, a third of the bias each); runs own_C, docs/notes/settle-vref-cold.md |
| vref, dacref on a bandgap of its own, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 8.33 us | 11.24 us | 5.81 us | the same runs; at ss, -40 C (row settle_vref_dac_cold; the crossed point ss_cold) 25.34 us, missed: vref's tap mux at code 0, mended by the transmission gates below (docs/notes/settle-vref-cold.md) |
| calsw, vref, dacref on a bandgap of its own | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.48 us | 1.84 us | 1.23 us | the same runs |
| rdac6, dacref, vref with transmission gates | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.58 us | 10.38 us | 5.32 us | settle `--corner C` on commit d25efeb, runs tg_settle_C |
| vref with transmission gates, dacref, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 7.37 us | 10.13 us | 5.65 us | the same runs; at ss, -40 C (row settle_vref_dac_cold) 9.48 us, met (run tg_settle_ss); at the twelve crossed points 5.68 (ff_cold_vqlo) to 10.26 us (ss_hot_vqhi), 9.48 us at ss_cold, every row met (records sweep/runs/POINT.settle.log on commit 376a8a5, with the bandgap of commit b82f8ff) |
| calsw, vref with transmission gates, dacref | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.53 us | 1.86 us | 1.19 us | the same runs |

pad_esd: the kit's ESD diodes (area 70 um^2, perimeter 261.6 um each), sized for HBM 2 kV by
the edge-current rule (the kit's models do not model failure), and 46 fF of estimated pad metal.
odt: eight branches of three res_high_po legs of 5.73 x 0.85 um in series (each about 59 ohm of
head and 62 of body) behind a 1600 um standard-vt and an 800 um low-vt PMOS enable in parallel
(docs/notes/odt-switch-cold.md; until commit e7065ba eight legs of 5.73 x 4.35 um behind a
1000 um standard-vt PMOS, 73.7 ohm at ss -40 C). calsw: native NMOS gates (nfet_03v3_nvt), the series one 56/0.5 um, the shunt
80/0.7 um (10/0.7 um until M5: 536 to 745 ohm at ss). The calsw rows, the pin's capacitance and
cal_us are from `signoff sim signoff/lane.toml frontend` and `settle` at each corner with the
80 um shunt (not a CI run); the pad to din delay (frontend_tran) was not re-run with it. vref: 267 res_high_po units and a tap tree of 63 PMOS, 95 native NMOS (32 of them in transmission gates, since commit d25efeb) and six inverters, reset code 34
(0.7075 VDDQ), 12.7 pF of MIM decap; with 3 fixed-seed mismatch samples at tt (`--samples 3`),
steps within 8.3% of a step.

## Slicer: strongarm, srlatch, rdac6

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| strongarm | decision time at 20 mV, clk 50% to output 50%, common mode 0.61 / 0.84 / 1.07 V (budget 240 ps at ss) | 186.7 / 118.0 / 124.9 ps | 230.9 / 149.9 / 152.0 ps | 141.9 / 93.8 / 101.3 ps | strongarm, runs fix_sa_C (cells of commit 45ebacd, latch NMOS Mc/Md 2 um); with Mc/Md 0.5 um 181.9 / 114.0 / 120.7, 224.6 / 145.0 / 146.6, 138.4 / 90.8 / 98.1 ps (runs pre_sa_C) |
| strongarm | offset sigma, 20 fixed-seed samples, bisected, at the three common modes (budget 8 mV) | 6.63 / 6.17 / 7.45 mV (Mc/Md 0.5 um) | 7.67 / 6.31 / 7.19 mV (run fix_sa_ss_mc, Mc/Md 2 um; 7.83 / 6.33 / 7.19 mV with 0.5 um) | 6.05 / 6.04 / 7.69 mV (run fix_sa_ff_mc, Mc/Md 2 um; 6.08 / 6.10 / 7.92 mV with 0.5 um) | strongarm `--samples 20`; tt not rerun with Mc/Md 2 um |
| strongarm | clk 50% to q 50% through the srlatch, 20 mV, common mode 0.61 / 0.84 / 1.07 V (critical-loop budget 270 ps at ss at 0.61 V; missed) | 230.4 / 160.2 / 169.6 ps | 286.2 / 203.2 / 207.3 ps | 176.9 / 128.0 / 138.2 ps | strongarm, runs fix_sa_C; with Mc/Md 0.5 um 225.7 / 156.0 / 166.6, 279.9 / 197.9 / 202.7, 173.4 / 125.1 / 136.5 ps (runs pre_sa_C) |
| strongarm | input capacitance, worst state (budget 30 fF) | 14.47 fF | 14.17 fF | 14.78 fF | strongarm, runs fix_sa_C (the same with Mc/Md 0.5 um) |
| strongarm | clock load per slicer | 13.0 fF | 12.8 fF | 13.2 fF | strongarm, runs fix_sa_C |
| strongarm | energy per decision, alternating, at the three common modes | 920 / 565 / 546 fJ | 837 / 538 / 515 fJ | 962 / 596 / 584 fJ | strongarm, runs fix_sa_C; with Mc/Md 0.5 um 909 / 552 / 535, 825 / 526 / 504, 951 / 583 / 575 fJ (runs pre_sa_C) |
| strongarm | kickback, worst charge from the inn source in a period (0.61 / 0.84 / 1.07 V) | 6.01 / 8.26 / 10.42 fC | 5.45 / 8.02 / 10.11 fC | 6.55 / 8.61 / 10.84 fC | strongarm, runs fix_sa_C (within 0.001 fC of runs pre_sa_C) |
| strongarm | trip without mismatch, din and the threshold behind their lane impedances (design review V6), over common modes 0.60 / 0.72 / 0.84 / 0.97 / 1.07 / 1.14 V, largest less smallest (row slicer_trip_cm, max 4 mV; design review U2; missed) | **12.50 mV** (-8.76 / -9.31 / -7.00 / -2.70 / +0.80 / +3.20) | **13.03 mV** (-6.31 / -6.80 / -4.34 / 0.00 / +3.65 / +6.24) | **11.01 mV** (-11.17 / -11.97 / -9.91 / -5.85 / -2.81 / -0.96) | strongarm, runs sa_C on commit 8409dbd (docs/notes/strongarm-trip-lane.md); on ideal inputs, the bench before: 0.05 / 0 / 0.05 mV over 0.60 to 1.10 V (runs fix_sa2_tt, fix_sa_ss, fix_sa2_ff) |
| strongarm | the trip move on ideal inputs over 0.60 to 1.10 V, 20 fixed-seed samples (mismatch; the bench before, commit 98e096d's) | not run | 0.59 to 4.44 mV, mean 2.45, 2 of 20 over 4 mV; offset sigma 7.89 mV at 0.60 V | 0.29 to 6.74 mV, mean 2.42, 5 of 20 over 4 mV; over 0.60 to 0.97 V at most 2.93 mV; offset sigma 8.04 mV at 1.10 V | strongarm `--corner C --samples 20`, runs fix_sa_ss_mc, fix_sa_ff_mc |
| srlatch | set / reset, output 50% to q 50%, q into 25 fF (budget 70 ps at ss) | 38.8 / 39.7 ps | 45.7 / 49.0 ps | 32.8 / 31.5 ps | srlatch |
| rdac6 | range about vref / largest step, ideal rails | 184.59 / 5.867 mV | 184.59 / 5.868 mV | 184.59 / 5.866 mV | rdac6, runs fix_rdac6_C (cells of commit 45ebacd; the same before) |
| rdac6 | DNL (budget 1% of an LSB) | 0.44% | 0.57% | 0.34% | rdac6, runs fix_rdac6_C |
| rdac6 | settling to 0.1 LSB after the code 31 to 32 change | 4.10 us | 5.73 us | 2.82 us | rdac6, runs fix_rdac6_C (4.0 / 5.6 / 2.8 us with the 0.5 pF at out) |
| rdac6 | largest step, 20 fixed-seed samples (second review S2) | 5.946 mV worst | not run | not run | rdac6 `--samples 20` |
| slicer | clk to q at 20 mV, worst of codes 1, 32, 62 | 211.4 ps | 263.6 ps | 163.8 ps | slicer_decision, runs fix_sd_C (cells of commit 45ebacd); 202.7 / 255.8 / 154.5 ps before (runs pre_sd_C) |
| slicer | trip shift from kickback (din - th at the trip, din on 100 ohm), codes 1 / 32 / 62 | -5.54 / -5.77 / -4.02 mV | -3.74 / -3.96 / -2.66 mV | -7.26 / -7.28 / -4.81 mV | slicer_decision, runs fix_sd_C; before (runs pre_sd_C): -2.57 / -0.14 / +3.36, -2.51 / -0.82 / +2.09, -2.04 / +1.27 / +5.19 mV |

The comparator in `cells/strongarm.spice` is a two-stage (double-tail) latch on an nfet_01v8_lvt
pair (10/0.15 um): a classic StrongARM with at most 15 fF of input took 528 ps at a 0.61 V
common mode at ss, against 240 (docs/notes/strongarm-low-common-mode.md). The specification
names StrongARM slicers; this departure stands on `signoff/pending` (`strongarm-topology`).
Two more StrongARM attempts at the 30 fF input limit (docs/notes/strongarm-attempts.md; benches
strongarm_nwide and strongarm_pmos at ss) took 408.8 ps (lvt NMOS pair, 20 um) and 480.3 ps (lvt
PMOS pair, 10/0.35 um) to q at their worst common mode, against 270 ps; the double-tail itself
takes 286.2 ps there (strongarm at ss, tq_cm061_ps, run fix_sa_ss), 16.2 ps over (279.9 ps, 9.9 over,
before its latch NMOS went from 0.5 to 2 um against the never-rising code-62 decisions of the
loop bench: docs/notes/loop-never-rising.md).
Its energy, 0.55 to 0.92 pJ a decision at tt (run fix_sa_tt), is about three times the architecture's slicer share
(the current that holds the latch is what keeps the offset within 8 mV). rdac6 is an R-2R ladder
of about 1 Mohm units from one res_high_po cell (0.35 x 1000 um), the units that set the large
steps as 4x4, 3x3 and 2x2 arrays of it: 82 cells, 28,700 um2 a ladder, at most 0.34 uA from vhi,
4.10 / 5.73 / 2.82 us to settle within 0.1 LSB after the code 31 to 32 change (tt / ss / ff, runs
fix_rdac6_C; out on its own 72 fF MIM, the 0.5 pF decap behind 1.5 kohm);
uniform unit cells (6,650 um2) gave 6.34 mV over the same 20 samples
(docs/notes/rdac6-mismatch-step.md).

## Threshold DAC: dacref in transistors with the eight ladders (bench `dac`)

dacref (cells/dacref.spice): buffers of vbg and vref and two difference amplifiers, vhi = vref +
(R2h / R1) vbg and vlo = vref - (R2l / R1) vbg, with the ratios of one poly resistor type (w = 2
um) set to 32.5 and 31.5 LSB of 5.86 mV per 1.2 V; four two-stage Miller amplifiers on the
bandgap's ibias_dac. The bench (benches/dac.sh, a command bench) runs bgr, vref, dacref (all in transistors) and the
eight rdac6 ladders as wired in rx_lane; all eight ladders swept together, each code an operating
point started from the references' own solution at that vref code (node sets from a first op:
docs/notes/dac-bench-nodesets.md). dacref's amplifiers and the bandgap's mirror and pair were sized
for the second review's S2 (docs/notes/dac-mismatch-attempts.md). Runs, on those cells: `signoff
sim signoff/lane.toml dac --corner C --samples 0 -j 1` at ss and ff, and the nominal run of
`signoff sim signoff/lane.toml dac --corner tt --samples 20 -j 2` at tt (out folders a2_dac_ss,
a2_dac_ff and a2_dac of that note). With vref's transmission gates (commit d25efeb) the range, steps,
LSB, DNL, centring, dacref's current and vbg below are the same to the digits printed, the full
scale within 0.001% (`signoff sim signoff/lane.toml dac --corner C --samples 0 -j 1`, runs tg_dac_C).

| figure | tt | ss | ff |
|---|---|---|---|
| `range_mv`, min(vref - v0, v63 - vref), worst of vref codes 34, 0, 63 (row dac_range, min 180) | 184.369 | 183.104 | 184.285 |
| `step_mv`, largest adjacent step, vref code 34 (row dac_step, max 6) | 5.8939 | 5.8532 | 5.8929 |
| `step_min_mv` | 5.8263 | 5.7891 | 5.8188 |
| `lsb_mv`, (v63 - v0) / 63 | 5.8586 | 5.8193 | 5.8547 |
| `full_scale_mv`, 64 end-point LSB (worst case) | 374.929 | 372.394 | 374.689 |
| `fs_err_pct` against 375.04 mV (budget +-1.0% with the bandgap's) | -0.030 | -0.706 | -0.094 |
| `centring_mv`, (v31 + v32) / 2 - vref (budget 1 mV) | +0.176 | +0.190 | +0.144 |
| `dnl_pct`, % of an LSB (budget 1%) | 0.604 | 0.582 | 0.653 |
| `i_dacref_ua`, dacref from vdd (the bandgap's 10 uA not in it) | 73.3 | 76.8 | 69.8 |
| `vbg_v` | 1.2000 | 1.1919 | 1.1993 |
| vref at codes 0 / 34 / 63 (V) | 0.696 / 0.849 / 0.979 | 0.661 / 0.807 / 0.931 | 0.731 / 0.891 / 1.028 |
| CPU of the run (user, `/usr/bin/time -v`) | about 62 s (the bench's cpu_min, 1.04) | 54.8 s | 74.8 s |

Before the S2 sizing (the bench of commit 3a80b24 on the cells of commit 9d368b7): range 184.861 /
183.725 / 184.580 mV, step 5.9247 / 5.8894 / 5.9178 mV, full scale +0.241 / -0.402 / +0.116%,
centring -0.164 / -0.132 / -0.205 mV, DNL 0.863 / 0.897 / 0.870%, dacref 61.2 / 63.9 / 58.6 uA,
vbg 1.2037 / 1.1962 / 1.2022 V at tt / ss / ff. The DNL fell with the amplifiers' higher first-stage
gain, which holds vhi and vlo against the ladders' current; the full scale at ss follows the
bandgap's vbg there (-0.67%, was -0.31%).

Earlier, with the bandgap still behavioural (the deck benches/blocks/dac.sp of that time, at
tt): dacref in transistors gave range 184.28 mV, largest step 5.907 mV, full scale -0.075%,
centring -0.16 mV and DNL 0.86% (126 CPU-seconds); the behavioural dacref gave range 184.58 mV,
largest step 5.870 mV, full scale -0.004%, centring -0.013 mV and DNL 0.41% (13 CPU-seconds). The DNL with the eight ladders swept together is the
change: dacref's finite loop gain lets vhi and vlo move with the ladders' current; with ladders
1 to 7 held at code 32, dacref before its output devices were resized gave 0.38% at tt (docs/notes/dacref-dc-sweep.md).
Power: 132 uW at tt from vdd, inside the 1.5 mW that the DACs, vref and the references share.
Mismatch (rows dac_step_mismatch, dac_range_mismatch, 20 samples at tt; `signoff sim
signoff/lane.toml dac --corner tt --samples 20 -j 2`, run a2_dac of
docs/notes/dac-mismatch-attempts.md): both rows are met. Largest step 5.874 to 5.981 mV (sample 12:
full scale +0.56%, DNL 1.50%); range 182.15 to 186.39 mV (sample 4: vbg -1.29%); full scale -1.21
to +1.05% (0.60% sigma), centring -1.64 to +1.04 mV, DNL 0.89 to 2.11%, vbg 1.1845 to 1.2126 V.
Before the S2 sizing the same 20 samples missed both rows: step 5.853 to 6.046 mV (5 samples over
6 mV, from the bandgap's spread and AH's and AL's offsets), range 177.45 to 187.86 mV (sample 17:
the centring -5.52 mV from B2's, AH's and AL's offsets); full scale -1.41 to +2.14%, centring
-5.52 to +1.94 mV, DNL 0.95 to 2.30%, vbg 1.1806 to 1.2240 V. The architecture's split still does
not hold in every sample: full scale beyond +-1.0% in 3 of the 20 (the bandgap's vbg alone spreads
-1.29 to +1.05%), centring beyond 1 mV in 3, and the ladders' DNL (resistor mismatch at the MSB)
beyond 1% in 18; no trim is built. About 1 CPU-minute a sample (1323 CPU-seconds of user time for
the 20 samples and the nominal run). Notes: docs/notes/dac-mismatch-attempts.md,
docs/notes/dacref-buffer-headroom.md, docs/notes/dacref-dc-sweep.md.

On the bandgap of commit b82f8ff (M1 two units; docs/notes/bgr-vbg-hot.md), the same commands
(runs build/d2_ss, build/d2_ff and build/d2_tt20): range 184.368 / 183.617 / 184.114 mV and step
5.8939 / 5.8695 / 5.8875 mV at tt / ss / ff, full scale -0.030 / -0.427 / -0.187%, centring
+0.176 / +0.190 / +0.143 mV, DNL 0.604 / 0.580 / 0.654%, dacref 73.3 / 77.2 / 69.6 uA, vbg 1.2000 /
1.1953 / 1.1982 V; over the 20 samples, step 5.882 to 5.980 mV (sample 12), range 182.22 to 186.19
mV (sample 17), full scale -1.05 to +0.94% (beyond +-1.0% in 1 of 20, sample 4), centring -1.64 to
+1.04 mV, DNL 0.89 to 2.11%, vbg 1.1864 to 1.2108 V (584 CPU-seconds of user time).

## Decision path: xbar, muxtree, demux4

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| loop_design | decision failures (PRBS-like and alternating patterns, both phases) | 0 | 0 | 0 |
| loop_design | loop, clock edge to d[n] within 10% at the other phase's 2:1 (row 750 ps at ss), ideal slicer outputs at 310 ps | 601 ps | 701 ps | 520 ps |
| loop | failures (real slicers, 20 mV at codes 1 and 62 against each deciding slicer's own threshold, clk1 displaced +-81 ps; project row 0 at ss) | 0 | 0 | 0 |
| loop | loop at code 1, late / early displacement (row 750 ps at ss) | 475 / 472 ps | 651 / 645 ps | 348 / 344 ps |
| loop | loop at code 62, late / early displacement (row 750 ps at ss) | 709 / 787 ps | 633 / 638 ps | 630 / 655 ps |
| loop | parts of the critical decisions, largest of each, 50% to 50%: clock to slicer q / crossbar / tree and latch | 507 / 123 / 139 ps | 289 / 170 / 201 ps | 451 / 93 / 103 ps |
| loop | the crossbar's part as resized (commit 4ba9e6d; budget 70 ps at ss) | 117 ps | 152 ps | 92 ps |
| loop | smallest overdrive of a critical decision 20 ps before its edge, on din (with the slicers' kicks) and at the source, late / early | 7.9 / 8.1 mV; 19.92 / 19.91 mV | 10.1 / 10.4 mV; not logged (deck of 15bbaf1) | 6.2 / 6.2 mV; 19.87 / 19.88 mV |
| loop | nominal phase error of the two clkgen paths (clk1 less clk0 less T/2, less the shift), late / early | 2.7, 4.3 ps | 8.3, 7.2 ps | 6.0, 7.2 ps |
| xbar_design | s to y at 50% (budget 70 ps at ss) | 110 ps | 153 ps | 89 ps |
| xbar_design | input load on each s | 22.8 fF | 23.3 fF | 23.1 fF |
| demux4_design | decision failures, both phases: clk150 149 or 481 ps after clk falls (phase 0, with the phase error) or 230 or 400 ps after it rises (phase 1); d 40 ps after or 100 ps before the shift | 0 | 0 | 0 |
| demux4_design | load edge (clk falling) to q | 294 ps | 388 ps | 256 ps |

The loop bench (`loop`, `benches/blocks/loop_slicers.sp`, generated by
`benches/blocks/gen_loop.py slicers`; figures from `signoff sim signoff/lane.toml loop --corner C`
on the deck of commit c8f3fa1 at tt and ff, and of commit 15bbaf1 at ss, whose stimulus is the
same and which logs the overdrive on din only) carries both phases from the slicers on: eight slicer cells on
one din (from an ideal source through 25 ohm, the pad cell and calsw), their DACs on bgr, vref
(code 34) and dacref, both crossbars and trees, a demux4 on each decision (phase 1's on clk1),
rx_lane's wire loads. clk0 comes from clkgen fed an ideal strobe; clk1 from a second clkgen fed
the strobe shifted by +81 ps (run late) or -81 ps (run early). The pattern 0011 makes each
phase's decisions alternate through its decision latch; in the code-1 section every decision
is served by a slicer at code 1 with din at the deciding slicer's own threshold +-20 mV, held at
its clock edge (the rising ones with the other candidate deciding 0), in the code-62 section by
one at code 62 (the falling ones split). Until commit c8f3fa1 din was set against the mean of
the two phases' nodes at the same code, which stood up to 24 mV apart, and phase 1's first
rising decision at code 62 failed at every corner (docs/notes/loop-threshold-per-phase.md).
At tt the rising decisions at code 62 of the phase whose evaluation meets the other phase's
precharge 81 ps after its edge take 427 to 507 ps from clock to q, against 155 to 172 ps for the
other critical decisions (at ss 250 to 256 against 196 to 215 ps; at ff 425 to 451 against 121 to
148 ps), and the loop reaches 787 ps at tt (the row binds at ss, where it is 651 ps). CPU time of the
bench (two transient runs, `/usr/bin/time -v`, on a shared machine): 645 s at ss, 641 s at tt,
1040 s at ff; before the change 443, 455 and 744 s (not separated from the machine's load).
Since then the bench places codes 1 and 62 about vref at the eye's middle
(docs/notes/loop-vref-eye-middle.md), and at each transient's operating point checks vref and the
eight thresholds against their taps (over 1 mV and over half a step: no failure count and no loop
figures); its drift lines read each threshold just before its own clock's edges, and the 20 mV
carries a 0.5 mV guard (docs/notes/loop-op-thresholds.md, with the runs).
The tree as named
(third attempt, not committed) is 731 ps on the code-1 half at ss (docs/notes/muxtree-named-tree.md).

The crossbar's budget is missed at ss, and widths alone do not meet it: 152 ps in the loop bench
and 153 ps in xbar_design, against 70. The loop as a whole is within the row's 750. The crossbar
figures come from `signoff sim signoff/lane.toml BENCH --corner C` on the cell of commit 4ba9e6d:
runs build/xb_a2_tt, build/xb_a2 and build/xb_a2_ff for the loop, and build/xb_xd_C for
xbar_design. Its input inverters are now 5/12.5, which puts 31 fF on each SR-latch output with
the wire, against the 25 fF that the latch was sized for (note "xbar: widths on the data path").
One level of gates, each on only for its history's assigned slicer (commit e11a145, not kept),
took the crossbar to 110 ps and the loop at ss from 650 to 614 ps with 0 failures, but with 312
MOS against 168 a window of the lane at ss took 28% more CPU time (note "xbar: one level of
gates, on only for the assigned slicer").
The muxtree merges the 8:4, 4:2 and 2:1 stages and the decision latch into one
level of transmission gates, one a history, each opened while clk is high by a NAND4 of the
three selects set up ahead of the data; a keeper holds the node while clk is low (the decision
latch, R5). Without the latch (a local copy of the cell, not committed) the loop bench failed 8
decisions at ff and 3 at tt (docs/notes/muxtree-decision-latch.md). The crossbar (168 MOS) and
the demultiplexer (then 84 MOS, C2MOS flip-flops with static outputs) were rebuilt at about half
their first devices for the lane's simulation time, at 36 ps of the loop at ss
(docs/notes/xbar-demux4-device-count.md). Each demux4 now shifts on its own phase's clock and
loads its word on clk150 retimed on that clock's falling edge, half a cycle from its shift,
whatever the divider delay and the phase error (design review M1; 94 MOS;
docs/notes/demux4-own-clock.md). Power at tt: xbar 118 uW, muxtree 71 uW (loop_design), demux4
71 uW (demux4_design, mean of its four instances; 61 uW before the retiming).
The demux4_design figures are from `signoff sim signoff/lane.toml demux4_design --corner C` on
commit a5eaf39 (schematic; 34, 31 and 26 s of CPU at tt, ss and ff; the bench before took 24 s at
tt).

## DQS path: dqs_rx, dly_line, clkgen

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dly_line | range, last code minus first (budget 1.40 ns at ff; row 520 ps at ff) | 2145.8 ps | 2872.9 ps | 1607.0 ps | dly_line |
| dly_line | largest / smallest adjacent step (budget 30 ps at ss; row 35 ps at ss) | 17.6 / 15.1 ps | 24.1 / 20.8 ps | 14.0 / 8.8 ps | dly_line |
| dly_line | worst duty-cycle error over the codes (budget 10 ps) | 2.3 ps | 2.9 ps | 4.3 ps | dly_line |
| dly_line | power at 600 MHz | 1.10 mW | 1.03 mW | 1.18 mW | dly_line |
| clkgen | skew clk0 rise / fall against clk1 (budget 10 ps) | -2.9 / 0.8 ps | -6.0 / 2.6 ps | 2.6 / -3.9 ps | clkgen |
| clkgen | duty error clk0 / clk1 | 0.1 / -3.7 ps | 3.9 / -4.6 ps | -2.9 / 3.6 ps | clkgen |
| clkgen | 20-80% edges (budget 60 ps at ss) | 45.1 ps | 53.9 ps | 37.8 ps | clkgen |
| clkgen | clk150 after a clk0 falling edge | 297 ps | 399 ps | 230 ps | clkgen |
| clkgen | power | 1.07 mW | 0.97 mW | 1.17 mW | clkgen |
| dqs_rx | duty-cycle error at +-0.15 / +-0.7 V (budget 16.7 ps) | -1.9 / -2.0 ps | 3.5 / 2.7 ps | -3.4 / -3.6 ps | dqs_rx |
| dqs_rx | hysteresis | 42.9 mV | 49.0 mV | 38.5 mV | dqs_rx |
| dqs_rx | delay | 756 ps | 910 ps | 649 ps | dqs_rx |
| dqs_rx | power (budget 2.5 mW) | 1.98 mW | 1.82 mW | 2.09 mW | dqs_rx |

A parked pair (both pins at VDDQ, with 10 mV of differential ripple) reads steady at every
corner (dqs_rx). dly_line: a clean input gate (en latched while the input is low), 16 coarse
taps, a 16:1 tree of 2:1 muxes and a fine stage of binary-weighted switched MOS loads; a code
change that moves two or more tree levels is made with en low and the chain drained. clkgen:
matched clk0/clk1 paths with cross-coupled pairs and a Johnson divide-by-4 on clk1, held by
rst_b. With the kit's mismatch at tt, the duty cycle spreads more than the phase-error budget
(R9) allows at 3 sigma: dqs_rx 14.4 ps sigma (dqs_rx `--samples 12`), dly_line 15.7 / 22.5 /
21.3 ps at codes 0 / 64 / 127 (dly_line_mm, 8 samples), clkgen 4.2 ps of phase error
(`--samples 12`): about 27 ps sigma in all against 37 ps for the whole budget; this stands on
`signoff/pending` (`phase-error-mismatch`).

## Bandgap: bgr (benches `bgr`, `bgr_ramp`)

Measured with `signoff sim signoff/lane.toml bgr --corner C --samples 0` and `... bgr_ramp --corner C
--samples 0` on the cell of commit b82f8ff (M1 two units, R1 l=65.73, Cc 72 x 72 um, start-up copy
a half unit; runs build/b2_C, build/r2_C, docs/notes/bgr-vbg-hot.md); "ss, -40 C" and "ff, 105 C"
are `--at temp=` runs of the bgr bench (build/b2_ss_m40, build/b2_ff_105) and the bgr_ramp rows'
own `at`; bgr_startup binds ss and ff, and the tt column is the same bench at tt.

| figure | tt | ss | ff | ss, -40 C | ff, 105 C | bench |
|---|---|---|---|---|---|---|
| vbg | 1.2000 V | 1.1953 V | 1.1982 V | 1.1969 V | 1.2040 V | bgr |
| vbg error against 1.2 V (row bgr_vbg, +-1.0%) | +0.00% | -0.39% | -0.15% | -0.26% | +0.33% | bgr |
| ibias_dac = ibias_dqs (rows 9 to 11 uA at the corners) | 10.01 uA | 10.82 uA | 9.18 uA | 6.98 uA | 14.34 uA | bgr |
| supply current (outputs included) | 50.5 uA | 54.4 uA | 46.5 uA | 35.0 uA | 72.4 uA | bgr |
| power | 91 uW | 93 uW | 88 uW | 60 uW | 137 uW | bgr |
| vbg over vdd +-5% (largest less smallest) | 0.22 mV | 0.64 mV | 0.13 mV | 0.88 mV | 0.35 mV | bgr |
| start-up, 10 us ramp from 0 V (row max 50 us) | 24.0 / 22.0 us at -40 / 105 C | 26.3 us (105 C) | 19.6 us (-40 C) | 30.6 us | 18.5 us | bgr_ramp |
| start-up, 1 ms ramp (row max 1050 us) | 776 / 795 us at -40 / 105 C | 827 us | 725 us | 830 us | 777 us | bgr_ramp |

At the twelve crossed points (the sweep's records sweep/runs/POINT.bgr.log and
POINT.bgr_ramp.log on commit 376a8a5, the same figures as runs build/x2_P.bgr of commit b82f8ff)
vbg is -0.81% (sf_hot) to +0.61% (ss_rclow), and with tt, ss and ff -0.81 to +0.61% (was -1.01 to
+0.14% on commit 258dbfb); the outputs 6.82 (ff_rchigh) to 14.71 uA (ss_rclow), outside 9 to 11 uA
at seven points (the rows hold at tt, ss and ff only: docs/notes/bgr-ibias-spread.md); bgr_ramp
there 18.5 (ff_hot) to 30.6 us (ss_cold) and 698 (ff_rchigh) to 857 us (ff_hot_lowv). The vbg line
figure is the dc sweep's largest less smallest, 0.10 (fs_cold) to 1.22 mV (ff_hot_lowv) there, and
one point of a sweep can sit 0.5 mV off its neighbours (sf_hot: 1.03 mV, of which 0.6 mV is the
slope), so it overstates the line's own move by up to that.

Before (the S2 sizing, commit 258dbfb: M1 one unit; runs build/b0_C, build/r0_C): vbg 1.2000 /
1.1919 / 1.1993 V at tt / ss / ff, 10.01 / 10.76 / 9.21 uA, 44.2 uA of supply at tt, start-up 22.4
us (ss, -40 C) and 16.9 us (ff, -40 C), vbg 6.8 mV sigma under mismatch; before the S2 sizing (commit
8d287df, mirror 16/4, pair 64/4): vbg 1.2037 / 1.1962 / 1.2022 V, 10.8 mV sigma. A 5% supply step in
10 ns moves vbg 9.5 / 11.1 / 9.8 mV at tt / ss / ff (10.4 / 11.0 / 10.9 mV on commit 258dbfb,
6.4 / 6.3 / 7.0 mV before the S2 sizing; scratch transients, docs/notes/bgr-vbg-hot.md).

The start-up times run from the start of the ramp to the last exit of vbg from 1% and of each
current from 10% of its end value. A PTAT core on the kit's PNP (pnp_05v5, 0.68 um emitter, area
ratio 24, M1 feeding Q1 two units, so a current-density ratio of 48), vbg = Vbe + (R3/R1) dVbe on
high-resistance poly, two outputs of 2 dVbe / R1; the outputs follow temperature at fixed process
(7.0 uA at ss -40 C, 14.3 uA at ff 105 C: the ibias rows, which hold at the three corners, miss
there), and their corner values hold +-10% because the resistor's spread and the corners'
temperatures move them the same way (cells/bgr.spice). With the kit's mismatch at tt (`--samples
20`, run build/b2_tt20), vbg spreads 5.9 mV sigma (0.50%), 1.1864 to 1.2108 V over the 20 samples,
and each current about 0.12 to 0.13 uA sigma: docs/notes/bgr-mismatch.md,
docs/notes/dac-mismatch-attempts.md, docs/notes/bgr-vbg-hot.md. How the kit's combined library
moves the PNP over the corners: docs/notes/bgr-pnp-corners.md; what sets vbg's hot end (the
model's emission coefficient, Q1's knee, the PNP's gain at sf): docs/notes/bgr-vbg-hot.md. CPU
time (user, the S2 runs): bgr 1.8 to 2.0 s a corner, 20 mismatch samples 18.5 s; bgr_ramp 16 to 17
s a corner for its two temperatures (one 1.1 ms transient of two copies each).

## DQS path from the pins: delay and phase error (benches `delay` and `phase_mm`)

The strobe path as in the lane: the pins (pad_esd and odt on each) carrying the strobe that the
channel leaves there (a VDDQ-referenced 600 MHz sine, +-0.292 VDDQ differential), dqs_rx,
dly_line, clkgen, the lane's wire loads and the clocked gates of the cells on clk0 and clk1.
Every one of the 128 codes is measured by simulation, in one transient that steps the code every
1.75 strobe periods, each code read on the tree output's first edges from 0.7 ns after its step
(`benches/blocks/delay.sp`; how it was made affordable, and its pitfalls:
`docs/notes/delay-bench.md`, `docs/notes/delay-bench-time.md`). d0: the pins' rising
differential crossing to clk0's rise; d1: the falling crossing to clk1's rise; phase error
d1 - d0.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| range, code 127 less code 0 | 2146.9 ps | 2879.7 ps | 1606.9 ps | dqs_delay_range, at least 520 ps at ff |
| largest adjacent step (at code) | 17.7 ps (code 34) | 25.0 ps (code 2) | 14.0 ps (code 43) | dqs_delay_step, at most 35 ps at ss |
| smallest adjacent step | 14.1 ps | 19.1 ps | 8.2 ps | |
| d0 at code 0 | 1656.9 ps | 2110.8 ps | 1321.1 ps | |
| largest phase error magnitude over the codes (at code) | 7.0 ps (code 114) | 2.5 ps (code 48) | 4.2 ps (code 113) | dqs_phase_error, at most 37 ps (R9) |
| mean phase error over the codes | -5.2 ps | +0.8 ps | -2.1 ps | |
| CPU time of the run (one ngspice, machine shared with other runs) | 9.0 min (9.0 min wall) | 10.2 min (10.4 min wall) | 11.4 min (11.4 min wall) | |

Runs: `signoff sim signoff/lane.toml delay --corner C --out build/signoff/sim_delay_C` on
commit 2aec235. Against the deck that ran each code from a fresh operating point (commit
56661b2, run at tt on the same cells: 28.5 CPU-minutes there), every code's d0 agrees within
0.36 ps, d1 within 0.30 ps and the phase error within 0.60 ps (docs/notes/delay-bench-time.md).
The fresh-start deck's figures of commit c24c1b0 (older cells) were: range 2873.8 ps at ss and
1607.6 ps at ff, largest step 24.2 ps at ss (code 2), phase error 6.9, 2.0 and 4.0 ps at tt, ss
and ff.

Under the kit's mismatch (`phase_mm`, codes 0, 64 and 127 of the same path, 20 fixed-seed
samples a corner, `signoff sim signoff/lane.toml phase_mm --corner C --samples 20 -j 1`):

| figure | tt | ss | ff |
|---|---|---|---|
| sigma of the phase error at code 0 / 64 / 127 | 18.6 / 22.6 / 32.6 ps | 25.0 / 29.6 / 45.9 ps | not run |
| sigma of the sample's worst (signed, of the three codes): row phase_error_sigma, at most 27 ps | 36.5 ps (missed) | 49.8 ps (missed) | not run |
| mean of the phase error at code 0 / 64 / 127 | -1.5 / -3.1 / +6.0 ps | +5.2 / +4.4 / +15.1 ps | not run |
| CPU time of the 20 runs | M14.0 min (14.1 min wall) | M18.8 min (19.0 min wall) | not run |

Runs on commit c24c1b0 (phase_mm as in 2cbd624). The sigma of each code is computed from the 20
runs' logs (`PHASETAB` lines); the row's is signoff's. At tt and ss the spread is wider than the
27 ps sigma that the link model's 81 ps assumes (3 x 27 ps, from the block benches at tt), most
of all at code 127, the longest path. At ff the 20 runs were not made (time); the row's
corners name ff.

## The blocks at the crossed points (make sweep-pvt)

Every bench of sweep/pvt.toml at its twelve crossed points, nominal (no mismatch), on the merged
cells: one `signoff sim sweep/pvt.toml BENCH --corner P --at temp=T --samples 0 -j 1` a point, the
records sweep/runs/POINT.BENCH.log and the table sweep/results.md (generated by sweep/collect.py
from them). frontend, bgr, bgr_ramp, vref, dqs_rx, clkgen, xbar_design, rdac6, loop_design,
demux4_design, settle, dac, dly_line and delay ran on commit 376a8a5, srlatch, strongarm, offset,
loop and link on commit 79cabab, whose cells are the same (the bandgap of commit b82f8ff, vref's
transmission gates of commit d25efeb, the link's settled delay table of commit 4d8bfa9). Each
figure below is the range or the worst over the twelve points, with its point; the budgets are the
architecture's "Blocks" table, or where it names none the row or the "Budgets" figure named;
collect.py judges the rows. Missed: bgr_ibias_min/max at seven points, slicer_trip_cm at every
point, the strongarm bench's 20 mV at 0.60 V at ss_cold and ss_cold_vqhi, offset_residual at
ff_hot_lowv_vqhi. Over: the crossbar's 70 ps, the comparator's clock to q against 270 ps and its
energy, and the pad's 250 fF at five points. Everything else is met.

| block | bench | budget | at the crossed points (worst, point) | |
|---|---|---|---|---|
| pad_esd | frontend | 250 fF at the pad with its metal | 217.8 (ff_rchigh) to 283.6 fF (ss_rclow) at 0.85 V, 298.9 fF over 0.45 to 1.26 V (ss_rclow); above 250 fF at ss_cold, ss_cold_vqhi, ss_hot_vqhi, ss_rclow and fs_cold (256.9 to 283.6 fF), as at ss (284 fF; 251 fF at tt) | 250 fF met at tt; above it at ss and five crossed points, the kit's capacitance and junction corners (pending pad-esd-corners) |
| odt | frontend | 40 to 57 ohm at every corner and crossed corner, ss at -40 C and VDDQ 1.14 V included (rows odt_termination, odt_termination_cold) | 41.0 (fs_cold) to 56.1 ohm (sf_hot) at 0.85 V; 40.9 (fs_cold) to 56.95 ohm (ss_cold) over 0.45 to 1.26 V | met |
| calsw | frontend | series gate at most 100 ohm at ss; shunt about 100 ohm at ss (M5) | series 84.2 ohm at its worst pad level (ss_hot_vqhi, ss_rclow); shunt 71.3 / 85.6 / 109.2 ohm at 0.58 / 0.70 / 0.82 VDDQ (ss_hot_vqhi; 92 ohm at 0.82 VDDQ at ss) | met; the shunt 9% above its "about 100" at ss_hot_vqhi |
| vref | vref | 0.58 to 0.82 VDDQ in 64 steps of about 4.5 mV; reset code at 0.707 VDDQ | code 0 at 0.579998 (ff_rchigh) to 0.580007 VDDQ (sf_hot), code 63 at 0.81625, code 34 at 0.707492 (sf_hot) to 0.707498 VDDQ; steps 4.266 (sf_hot) to 4.727 mV (ss_cold_vqhi), within 0.22% of a step and levels within 0.0029 step (both sf_hot); string 7.23 (sf_hot) to 10.96 uA (fs_cold) | met |
| bgr | bgr | vbg 1.2 V within +-1.0% (row bgr_vbg) | -0.81% (sf_hot, 1.1903 V) to +0.61% (ss_rclow, 1.2074 V); supply 34.7 (ff_rchigh) to 73.9 uA (ss_rclow), 59.9 (ss_cold, ss_cold_vqhi) to 136.8 uW (ff_hot) | met |
| bgr | bgr | two 10 uA outputs (R11; rows bgr_ibias_min and bgr_ibias_max, 9 to 11 uA, which CI judges at tt, ss and ff) | 6.82 (ff_rchigh) to 14.71 uA (ss_rclow): 6.98 uA at ss_cold and ss_cold_vqhi, 14.34 uA at ff_hot, ff_hot_lowv and ff_hot_lowv_vqhi; 9.18 to 10.82 uA at the other five points | **missed** at seven points, out of reach without a trim (pending bgr-ibias-crossings; docs/notes/bgr-ibias-spread.md) |
| bgr | bgr_ramp | a start-up circuit (rows bgr_startup, at most 50 us on a 10 us ramp, and bgr_startup_slow, at most 1050 us on a 1 ms ramp) | started at every point: 18.5 (ff_hot) to 30.6 us (ss_cold, ss_cold_vqhi); 697.7 (ff_rchigh) to 857.5 us (ff_hot_lowv, ff_hot_lowv_vqhi) | met |
| dacref | dac | vlo = vref - 31.5 LSB, vhi = vref + 32.5 LSB; full scale within +-1.0%, centred on vref within 1 mV (rows dac_range, at least 180 mV, and dac_step, at most 6 mV) | range 182.84 (sf_hot) to 185.50 mV (ss_rclow), largest step 5.844 (sf_hot) to 5.931 mV (ss_rclow); full scale -0.83% (sf_hot) to +0.59% (ss_rclow), with vbg; centring +0.08 (ss_cold_vqhi) to +0.33 mV (ff_hot_lowv); DNL 0.55 to 0.70% (fs_cold); dacref 51.9 (ff_rchigh) to 104.6 uA (ss_rclow) from vdd | met |
| dacref | settle | the 16 us that the logic waits after a code change (rows settle_dac, settle_vref_dac, settle_cal, settle_vref_dac_cold) | settle_dac 5.25 (fs_cold) to 10.51 us (sf_hot); settle_vref_dac 5.68 (ff_cold_vqlo) to 10.26 us (ss_hot_vqhi), 9.48 us at ss_cold; settle_cal 1.11 (fs_cold) to 2.21 us (ss_cold) | met |
| rdac6 | rdac6 | DNL at most 1% | 0.26 (ff_rchigh) to 0.76% (ss_rclow); range 184.58 to 184.59 mV and steps 5.816 to 5.869 mV on ideal rails; settling to 0.1 LSB after the code 31 to 32 change at most 5.78 us (sf_hot) | met |
| strongarm | strongarm | 20 mV decides correctly over 0.60 to 1.14 V at every crossed corner (T1) | trip in the lane's impedances **+21.97 mV at 0.60 V at ss_cold and ss_cold_vqhi** (-5.06 mV at 0.72 V), elsewhere at most 15.07 mV in size (ff_hot, 0.72 V). At 0.60 V at ss_cold a +20 mV '1' decides right but late: outn falls 568 ps after the clock's 50 % point, after the bench's read (2.4 ns, 508 ps), which takes the sign of two outputs still at VDD; read at 2.65 ns the decision trips at -3.63 mV (scratch decks on run build/sa_cold0, commit 5d75ac0) | **missed** at ss_cold and ss_cold_vqhi: late, not wrong (pending strongarm-trip-cold; docs/notes/strongarm-trip-cold.md) |
| strongarm | strongarm | trip moves at most 4 mV over that common mode at every corner without mismatch (T3, U2; row slicer_trip_cm) | 7.40 (fs_cold) to 27.04 mV (ss_cold, ss_cold_vqhi; 13.94 mV at ss_cold with the decision read at 2.65 ns, scratch deck late6 on run build/sa_cold0) | **missed** at every point (pending lane:spec:slicer_trip_cm; docs/notes/strongarm-trip-lane.md) |
| strongarm | strongarm | with its srlatch, within what the loop leaves (Budgets: about 430 ps at ss with the crossbar at its 70 ps, 270 ps with the crossbar as built (T2); the comparator is judged by the loop bench itself) | clk to q through the srlatch at 0.61 V 172.5 (ff_hot) to 503.6 ps (ss_cold, ss_cold_vqhi; decision 435.8 ps), 335.5 ps at fs_cold, 286.2 ps at ss_hot_vqhi and ss_rclow | met as the architecture judges it: the loop bench meets 750 ps at every point (below); over the 270 ps at five points (pending slicer-tq) |
| strongarm | strongarm | input cap at most 30 fF; kickback on din within 5 mV again before the next sampling edge | 14.17 (ss_hot_vqhi, ss_rclow) to 14.78 fF (ff_cold_vqlo, ff_rchigh); din at the deciding edge within 0.97 mV of its level at the operating point (ss_hot_vqhi), th within 2.55 mV (sf_hot) | met |
| strongarm | strongarm | energy (the architecture's slicer share, at tt) | 623 (sf_hot) to 2619 fJ (fs_cold) a decision at the worst common mode, 1607 fJ at ss_cold | over (pending slicer-energy, at tt) |
| srlatch | srlatch | 70 ps at ss | set 56.8 / reset 54.9 ps at most (ss_cold, ss_cold_vqhi) | met |
| dqs_rx | dqs_rx | duty-cycle error at most 1% of the period (16.7 ps); a parked pair reads steady | 13.15 ps (ss_cold_vqhi; 12.91 at ss_cold); parked out within 0.17 mV of 0 V (ff_hot); hysteresis 32.4 (ff_hot_lowv_vqhi) to 48.9 mV (ss_cold); 1.77 to 2.19 mW | met |
| dly_line | dly_line | range 1.40 ns at ff; step at most 30 ps at ss; duty-cycle error at most 10 ps | range 1607.0 ps at least (ff_cold_vqlo, ff_rchigh); step 26.8 ps at most (ss_cold, ss_cold_vqhi); duty-cycle error 6.7 ps at most (ss_cold, ss_cold_vqhi); smallest step 6.5 ps (ff_hot) | met |
| strobe path from the pins (dqs_rx, dly_line, clkgen) | delay | range 1 UI plus the window (about 1.4 ns at ff) and step 30 ps at ss (Budgets, "DQS delay"); phase error 37 ps without mismatch (R9) (rows dqs_delay_range, at least 520 ps, dqs_delay_step, at most 35 ps, dqs_phase_error, at most 37 ps) | range 1604.8 ps at least (ff_rchigh), 2885.2 ps at most (ss_hot_vqhi); largest step 26.66 ps at most (ss_cold, code 24), smallest 5.33 ps (ff_hot); phase error at most 20.1 ps (ss_cold, code 112; 20.0 ps at ss_cold_vqhi, at most 9.7 ps elsewhere), its mean over the codes -15.4 ps at ss_cold and -15.3 ps at ss_cold_vqhi, -7.5 to +0.6 ps elsewhere | met |
| clkgen | clkgen | skew at most 10 ps; divide by 4, re-aligned by rst_b (the cell's 20-80% edges: 60 ps at ss) | skew -5.96 ps at most (ss_hot_vqhi, ss_rclow); edges 56.7 ps (ss_cold, ss_cold_vqhi); phase error at most 2.73 ps in size; clk150 6666.7 ps and re-aligned at every point | met |
| xbar | xbar_design | 70 ps at ss from s to y in the loop bench (T2) | 89 (ff_cold_vqlo, ff_rchigh) to 153 ps (ss_hot_vqhi, ss_rclow); in the loop bench 92 (ff_rchigh) to 154 ps (ss_cold_vqhi); 0 failures | over at every point (pending xbar-delay) |
| muxtree | loop_design | the loop within 750 ps with ideal slicer outputs (row critical_loop's bound), no failed decision | 512 (ff_cold_vqlo, ff_rchigh) to 682 ps (ss_hot_vqhi, ss_rclow); 0 failures | met |
| demux4 | demux4_design | no failed decision, both phases, early and late clk150 | 0 failures; load edge to q 243 (ff_hot) to 422 ps (ss_cold, ss_cold_vqhi) | met |
| the lane's slicers and decision path | loop | the critical loop within 750 ps with no failed decision (Budgets; rows critical_loop, loop_failures and their cold and hot rows) | 354 (ff_rchigh) to 739 ps (ss_cold), 0 failed decisions at every point; vref codes 36 (sf_hot) to 47 (fs_cold); of the critical decisions, clock to slicer q 156 to 430 ps (ss_cold), crossbar 92 to 154 ps, tree and latch 106 to 210 ps (ss_cold, ss_cold_vqhi) | met |
| the lane on the model | link | timing margin at least 0.22 UI (Budgets, "Timing margin"; rows timing_margin, timing_margin_1e15) | 0.3721 (ss_hot_vqhi) to 0.4018 UI (ff_hot_lowv); at 1e-15 0.3486 (ss_hot_vqhi) to 0.3768 UI (fs_cold); window 0.3992 (ss_cold_vqhi) to 0.4239 UI (ss_hot_vqhi); six trainings of six at every point | met |
| the eight slicers after trim | offset | residual at most 12 mV (row offset_residual; in CI 20 mismatch samples at tt, ss and ff, here nominal) | 4.245 (fs_cold) to **12.361 mV (ff_hot_lowv_vqhi, code 1)**, at most 8.09 mV at the other eleven points (tt_lowv_vqhi); vref codes 36 to 47. 11.351 mV at ff_hot_lowv_vqhi on the cells before (offset record on commit f2c50b2): code 1's residual rose 1.01 mV as vbg there went from -0.264% to +0.283% with the bandgap's mend (docs/notes/bgr-vbg-hot.md), and the DAC's step with it, since the host's rule maps code 1 with the DAC's ideal step, 30.5 x 5.86 = 178.7 mV below vref: 178.7 mV x 0.547% = 0.98 mV | **missed** at ff_hot_lowv_vqhi (pending offset-crossing-hot; docs/notes/offset-crossing-hot.md) |

Points that differ only in VDDQ give the same figures for the benches with no VDDQ in them
(bgr, bgr_ramp, clkgen, srlatch, xbar_design, rdac6, loop_design, demux4_design, dly_line);
ss_rclow and ss_hot_vqhi, and ff_rchigh and ff_cold_vqlo, differ in VDDQ and the res/cap corner
alone and give the same figures where the bench has neither VDDQ nor the kit's resistors and
capacitors. CPU seconds of a run (the records' cpu_seconds, on a machine shared with other work):
frontend 1 to 2, bgr 1, vref 3 to 10, dqs_rx 3, clkgen 5 to 6, srlatch 5 to 9, xbar_design 12 to
24, bgr_ramp 4 to 8, rdac6 14 to 25, loop_design 16 to 42, demux4_design 13 to 24, settle 38 to 59,
dac 23 to 284 (ff_cold_vqlo), strongarm 46 to 62, dly_line 82 to 100, offset 53 to 94, delay 158
to 184, loop 248 to 471, link 225 to 390 s; 14,652 CPU-seconds (244 CPU-minutes) for the 228 runs.

## Design notes of the cells

Moved here from the heads of the netlists (bgr, calsw, clkgen, dacref and demux4 as they stood at commit a8c1531, the others at e0e433a), so that each cell opens with its
title; the reasons for sizes stay beside the devices. Figures below name the runs that they named there.

### bgr

    bgr: the bandgap reference, vbg = 1.2 V for dacref's amplifier input (a gate, no load), and two
    10 uA bias currents sourced from vdd into each consumer's diode-connected NMOS: ibias_dac into
    dacref, ibias_dqs into dqs_rx (design review, R11: one output a consumer).

    Structure: a PTAT core (an amplifier holds the emitter of Q1 and the top of R1 over Q2, 24
    times Q1's area, at one voltage; M1 feeds Q1 two mirror units, so R1 carries dVbe = (kT/q)
    ln 48 plus Q1's high-injection term, and the unit branches of the PMOS mirror carry
    I = dVbe / R1, 5 uA at tt: cell of commit b82f8ff); an output branch Q3 + R3 fed by a copy of I, so
    vbg = Vbe3 + (R3/R1) dVbe, a Vbe plus its PTAT complement (no divider: vbg is the node itself);
    two outputs of two mirror units each (10 uA at tt); a start-up circuit.
    What sets the figures:
    vbg: the ratio R3/R1 (one resistor type, so the sheet resistance and its temperature
    coefficient cancel) and the kit's pnp_05v5 model, whose Vbe plus PTAT sum is flat at about
    1.20 V. The kit's combined library moves the device's saturation current with the
    p-diffusion sheet (x0.86 at ss, x1.19 at ff), less than its per-corner files (x0.76,
    x1.28): those would add about +4 mV (ss) and -1.5 mV (ff) to vbg, estimated from the
    model's equations, not simulated (docs/notes/bgr-pnp-corners.md). The model's emission
    coefficient falls about 0.45% at -40 and 105 C against 30 C (tnf2), which bends vbg down at
    both ends; Q1's high-injection term, larger with M1 two units, lifts the hot end, and makes
    vbg follow the res corner at 105 C (docs/notes/bgr-vbg-hot.md).
    ibias_dac, ibias_dqs: PTAT over a poly resistor, 2 dVbe / R1. The resistor's corner spread
    (high at ss, low at ff) runs the same way as the corners' temperatures (105 C at ss, -40 C
    at ff), which move the PTAT term the same way: at tt 10.0 uA, ss 10.8, ff 9.2 (bgr bench).
    At fixed process the currents follow temperature (PTAT over R): about 7 uA at ss, -40 C
    and 14 uA at ff, 105 C, which the consumers see; no untrimmed current of the kit holds
    9 to 11 uA at every crossed point (docs/notes/bgr-ibias-spread.md).
    Supply current 50.5 uA at tt (20 uA of it the two outputs), 91 uW (44.2 uA, 80 uW with M1
    one unit and a quarter-unit start-up copy).
    Mismatch: the amplifier's input offset reaches vbg 4.4 times (5.4 with M1 one unit), the
    mirror's current ratios through the PTAT drop on R3; with the kit's mismatch models vbg spreads
    5.9 mV sigma (0.50%), -1.13 to +0.90%, at tt over 20 fixed-seed samples (bgr bench, --samples
    20, run build/b2_tt20; 6.8 mV, 0.57%, with M1 one unit; 10.8 mV, 0.9%, before the mirror and
    pair were enlarged for the second review's S2): untrimmed, it does not hold +-1% in every
    sample (docs/notes/bgr-mismatch.md, docs/notes/dac-mismatch-attempts.md,
    docs/notes/bgr-vbg-hot.md).
    Benches: benches/blocks/bgr.sp (levels, currents, supply), benches/blocks/bgr_ramp.sp (start-up
    on a supply ramp from 0 V, 10 us and 1 ms, design review R6).

### calsw

    calsw: the slicers' input switch. Series gate pad -> din, on while cal is low (cal_b high);
    shunt gate vref -> din, on while cal is high (slicer offset calibration, inputs on VREF).
    Budget: series gate at most 100 ohm at ss over pad levels 0.45 to 1.26 V; din carries eight
    slicer inputs (about 8 x 15 fF) and 30 fF of wire: bandwidth well above 600 MHz and little
    capacitance of its own at the pad. cal and cal_b are core logic levels (0 / vdd).
    Both gates are native NMOS (nfet_03v3_nvt, threshold near 0 V): with its gate at vdd a native
    device conducts evenly over the whole pad swing, where a 1.8 V NMOS dies above about 1 V and
    a PMOS (well on vdd, as the cell has no vddq) below about 0.8 V at ss. By the conductances of
    the switches bench, a transmission gate of lvt devices would need about 300 fF of gate for the
    same worst-case resistance, against 85 fF here (docs/notes/calsw-series-gate.md).
    Off, each gate sits at 0 V with both terminals at 0.45 V or more.
    Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C; tt and
    ss with the 80 um shunt, ff from the 10 um shunt's run, which the series figures do not depend on):
    series gate, worst over pad levels 0.45 to 1.26 V (at 1.26 V): ss 84, tt 55, ff 34 ohm;
    bandwidth into 150 fF, worst level: ss 8.4, tt 13.0 GHz (9.6, 14.7 with the 10 um shunt, whose
    off capacitance on din was 27 fF less); its own capacitance at the pad at 600 MHz, 0.85 V, din
    held: 53 fF on, 26 fF off (ss); 299 fF with din's 150 fF load (272 with the 10 um shunt);
    the whole DQ front end at 600 MHz, 0.85 V: 647 fF at ss, 612 fF at tt (619, 586 before).
    shunt gate at 0.58 / 0.70 / 0.82 VDDQ: ss 67 / 77 / 92 ohm, tt 46 / 54 / 65 ohm (M5; 536 / 620 /
    745 ohm at ss with the 10 um shunt); off, 0.27 nA out of vref at ss (15 uV on its 56 kohm).
    series gate off with the pad at 0.45 V and din at 0.82 VDDQ: 340 nA at ss (0.03 mV across
    the shunt in calibration).
    Settling after cal rises (benches/blocks/settle.sp, cal_us: din and vref within 1/4 LSB):
    1.50 us at tt, 1.84 us at ss (0.47, 0.51 us with the 10 um shunt; the row's limit is 16 us):
    the wider shunt's channel charge lands on vref's decap.

### clkgen

    clkgen: the slicer clocks and the demultiplexers' word clock from the delayed strobe.

    clk0 follows in, clk1 is its complement; each drives about 120 fF (four slicers' clock inputs,
    the tree's latches, 40 fF of wire). Two matched paths of equal length: clk0's through four
    inverters, clk1's through a transmission gate (always on, standing in for the first inverter)
    and three inverters of the same sizes; cross-coupled inverter pairs tie the two paths together
    at each level, so that a residual difference between the gate and the inverter is pulled out
    before the drivers. The input is one small inverter and one gate (about 10 fF with the next
    gates behind it). clk150 = in / 4: a two-flip-flop Johnson counter clocked on the
    rising edge of clk1 (the falling edge of clk0), so it changes a divider delay after a clk0
    falling edge. Each demux4 re-times clk150 on the falling edge of its own phase's clock and
    loads its word there, half a cycle after its shift (M1; cells/demux4.spice).
    rst_b low holds both flip-flops reset (clk150 low); on release the count starts from 00, and
    clk150 rises at the first rising edge of clk1 that comes 0.45 ns or more after the release
    (design review, R6; the bench's margin at ss); a release closer to an edge may be taken by
    the next one instead.
    Budget (architecture, "Blocks" and "Budgets"): skew between clk0's rising and clk1's falling
    edge (and the other pair) at most 10 ps at every corner; 20-80% edges at most 60 ps at ss;
    duty-cycle error of clk0 and clk1 within 1% of the period; phase error (clk1's rising edge less
    clk0's, less half a period) within 10 ps; power with the delay line about 3 mW.

### dacref

    dacref: the rails of the eight threshold DACs, riding on vref (design review, L2 and R10).
    vhi = vref + 32.5 LSB, vlo = vref - 31.5 LSB, LSB = 5.86 mV x vbg / 1.2 V
    so the full scale (64 LSB, 375 mV at vbg = 1.2 V) comes from the bandgap and a resistor ratio,
    not from a supply. Budget (architecture, "Threshold DAC"): full scale within +-1.0% over the
    corners (bandgap and ratio), centred on vref within 1 mV; buffered for the eight rdac6 ladders.

    Structure: four two-stage Miller amplifiers on one bias.
    B1  unity buffer of vbg       (vbg_b): vbg is only a gate here, no current leaves the bandgap
    B2  unity buffer of vref      (vref_b): vref is a high-impedance string tap, only a gate here
    AH  difference amplifier: vhi = vref_b + (R2h / R1) (vbg_b - 0)
    AL  difference amplifier: vlo = vref_b + (R2l / R1) (0 - vbg_b)
    A difference amplifier: vin_pos -R1- inp -R2- REF (vref_b) and vin_neg -R1- inn -R2- out gives
    out = REF + (R2 / R1) (vin_pos - vin_neg). R2h / R1 = 32.5 x 5.86 / 1200 = 0.158708 and
    R2l / R1 = 31.5 x 5.86 / 1200 = 0.153825, both ratios of one resistor type, width and
    orientation, so they hold over res corners and temperature. An offset of B2 moves vhi and vlo
    together (centring, not full scale); the offsets of AH and AL (gain 1.16) enter the full scale,
    so their input pairs are the largest devices here.
    Why two stages: one ladder's current from vhi changes by up to 0.35 uA over its codes (2.8 uA
    for eight swept together). A one-stage amplifier's closed-loop output resistance is
    1 / (gm beta), estimated at tens of kohm here, which would bend the DAC by several mV; two
    stages give 1 / (A1 gm2 beta), estimated well under 1 kohm (the dac bench measures the result:
    DNL with the eight ladders swept together).
    Input common modes: vref spans 0.66 to 1.03 V over the corners. B1 sits at 1.2 V, B2 at vref,
    AH at vref + 0.137 (vbg - vref) (0.73 to 1.05 V): NMOS pairs, lvt for B2 and standard-Vt for
    B1 and AH (dacref_otans, for headroom under the higher inputs). AL's input sits at
    0.867 vref (0.57 to 0.89 V), too low for an NMOS pair with its tail at ss: an lvt PMOS pair.
    Bias: ibias_dac (10 uA from the bandgap, sourced from vdd into this port, design review R11)
    into a diode-connected NMOS, mirrored: 4 uA for each first stage, 10 uA for each output stage,
    10 uA through a PMOS diode for AL's PMOS devices. Measured (dac bench): 73.3 / 76.8 / 69.8 uA
    from vdd at tt / ss / ff (132 uW at tt), besides the bandgap's 10 uA into ibias_dac.
    Measured (dac bench, no mismatch, eight ladders swept together, the bandgap in transistors):
    full scale -0.03 / -0.71 / -0.09 % of 375.04 mV (vbg +0.00 / -0.67 / -0.06 % of it), centring
    +0.18 / +0.19 / +0.14 mV, DNL 0.60 / 0.58 / 0.65 % at tt / ss / ff. With the kit's mismatch (20
    samples at tt): dacref's part of the full scale 0.19% sigma, centring -1.64 to +1.04 mV
    (docs/notes/dac-mismatch-attempts.md).
    Settling at ss, -40 C (scratch copies of the settle bench's case e, docs/notes/settle-vref-cold.md):
    under an ideal 1 ns step of vref from code 34 to code 0, dacref and an rdac6 at code 62 bring
    the threshold within 1/4 LSB in 8.8 us; the row's 25.34 us there was vref's own settling at
    code 0, 9.48 us since vref's transmission gates (commit d25efeb, run tg_settle_ss; the sweep's
    record sweep/runs/ss_cold.settle.log on commit 376a8a5 the same). At code 0
    there AH's tail has 0.130 V across it against 0.111 V of saturation voltage.

### demux4

    demux4: one phase's 1:4 demultiplexer of the latched decisions, to 150 MHz words.

    A 4-bit shift register on the rising edge of clk (q0 newest): f0 takes d, f1 f0, f2 f1,
    f3 f2. The output register takes f3..f0 (q3 oldest .. q0 newest) on the rising edge of ld:
    clk150 retimed on the falling edge of clk, so the words are loaded half a cycle of clk away
    from the shift, whatever the divider delay and the phase error.
    In the lane each demux4 runs on its own phase's clock (phase 0 on clk0, phase 1 on clk1) and
    takes its decision of the cycle before on its rising edge: the decision latch opens on that
    edge and d moves some 150 ps or more after it (loop_design); d settled before the latch
    closed, a whole low half (one UI) before the edge (design review, M1). clk150 rises a divider
    delay (230 to 400 ps over corners) after a rising edge of clk1; for phase 0 that is after a
    falling edge of clk0 moved by the phase error (3 sigma 81 ps), 149 to 481 ps; for phase 1
    after a rising edge of its own clock, 230 to 400 ps, half a cycle or more ahead of clk1's next
    falling edge. Either way the retiming flip-flop takes clk150 one UI or more before its edge
    and 149 ps or more after the edge before. With clk150 rising after clk1's rising edge of
    DQS cycle m: phase 1's ld rises at clk1's next falling edge, its shift register's last move
    was on cycle m's edge, and q1 holds phase 1's decisions of cycles m-4 .. m-1; phase 0's ld
    rises at the falling edge of clk0 after cycle m+1's rising edge, which shifted in cycle m's
    decision, and q0 holds phase 0's decisions of cycles m-3 .. m. Phase 1's word is one DQS
    cycle older; in time order q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0] (deser16, the
    logic's design).
    In the lane at tt q1 moved 0.83 ns and q0 1.66 ns after clk150 rose (lane, commit a20f8ac),
    holding until as long after the next rising edge (6.67 ns later): the logic on clk150's
    rising edge has 0.8 ns or more of hold and some 5 ns of setup. clk150 stays low for the first few ns (rst_b): no register needs a
    reset, the first word is right after the first ld.
    Outputs drive the logic (about 10 fF each).
    What demux4_design holds it to, at ss (105 C), tt and ff: d moving 40 ps after the rising
    edge of clk (hold) and 100 ps before it (setup); clk150 rising 149 or 481 ps after a falling
    edge of clk (phase 0: the divider delay's ends with the phase error's 3 sigma each way) or
    230 or 400 ps after a rising edge (phase 1); each word right 2 UI after its ld edge and held
    on its side of vdd/2 until 50 ps before the next (6.7 ns).

    Circuit. The device count is kept low for the lane's simulation, 94 devices (the static
    design before had 180; note "xbar and demux4: fewer devices for the lane's simulation"; the
    retiming of clk150 added 10, note "demux4: each phase on its own clock").
    Nine dynamic master-slave flip-flops of clocked inverters (C2MOS: master open while its
    clock is low, slave while it is high), eight devices each. A C2MOS pair cannot race through
    while a clock and its complement overlap: in the overlap after a rising edge both stages
    have only their n sides on, so the master's node can only fall, and a falling node cannot
    make the slave's output fall; after a falling edge the same holds with the p sides. The
    output register's slaves drive q, and each q has a keeper (an inverter and a weak inverter
    back), so that q is static through ld's low half and through the reset, however long.
    The dynamic nodes left hold at most 833 ps (the shift register's and the retiming
    flip-flop's) or 3.3 ns (the output register's masters, while ld is high); the clocked devices
    sit next to the held node, so that a changing input does not share charge with it.
    demux4_design reports how far the outputs move in their hold (hold_mv). One inverter makes the
    complement of clk for its five flip-flops; two make ldb and ld from the retiming flip-flop.
    Load on d: one clocked inverter, 0.65/1.5 (about 3.3 fF in demux4_design). Load on clk: five
    flip-flops' clocked devices and the inverter; on clk150 one clocked inverter, 0.42/0.84.
    Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
    shared by its two devices (half counted on each).

### odt

    odt: on-die termination of one receiver pin to vddq, 48 ohm at tt (legs, their poly heads
    and the switch together), on while en_b is low. Untrimmed: it follows the res_high_po corners
    (body -15% to +14%, heads +-12.5%) and temperature (body +514 ppm/K), held within the 40 to
    57 ohm that training was budgeted for at every corner and crossed point (design review T4).
    Each branch is three short legs in series, so that the heads, which do not move with
    temperature, are a larger share. The enable switch sits on the vddq side, so its source stays
    at vddq (|vgs| = vddq with en_b at 0 V) and its drain capacitance is bypassed by its own
    channel while on; a standard-vt PMOS, whose resistance falls with temperature against the
    legs', and a low-vt PMOS, which carries ss at -40 C with vddq at 1.14 V, in parallel.
    en_b is a core logic level (0 / vdd): at vdd the switch is off, its gate about 0.6 V above vddq.
    In the lane the vddq port is the ODT's own supply, so that its DC current can be left out.
    Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C, cells
    of commit e7065ba), incremental resistance at 0.85 V (range over pad levels 0.45 to 1.26 V):
    tt 48.3 (48.2 to 48.5), ss 56.0 (55.8 to 56.2), ff 41.1 (41.0 to 41.3) ohm, ss at -40 C 55.8;
    capacitance at the pad, 600 MHz, 0.85 V: 28 fF on, 840 fF off (tt). Before (commit 1b4aeb8):
    tt 48.0, ss 55.6, ff 41.0, ss at -40 C 73.7 ohm; 46 fF on, 387 fF off (docs/notes/odt-switch-cold.md).

### rx_lane

    rx_lane: the Chosel read receiver of one DQ bit and its DQS strobe, the level above the leaf
    blocks (included by the decks). Static codes come in on ports, from the logic in the product and
    from the bench's sources here:
    vr5..vr0    vref code                       dl6..dl0  DQS delay code (dl6..dl3 coarse)
    pPsK_c5..0  DAC code of slicer K of phase P  pPa15..0  phase P's assignment: history h takes
    slicer 2 a[2h+1] + a[2h]
    history h = 4 d[n-1] + 2 d[n-2] + d[n-3]
    Phase 0 decides on the rising DQS edge as delayed (clk0), phase 1 on the falling one (clk1).
    Each demultiplexer shifts on its own phase's clock and takes its phase's decision of the cycle
    before (design review, M1), and loads its word on the falling edge of that clock after clk150
    rises, half a cycle from its shift. Phase 1's word is one DQS cycle older than phase 0's: in
    time order q1_3 q0_3 q1_2 q0_2 q1_1 q0_1 q1_0 q0_0 (demux4's header; deser16 in the logic's design).
    Supplies come first: ngspice-45 rewrites a port past the 99th whose name is also a parameter's
    (vdd, vddq) as {vdd}, so they must stay among the first ports. The same holds for every later
    port: a code or enable past the 99th (p1a0, cal_b, dqs_en, dly_en) tied to the net vdd floats,
    so drive it from a net of another name.
    The ODTs have their own supply, vddq_odt, so that the bench can leave their DC current out.
    Wire loads until drawn: 0.2 fF/um on the estimated lengths given beside each capacitor.

### srlatch

    srlatch: the slicer's set-reset latch, holding the comparator's verdict through precharge.
    NAND latch, q = !(s_b & qb), qb = !(r_b & q). In the slicer s_b = outn and r_b = outp of the
    strongarm (both precharged high): outn falling (din > th) sets q high, outp falling resets it,
    both high holds. q drives about 25 fF (eight crossbar inputs and wire); qb is unloaded.
    Budget (architecture): 70 ps at ss from the strongarm output at 50% to q at 50%; equal loads on
    s_b and r_b (the comparator's offset).

    The NAND pair is the latch: each NAND has its input device at the bottom of the NMOS stack, so
    the input's gate sees a channel with both ends at 0 in either stored state (with the input device
    on top, the gate capacitance followed the stored state and fed the comparator a history-dependent
    offset: docs/notes/srlatch-state-dependent-load.md). A plain NAND latch resets q through two
    stages (qb rises, then the stack pulls q down); here each input also drives a skewed inverter
    whose NMOS pulls the opposite output down directly (r_b low pulls q low, s_b low pulls qb low), so
    set and reset both reach q in about one stage. In every allowed input state the function is the
    NAND latch's; the assists are off while both inputs are high (hold), as the NAND pull-downs are.
    Each input sees the same devices (P, NAND NMOS, skewed inverter): equal loads on outp and outn.

### pad_esd

    pad_esd: the bond pad of one receiver pin (DQ, DQS_t or DQS_c) with its dual ESD diodes.
    Budget: 250 fF at the pad in all (pad metal and diodes), at tt and the pad's mid level
    (0.85 V); no series resistor on DQ: core is the pad, joined through the pad's metal strap.
    Protection: sized for HBM 2 kV, 1.33 A peak: each diode has about 265 um of junction edge
    (about 5 mA/um at the HBM peak). The positive zap runs pad -> DUP -> vddq and on through
    the I/O ring's vddq-vss rail clamp, which is not part of this cell.
    DDN: N+ in p-substrate, pad to vss (conducts when the pad falls below vss).
    DUP: P+ in the n-well on vddq, pad to vddq (conducts when the pad rises above vddq).
    The diodes are the kit's ESD diodes (diode_pw2nd_05v5_esd, diode_pd2nw_05v5_esd): the junction
    models of the plain diodes with area x 1.54, and 1.11 ohm of series resistance in place of the
    plain diodes' rs, which at these sizes is a few picoohm and stalls every transient in which
    the pad moves (docs/notes/pad_esd-diode-rs.md). Each takes area (um^2) and perim (um); the
    capacitance moves with the pad level (both junctions are reverse biased between vss and vddq)
    and with the corner.
    Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C):
    capacitance at 0.85 V: tt 251 fF, ss 284 fF, ff 218 fF; over 0.45 to 1.26 V: tt 251 to
    258, ss 283 to 299, ff 218 to 222 fF (pad metal held at its estimate at every corner).
    Drop at 1.33 A, as the kit's ESD diode models give it: tt +2.53 / -2.45 V.

### dqs_rx

    dqs_rx: the strobe receiver, differential (dqs_t, dqs_c pad nodes) to CMOS, with hysteresis.

    out is high while v(inp) > v(inn) and en is high; en low holds out low. The pins swing between
    about 0.41 VDDQ and VDDQ at DC around a common mode of 0.80 to 0.89 V; at 600 MHz the channel
    leaves a differential amplitude down to +-0.15 V. A parked pair (both pins at VDDQ) must read
    steady (design review, R6): the receiver has about +-20 mV of hysteresis at the pins.
    Structure: a preamplifier (low-threshold NMOS pair on poly resistors, gain about 8), whose
    outputs a cross-coupled pair with its own small current makes bistable (the hysteresis, kept
    out of the later stages: a latch there timed the two edges by its own imbalance); a comparator
    (NMOS pair on PMOS diodes); two mirror output stages, o+ (pulled up by the inp side's mirror,
    down by the inn side's through an NMOS mirror) and its twin o- with the sides swapped, so that
    every input edge moves one output through the direct mirror and the other through the NMOS
    mirror; an inverter on each, the two tied by a cross-coupled pair, so both edges of out take
    the mean of the two paths; en gates out through a NAND followed by an equal NAND. Bias: the
    bandgap's 10 uA (ibias_dqs, sourced from vdd into this port, design review R11) into a
    diode-connected NMOS, mirrored into the three tails (400, 150 and 200 uA).
    Budget (architecture, "Blocks" and "Budgets"): duty-cycle error at most 1% of the period
    (16.7 ps), power about 2.5 mW. The duty-cycle error under mismatch is larger than the nominal
    one (see the datasheet figures and docs/notes/dqs_rx-mismatch.md).

### dly_line

    dly_line: the DQS delay line, a buffer chain with 16 coarse taps and a switched-load fine stage.

    in -> clean gate (en latched while in is low, then AND) -> lead-in stage -> 15 coarse stages
    -> 16:1 mux tree on c6..c3 -> fine stage (two inverters, each output loaded by 1, 2 and 4
    MOS-capacitor units switched in by c0, c1, c2) -> output buffer -> out.
    Non-inverting; delay rises monotonically with the code c6..c0 (c6 MSB); 8 fine steps span one
    coarse step. Budget (architecture, "Blocks" and "Budgets"): range (last code minus first) at
    least 1.40 ns at ff, largest adjacent step at most 30 ps at ss, duty-cycle error at most 10 ps
    at any code, about 3 mW with the clock generator at 600 MHz.
    en low gates the input while the code changes (design review, R6): en is taken by a latch that
    is transparent only while in is low, so the gate opens and closes between input pulses and
    never cuts one short. With en low the chain drains (the last pulse leaves the far tap 3 ns
    after the gate closes at ss) and every tap rests low, so a code change then switches the tree
    between quiet nodes and out stays low. A change made while pulses run may glitch when it moves
    two or more tree levels (the levels switch at different instants, and a passing selection can
    pick a tap that is high).
    Duty cycle: every inverter that a pulse passes has a partner one inversion away with the same
    drive, load and input edge, so their rise-fall differences cancel: the chain's two inverters
    a stage (equal loads on both nodes), the tree's levels in pairs, the two fine inverters (equal
    switched loads) and the two output inverters (equal fan-out); the gate's NAND is followed by an
    equal NAND.

### xbar

    xbar: the static tap-assignment crossbar of one phase.

    y_h = s_k with k = 2 a[2h+1] + a[2h], for each history h = 4 d[n-1] + 2 d[n-2] + d[n-3].
    s3..s0 are the phase's four slicers' q (SR-latch outputs, each changing at most once a cycle);
    a15..a0 is the assignment, which changes only in training.
    Budget: the architecture's (Budgets, "Critical loop"); figures and the runs that made them:
    note "xbar: widths on the data path"; a faster one-level selection, not kept for the lane's
    CPU time: note "xbar: one level of gates, on only for the assigned slicer".

    Load on each s: one inverter (the only load that the SR latch sees besides its wire; the latch
    is sized for about 25 fF with the wire). Each y drives one muxtree transmission gate and,
    through it while that history is selected, the muxtree's xo node (about 20 fF).

    Circuit. The device count is kept low for the lane's simulation: 20 devices a history, 168 in
    all. Each slicer's q enters one inverter, shared by the eight histories. Each history selects
    in two levels, both straight from its own assignment bits, so that no decode is needed, only
    their complements: a[2h] picks within each pair of inverted slicer outputs by transmission
    gates (m0 from sb1, sb0; m1 from sb3, sb2), and a[2h+1] enables one of two tristate inverters
    from m0 and m1 onto y. On the data path: two gain stages from s to y with one gate between, the
    second stage with a static select device in series. A gate that is on carries sb onto its m
    node whether or not a[2h+1] takes it, so each sb drives, besides eight diffusions, the m nodes
    of the histories whose a[2h] matches its slicer (four in the loop bench's assignment, eight at
    worst). The rising y (through the p stack) and, with the other slicers' outputs at 1, the
    falling y are the slow edges; a disabled tristate whose data device is on hangs its inner node
    on y. The data-path n devices are low-threshold (nfet_01v8_lvt), for the drive at ss.
    Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
    shared by its two devices (half counted on each).

### strongarm

    strongarm: the slicer's clocked comparator.
    clk low: both outputs precharged to vdd. clk high: for v(inp) > v(inn) outn falls to 0 and outp
    stays at vdd, and the other way round; the outputs hold until clk falls. In the slicer inp = din
    (the DQ input, shared by eight slicers) and inn = th (the threshold DAC's output).
    Budget (architecture, R8, L3, M2): over an input common mode of 0.61 to 1.07 V, a 20 mV input
    resolves through the srlatch in at most 270 ps at ss (clk 50% rising to q at 50%); offset sigma at
    most 8 mV; input capacitance at most 30 fF. Design review U2 and V6: the trip may move by at most
    4 mV over 0.60 to 1.14 V without mismatch, with din and the threshold behind their lane
    impedances (row slicer_trip_cm), since the trim is taken at vref.
    Measured (strongarm bench at ss, run fix_sa_ss, Mc/Md 2 um): 286.2 ps at 0.61 V, 16.2 ps over
    (signoff/pending, slicer-tq; 279.9 ps with Mc/Md 0.5 um); 14.2 fF of input; the trip without
    mismatch in the lane's impedances moves 12.50, 13.03 and 11.01 mV at tt, ss and ff (runs sa_C,
    commit 8409dbd; kickback into unequal impedances, docs/notes/strongarm-trip-lane.md; pending);
    on ideal inputs it stayed within one bisection step (0.1 mV) over 0.60 to 1.10 V (runs
    fix_sa2_tt, fix_sa_ss, fix_sa2_ff); with mismatch, on ideal inputs, the trip moves by 0.29 to
    6.74 mV over 0.60 to 1.10 V
    at ff (20 samples, 5 over 4 mV, the move above 0.97 V: run fix_sa_ff_mc; an earlier
    sensitivity study put the offset's growth at 1.07 V on the latch PMOS's mismatch,
    docs/notes/strongarm-high-cm-offset.md; not probed for these samples). Two StrongARM attempts at 30 fF took 408.8
    and 386.8 ps there (docs/notes/strongarm-attempts.md).
    At ss, -40 C the pair is deep in weak inversion at the low common mode: a 20 mV '1' (din at the
    common mode, th 20 mV below) brings outn to 50 % 568 / 425 / 334 / 274 / 185 ps after the clock
    at 0.60 / 0.62 / 0.64 / 0.66 / 0.72 V in the lane's impedances, a '0' in 464 to 181 ps (scratch
    decks on run build/sa_cold0, commit 5d75ac0; docs/notes/strongarm-trip-cold.md): fn and fp fall
    0.3 V in 400 ps and the hold devices keep the latch until then. Resizing the latch against its
    hold speeds it and raises the offset sigma at 0.60 V at ss past 8 mV (same note; pending
    strongarm-trip-cold).

    Topology: a two-stage (double-tail) dynamic comparator with an nfet_01v8_lvt input pair, the
    block keeping the StrongARM's name, ports and behaviour. At a 0.61 V common mode at ss the lvt
    pair carries about 3.5 uA/um; a single-stage StrongARM, whose input pair must also discharge its
    latch and load, needed 410 to 530 ps there with a pair that keeps to 15 fF
    (docs/notes/strongarm-low-common-mode.md). Here the pair only discharges its own drain nodes fn
    and fp (stage 1, an integrator), and a latch with its own supply (stage 2, la and lb) regenerates.
    - Stage 2: la and lb are held at 0 by Mra/Mrb while fn/fp are high; once clkb switches the latch's
    supply on, the side whose fn falls first is released first and rises, and the cross-coupled
    pair regenerates. For inp > inn: fn falls first, la rises, outn = not(la) falls.
    - The latch's cross-coupled NMOS Mc/Md, 2 um: after a small fn - fp la and lb linger near 1 V,
    and with 0.5 um both outputs fell until the losing one crossed the srlatch's reset assist,
    pulling q back (rising code-62 decisions of the loop bench 343 to 406 ps from clock to q, or
    never; docs/notes/loop-never-rising.md). 2 um pulls the losing side down first; it costs 3.5 to
    6.3 ps to q at 0.61 V and 11 to 12 fJ a decision (runs fix_sa_C against pre_sa_C).
    - The latch's PMOS pull against the hold devices from the start of the evaluation; their mismatch
    biases the latch before the input is sensed (most at 1.07 V, where fn and fp fall within
    30 ps, and at 0.61 V at ss). The hold devices are strong (3.5 um) and the latch wide (16 um)
    so that this bias stays small against the input's effect: the price is the current while la
    and lb are held (909 fJ per decision at 0.61 V at tt, against 383 fJ with the first sizing:
    0.9 um hold devices, 5.2 um latch; docs/notes/strongarm-high-cm-offset.md).
    - Output inverters give the precharged-high outputs and drive the srlatch.
    Every device has its drain/source area and perimeter for a contacted diffusion 0.29 um wide
    (nf = 2 or 4: shared drain stripes inside).

### vref

    vref: the receiver's trainable reference. A tapped res_high_po string from vddq to vss and a
    6-bit tap mux: vref = (0.58 + 0.00375 code) VDDQ, code = v5..v0 (v5 the MSB), 0.58 VDDQ at
    code 0 to 0.81625 VDDQ at code 63, steps of 4.5 mV at VDDQ 1.2 V. Reset code 34: 0.7075 VDDQ,
    the nearest to 0.707 VDDQ (code 33 is 0.70375). Budget: DACs, vref and references share 1.5 mW;
    the string draws about 9 uA (11 uW at tt).
    Load: dacref's buffer inputs (gates) and calsw's shunt gate, which ties din to vref in
    calibration; no DC current leaves vref, so the string's ratio alone sets the level.
    Code inputs are core logic levels (0 / vdd): each 2:1 of the tap mux is a PMOS (on at 0 V)
    beside a native NMOS (on at vdd); where its PMOS side can sit below 0.70 VDDQ a second native
    NMOS on the bit's complement makes it a transmission gate. Six inverters on vddq make the
    complements (0 / vdd in, vddq / 0 out), so the cell has no vdd pin.

    String: 267 identical units (res_high_po 1.41 x 1.0 um, about 509 ohm with its head), so that
    every ratio holds over the res corners and temperature, where the head (no temperature
    coefficient, its own corner spread) and the body move apart:
    vss -> t0: 154 units and 2/3 unit (a unit beside two in series) = 154.667 units = 0.58 of
    266.667; t0 .. t63: 63 units, one a step; t63 -> vddq: 49 units (0.18375 of the string).
    Tap mux: a binary tree of 2:1 stages, v0 at the taps and v5 at the output, static while the
    code holds: 63 PMOS (lvt 4/0.35 um) and 63 native NMOS (2/0.5 um), and 32 more native NMOS
    beside the PMOS in the groups t0..t31 and at the 2:1s that take g0, g2, h0 and k0, with the
    inverters 170 MOS (126 until commit d25efeb). Alone, a PMOS at 0.58 VDDQ is at its threshold at
    ss -40 C with VDDQ at 1.14 V: code 0 was 419 kohm there and its step from code 34 took 25.34 us
    through dacref (docs/notes/settle-vref-cold.md); with the transmission gates code 0 is 46 kohm
    and the worst code, 32 (PMOS only), 79 kohm there.
    Decap: 7 MIM capacitors of 30 x 30 um, 12.7 pF on vref (R7), against the slicers' kickback
    through calsw's shunt in calibration (an estimated 30 fC an edge from one phase's four
    slicers, uncancelled: about 2.4 mV peak to peak) and the DAC buffers' input coupling
    (estimated under 1 fC an edge); larger would slow the settling after a code change.
    Measured, signoff sim signoff/lane.toml BENCH --corner C (tt / ss / ff):
    vref: code 0 at 0.58000 / 0.58000 / 0.58000 VDDQ, code 63 at 0.81625, code 34 at 0.70750;
    steps 4.500 / 4.275 / 4.725 mV, largest step error 0.029 / 0.015 / 0.0018 % of a step, level
    error at most 0.0007 step (at ff 105 C, the crossed point ff_hot, 0.016 % and 0.0007 step);
    string 8.9 / 7.3 / 10.9 uA (10.6 / 8.3 / 13.7 uW); output 46 / 56 / 36 kohm at code 34
    (runs tg_vref_C and tg_vref_ff_hot on commit d25efeb).
    With mismatch (--samples 3, tt, on the cell before commit d25efeb): step error up to 8.3 %,
    level error up to 0.24 step.
    vref_settle, to 1/4 step: 33 -> 34 in 1.22 / 1.61 / 0.92 us, 63 -> 0 in 2.96 / 4.00 / 2.09 us,
    34 -> 0 in 2.64 / 3.56 / 1.90 us; at ss -40 C 1.65, 3.70 and 3.28 us (runs tg_vs_C, tg_vs_cold;
    before commit d25efeb 63 -> 0 took 4.9 / 6.7 / 3.4 us and found no time within 11 us there).
    vref_kick: ripple 2.36 / 2.10 / 2.67 mV peak to peak, din within 0.1 uV of vref when the
    slicers sample (runs tg_vk_C; the cell before it 2.36 / 2.10 / 2.67 mV on the same decks).

### rdac6

    rdac6: the slicer's 6-bit threshold DAC, a voltage-mode R-2R ladder between vhi and vlo.
    out = vlo + (vhi - vlo) x code / 64, code = c5..c0 (c5 MSB), code bits at logic levels 0 / vdd.
    vhi and vlo come from dacref: vref + 32.5 LSB and vref - 31.5 LSB (LSB 5.86 mV), vref about
    0.70 to 0.98 V, so vlo is at least 0.49 V and vhi at most 1.17 V.
    Budget (architecture, R10): DNL at most 1% of an LSB without mismatch at every corner; switch
    resistance matched between legs; decap at out against the comparator's kickback.

    Ladder: nodes n0 (LSB end) to n5 = out. Leg k is 2R from nk to a switch node sk that a pair of
    equal transmission gates connects to vhi (ck = 1) or to vlo (ck = 0); the terminating leg (2R
    from n0) goes to vlo through an always-on copy of the same pair. R between nk and nk+1.
    Unit R, about 1 Mohm: a leg's gate resistance (0.12 to 1.0 kohm over levels and corners) must be
    about 1e-4 of the 2 Mohm leg, both its mean (it unbalances 2R against R) and its difference
    between the vhi and vlo ends (it changes with the code); at 100 kohm the ladder missed the
    DNL budget by 20x (docs/notes/rdac6-switch-resistance.md).
    Every unit is built from one base cell, res_high_po w = 0.35 l = 1000 (about 0.72 kohm head and
    997 kohm body, 350 um2, 0.11% mismatch sigma), so all units have the same head-to-body ratio and
    the ratios hold over temperature. The units that set the large steps are n x n arrays of the base
    cell (n strings of n in series: still R, sigma / n); the sensitivity of the largest step to a
    resistor halves from the MSB leg down, and the array sizes follow it:
    MSB leg (c5) 4 x 4 per unit, c4 leg and the R from n4 to out 3 x 3, c3 leg and the R from n3
    to n4 2 x 2, the rest single cells: 82 base cells, 28,700 um2 of resistor. With it the largest
    step stays at or below 6.0 mV over 20 mismatch samples at tt (docs/notes/rdac6-mismatch-step.md).
    The ladder draws at most 0.35 uA from vhi (2.8 uA for eight ladders on one dacref).
    Caps at out: a 72 fF MIM (6 um square) on out itself, and the 0.5 pF MIM decap (15.8 um
    square) behind 1.5 kohm of res_high_po (1.41 x 5.2 um, 1.48 kohm at tt). The comparator's
    kickback reaches both of its inputs: din through a low impedance, th through this node; a large
    cap on out holds th still while din moves and shifts the trip point (2 pF: up to 7.2 mV at code
    62, tt; 0.5 pF: -2.3 to +3.1 mV; no decap: beyond 10 mV; docs/notes/strongarm-kickback.md). With
    the 0.5 pF on out itself, din fell three to four times as far as th while the comparator
    integrated, and rising code-62 decisions of the loop bench came late or never at ff, 105 C
    (docs/notes/loop-never-rising.md). On 72 fF th falls with din through the integration, and the
    resistor passes the charge on into the 0.5 pF within about 150 ps, which holds the level
    between decisions. With din on a stiff source th now falls further than din: one slicer with
    din on 100 ohm trips 4.0 to 5.8 mV low at tt over codes 1 to 62 (2.7 to 4.0 at ss, 4.8 to 7.3 at
    ff; slicer_decision, runs fix_sd_C), against -2.6 to +3.4 mV with the 0.5 pF on out (runs
    pre_sd_C); the trim takes the common part out. Loop bench at ss: 650 ps, 0 failures (run fix_loop_ss; 649 ps in the CI
    run of commit 8236f9e). With R = 1 Mohm and the ladder's own poly capacitance the output
    settles to 0.1 LSB in 4.10 us (tt; 5.73 us ss, 2.82 us ff; runs fix_rdac6_C; 4.0 / 5.6 / 2.8 us
    with the 0.5 pF on out) after the code 31 to 32 change (rdac6 bench), and to 1/4 LSB in
    7.51 / 10.28 / 5.24 us (tt / ss / ff; runs fix_settle_C; 7.11 / 9.75 / 4.96 us before) after
    a full-scale or bisection change (settle bench); the training logic waits 16 us after a code
    change.

### muxtree

    muxtree: one phase's 8:1 selection tree, its decision latch and the retiming of its selects.

    y7..y0  the crossbar's outputs, y_h the verdict of the slicer assigned to history
    h = 4 d[n-1] + 2 d[n-2] + d[n-3]
    8:4 by dm3:  w_j = dm3 ? y[2j+1] : y[2j]
    4:2 by dm2:  u_i = dm2 ? w[2i+1] : w[2i]
    2:1 by dm1:  o   = dm1 ? u1 : u0          dm1 is the other phase's q (its port)
    decision latch (R5): q follows o while clk is high (this phase's slicers evaluate) and
    holds while clk is low (the other phase's slicers evaluate), so the two phases'
    2:1 stages never form a clockless latch.
    dm2 = q through a latch open while clk is low: this phase's previous decision, d[n-2],
    held through the evaluation.
    dm3 = dm1 through a falling-edge flip-flop (master open while clk is high, slave while clk
    is low): the other phase's earlier decision, d[n-3], held through the evaluation.

    Budget at ss: 8:4 60 ps, 4:2 60 ps, 2:1 70 ps, decision latch 60 ps, wire 30 ps, 280 ps from y
    to q (with the slicer's 310 ps and the crossbar's 70 ps, 660 ps to 50 %, against 750).
    q drives the other phase's dm1 (its select gates and its dm3 flip-flop), this phase's dm2
    latch, a demux4 d input and about 20 fF of wire: about 35 fF.
    Load on dm1: four NAND4 inputs and an inverter, about 6 fF (estimated). Load on each y: one
    transmission gate (diffusion, and its channel while selected).

    Circuit. All three selects are still long before the data come: dm2 and dm3 are held from
    before the clock edge, and dm1 (the other phase's decision, settled some 160 ps before this
    phase's edge at ss) is held by the other phase's decision latch while this phase's clock is
    high; the data come about 400 ps after the edge. So the three levels of the tree and the
    decision latch are one level of transmission gates: for each history h, g_h = clk and
    (4 dm1 + 2 dm2 + dm3 = h), made by a NAND4 and an inverter ahead of the data, joins y_h to xo
    while clk is high. While clk is low every gate is off and a clocked keeper holds xo: that is
    the decision latch, transparent while clk is high and opaque while it is low (R5). Two
    inverters make q from xo. On the data path (s -> q, with the crossbar: its shared input
    inverter, a transmission gate on a[2h] and a tristate inverter onto y) there are then four
    inverting stages and two levels of transmission gates: the crossbar must give y = s and
    isolate the slicer, the tree must drive q.
    The data-path n devices are low-threshold (nfet_01v8_lvt), for the drive at ss.
    Closing: every g_h takes clk, so once clk is low no select can open a gate, whatever dm1,
    dm2 and dm3 do next; the gate that is still closing (for about 90 ps after the falling clock
    at ff, read from loop_design's waveforms) passes no change, since the selected y moves only
    after this phase's next rising edge.
    Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
    shared by its two devices (half counted on each).


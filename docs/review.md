# Design review: the faults found in the plan, and what covers each

The plan's review (the design review of the architecture plan, R1 to R12) found twelve faults;
each is fixed in the architecture and each needs a test or run that would fail if it came back.
This table names that test or run in the project, its latest result, or "not built yet" with the
part of the work that will cover it. A second review of the plan added four cases (S1 to S4,
below the table). Results name the run that made them; a result not yet run says so.

| | fault | what covers it here | latest result |
|---|---|---|---|
| R1 | Training can't start (closed eye without DFE) | the host's preset DFE (kind 1 request, model/host/preset.txt) before the coarse sweep; `prbs_chk`'s flywheel, seeded from 7 bits and locked on an error fraction with ones and zeros seen, hands the bits sent and their history to the scan and the centring (rtl/prbs_chk.sv, its unit bench tb/unit/prbs_chk_tb.sv); the logic bench's clean case trains from that start on the model (tb/logic_bench.cpp, benches/logic.sh) | clean case: `done`, no error in 100 us on any of 8 bits after training (logic bench, run named in README.md) |
| R2 | No outcome after a time-out | one flag a step and a time-out a step in `seq` (rtl/seq.sv, its unit bench tb/unit/tb_seq.sv); the logic bench's cases: offset beyond the DAC (cal_fail), an inverted PRBS (lock_fail), a stuck-at-0 bit (lock_fail), each in its own step, with no done and within its steps' time-outs; the planted fault `logic_lock_without_ones` | every case ends in its flag (logic bench, run named in README.md) |
| R3 | Thresholds fitted at the wrong delay | in part: `seq` keeps the middle of the locking run, scans and places again after the centring, and centres again if the code moved more than 2 codes (rtl/seq.sv, tb_seq); the training trace of the logic bench's clean case shows the second scan and placement after the centring (docs/training_tt.png, `make plots`). Not built yet: `lane.eye_height_mv` at ss on trained codes (next landing of part 2) | trace in docs/training_tt.png |
| R4 | The margin figure ignored the centring | `link.margin_ui`: twice the smaller side of the trained point, with the window and both sides printed (benches/link.sh, model/src/link/margin.cpp); the model's test with an off-centre point (`link_margin_counts_the_smaller_side_twice`) | `timing_margin` at tt, ss, ff: see README.md |
| R5 | Clockless latch between the two 2:1 stages | the decision latch in `cells/muxtree.spice`; the lane's stimulus ends in 32 alternating bits after two PRBS7 periods (`benches/lane.sh`), counted by `lane.bit_errors` at every corner; the `loop` bench (`benches/blocks/loop_slicers.sp`): real slicers, an alternating pattern with split candidates through the decision latch, rows `critical_loop` and `loop_failures`; `loop_design` with ideal slicer outputs and its run without the latch (`docs/notes/muxtree-decision-latch.md`) | loop at ss: 0 failed decisions, 651 ps (critical_loop, at most 750; CI run of commit d8b51ca); lane: 0 bit errors at tt (CI run of commit d8b51ca); the lane at ff did not run (its operating point failed) and at ss did not finish: `lane:spec:bit_errors` on signoff/pending; 0 at tt, ss and ff in the CI run of commit 8c009fc |
| R6 | The logic ran on the strobe it trains | `dly_line`'s en gates its input and `clkgen`'s rst_b re-aligns the divider (their design benches); `dqs_rx` hysteresis; the free-running `ctl_clk`, the async FIFO, the strobe-alive counter and `dqs_fail`; the logic bench's cases with no strobe and with the strobe stopping in the coarse sweep; the bandgap's start-up on a supply ramp from 0 V in 10 us and in 1 ms at ss and ff, each at -40 and 105 C (`benches/blocks/bgr_ramp.sp`, rows `bgr_startup`, `bgr_startup_slow`), with the planted fault `bgr_no_startup` | both strobe cases end in dqs_fail (logic bench); bandgap start-up start on a 10 us ramp in 12.4 to 20.6 us and on a 1 ms ramp in 720 to 838 us, at ss and ff, each at -40 and 105 C (CI run of commit d8b51ca) |
| R7 | Thresholds beyond the DAC's reach | vref trainable (`cells/vref.spice`) and centred first, and moved to the fitted eye's middle at the placement (docs/notes/vref-window-clipped.md); the scan marks clouds at code 0 or 63 out of reach (rtl/scan.sv); the host fits to the clouds in reach, maps by offset, checks 0..63 and refuses with place_fail (model/host, its cases in tests/cases/host: clipped clouds, overflowing mapped codes). Not built yet: the lane at ff on trained codes (next landing of part 2) | host tests pass (`make test`) |
| R8 | Slicer timed at one common mode | the strongarm bench finds the trip at the common modes 0.60 to 1.14 V in the lane's impedances (V6) and times a 20 mV input; the `loop` bench at threshold codes 1 and 62 about the eye's middle; the offset bench's residual at codes 1, 31 and 62 in CI, 20 samples at tt, ss and ff; `make sweep-pvt` (sweep/run.sh): every leaf block's design bench (vref, dqs_rx, clkgen, srlatch, xbar_design, rdac6, loop_design, demux4_design, strongarm, dly_line) and frontend, bgr, bgr_ramp, settle, dac, offset, delay, loop and link at the twelve crossed points, recorded in sweep/runs/ with sweep/results.md; CI runs tt, ss and ff | the sweep on the merged cells (records of commits 376a8a5 and 79cabab, sweep/results.md): loop 354 to 739 ps with 0 failed decisions and the link 0.3721 to 0.4018 UI with six trainings of six at every point; the offset residual 4.25 to 8.09 mV but 12.361 mV at ff_hot_lowv_vqhi (`offset-crossing-hot`); the comparator's trip moves 7.40 to 27.04 mV (`lane:spec:slicer_trip_cm`), and at ss -40 C its 20 mV decision at 0.60 V comes after the bench's read (`strongarm-trip-cold`); the bias outputs at the cold and hot points (`bgr-ibias-crossings`); every other row and block budget met |
| R9 | Phase error missing from the margin | the `delay` bench measures every one of the 128 codes from the DQS pins to clk0 and clk1 and prints the phase error at each (row `dqs_phase_error` at ss and ff, 37 ps); the link model samples phase 1 on its own measured clock and displaces it by 3 sigma of the measured spread in `link.margin_ui` | `delay` in CI (one transient stepping all 128 codes, each measured): step 25.0 ps at ss, range 1607.0 ps at ff, phase error at most 2.5 ps (ss) and 4.0 ps (ff); `timing_margin` 0.383, 0.366, 0.383 UI at tt, ss, ff (CI run of commit 3e799e2) |
| R10 | DAC window spent by the bandgap | the `dac` bench (`benches/dac.sh`): bgr, vref, dacref in transistors and the eight ladders, all 64 codes, printing range, step, full scale, centring and DNL at each corner; rows `dac_range`, `dac_step` and S2's two mismatch rows; the planted ladder slip `dac_msb_array_string`; `benches/dac_split.py` splits each sample's miss into the bandgap's, dacref's and the ladder's parts | see README.md for the CI run; by hand, 20 samples at tt after dacref's amplifiers and the bandgap's mirror and pair were resized: step 5.874 to 5.981 mV, range 182.15 to 186.39 mV, both S2 rows met (docs/notes/dac-mismatch-attempts.md); full scale -1.21 to +1.05% and DNL up to 2.11% still outside the split (pending rows `dacref-mismatch`, `dac-dnl-mismatch`) |
| R11 | One bias counted by two blocks | `bgr` in transistors with two outputs, `ibias_dac` and `ibias_dqs`, each into its consumer's diode; the bgr bench prints both (rows `bgr_ibias_min`, `bgr_ibias_max`) | 10.01, 10.82 and 9.18 uA at tt, ss and ff, vbg -0.39 to +0.00% (CI run of commit 8b9f657); 6.82 to 6.98 uA and 14.34 to 14.71 uA at the cold and hot crossed points (sweep records of commit 376a8a5; out of reach without a trim, pending row `bgr-ibias-crossings`, docs/notes/bgr-ibias-spread.md) |
| R12 | Stale measures hide the worst case | every code loop starts each result at a sentinel and fails naming the code: the characterisation's tables (`chosel tables`, `deltab`), the dac bench (each of the 64 codes), the delay bench (each of the 128 codes, `DELAY MISS`), phase_mm, the loop bench (named misses), the offset bench (a slicer whose trip lies beyond the search is reported at the search's end with a line naming it; an unread decision or a missing figure fails the run; benches/offset.sh); results go to their own files, apart from ngspice's notes, which every command bench keeps in NAME.err (benches/lib.sh: a gmin-stepping note split a DACTAB line at ss, and a pause's note landed in an offset figure's line) | every characterisation table filled in the link runs at tt, ss and ff of the CI run of commit d8b51ca (the lane at ff failed at its operating point before any measure); model tests pass (`make test`) |

## Second review (cases S1 to S4)

Four cases came from a second reading of the plan and the specification, with nothing
simulated. Each is kept here in the project's words, with what was run and where it stands.

**S1. The threshold scan cannot separate h0 from h1.** With a swing of about +-351 mV about vref
and h0 near 208 mV, the clouds whose bit equals the bit before (d[n] = d[n-1]) sit at h0 + h1 -
h2 - h3 or more from vref, beyond the DAC's reach of about 185 mV whenever h1 exceeds about
60 mV; every cloud in reach then has d[n] opposite to d[n-1], and a least-squares fit sees only
h0 - h1. Two pulse responses with the same h0 - h1 fit equally well, yet need thresholds
tens of mV apart, and enough clouds stay in reach for a count of clouds not to raise
`scan_fail`. The rule for the scan and the host, when built: repeat the scan with vref moved
towards each end of its range so that the clouds with d[n] = d[n-1] come into reach, correct
their levels for the shift, and raise `scan_fail` unless the fit has full rank (h0..h3 each
determined). Status: built. The scan rescans the clouds clipped at code 63 or 0 with vref at
SCANLIM's highest or lowest code (rtl/scan.sv, its unit bench tb_scan), the host corrects their
levels for the shift and refuses a fit of less than full rank with scan_fail
(`fit_s1_clipped` and `fit_s1_rescan` in tests/cases/host); SCANLIM comes from the tables and the
slicer's tested common mode (`host::scan_limits`). In the logic bench's clean case every phase
of every bit fitted h0..h3 from 9 to 11 clouds in reach, among them clouds with d[n] = d[n-1]
brought in by the rescan at the lowest vref code.
The lane's pulse response at tt gives this channel's own figures (codes.txt of the lane run).

**S2. DAC range and step are judged without mismatch.** The locked rows `dac_range` and
`dac_step` have no samples, so a bench would see perfectly matched ladders: an MSB leg 0.2% off
moves the code 31 to 32 step by about 0.064 LSB, from 5.86 to 6.23 mV, past 6 mV; a 3 mV buffer
offset at the -1% full scale leaves 179.7 mV of reach. The project's own configuration holds
the case as two rows with fixed-seed mismatch samples, `dac_step_mismatch` and
`dac_range_mismatch` in `signoff/lane.toml`, which the dac bench serves (benches/dac.sh, with bgr
and dacref in transistors). Status: built. The first 20 samples missed both rows (step up to 6.046
mV from the bandgap's vbg and dacref's difference amplifiers, range down to 177.45 mV from
dacref's offsets); with dacref's amplifiers resized (pairs 80/8, mirrors 16/16, tails 4 uA) and the
bandgap's mirror and pair enlarged (32/8, 128/4), the same 20 samples give step 5.874 to 5.981 mV
and range 182.15 to 186.39 mV (by hand; docs/notes/dac-mismatch-attempts.md), and the CI run gives
the rows' figures (README.md).

**S3. The timing margin omits the delay step's centring error, and the bench tries one
DQ-DQS phase.** At ss a 30 ps step leaves the nearest code up to 15 ps off centre, and the
middle of an even run of passing codes up to a step off; the margin is twice the smaller side,
so the error costs double: from the budget's 0.50 UI eye, 188 ps less 30 is 0.19 UI, below 0.22.
The rule for the link bench and the budget, when built: the timing budget carries a centring
error of one step, and `link.margin_ui` is the worst result after training at several DQ-DQS
arrival phases spread over one delay step (not one fixed phase a corner). Status: built. The
link bench trains at three arrival phases, 0, 1/3 and 2/3 of the delay table's median step,
each with phase 1 displaced both ways (six trainings), and `link.margin_ui` is the worst
(benches/link.sh, `chosel_link margin`); the centring takes the middle of the passing run, so
its error of up to a step is in the margin, counted twice on the smaller side.

**S4. No settling time is agreed between the training logic and the references.** vref, the
threshold DACs and calsw settle through high resistances into decoupling (vref's string about
50 kohm into 12.7 pF, each ladder 1 Mohm into 0.5 pF and its own poly), yet nothing bounded the
settling, and no bench stepped a code and then read a decision: a bisection step read a few
words after the change would take the wrong branch without a flag. Run: the `settle` bench
(`benches/blocks/settle.sp`, `signoff sim signoff/lane.toml settle --corner C`) steps each code
and measures the time until the threshold stays within 1/4 LSB: threshold DAC (full scale and
the first bisection steps) 7.2 / 9.9 / 5.0 us, a threshold through a full vref step (dacref and
rdac6 riding on vref) 7.6 / 10.3 / 5.3 us, din and vref after calibration starts 0.47 / 0.51 /
0.40 us (tt / ss / ff, dacref still behavioural; CI run of commit 4c9b6db). The rule for the logic and the model: after
every change of a threshold code, the vref code or cal, the logic waits 16 us, counted on
`ctl_clk`, before it counts words; the model holds the old threshold and moves it with the
settling of these runs; the rows `settle_dac`, `settle_vref_dac` and `settle_cal` of
`signoff/lane.toml` hold the circuits to the 16 us at every corner. Status: built. `regs` holds
`settled` low for 16 us (1600 cycles of `ctl_clk`) after any write of a VREF, DAC or CALSW
register, and the training counts no decision until it is over (rtl/regs.sv, its unit bench
tb/unit/regs_tb.sv); the link model moves each threshold with first-order settling from the
value it had (model/src/link, `link_settling_follows_its_time_constants`), with the time
constants of the settle bench at tt in the logic bench's channel.

## Reviews of the first lane (L1 to L8) and of the changed plan (M1 to M5)

| | fault | what covers it here | latest result |
|---|---|---|---|
| L1 | Codes from an oracle | the lane bench trains on the model of its own corner's characterisation (the Verilated rx_byte and the host, `chosel_link codes`) and runs the transistor lane on DQ bit 0's trained codes; bench.log names them (benches/lane.sh); the link bench trains the same way (benches/link.sh) | `lane` at tt, ss, ff on trained codes: see README.md |
| L2 | Ideal sources inside the IP | `cells/bgr.spice` (a bandgap on the kit's pnp_05v5, current-sensing start-up, two 10 uA outputs) and `cells/dacref.spice` (buffers of vbg and vref, two difference amplifiers) in transistors, in every bench and the lane; the bgr ramp bench | in every bench and the lane: the lane on them 0 bit errors at tt, ss and ff, eye 308.4 mV and 0.794 UI at ss, 6.49 pJ at tt (CI run of commit 71b3e8a), the windows holding the references at their own operating point (docs/notes/dacref-dc-sweep.md) |
| L3 | The comparator is not a StrongARM | two more StrongARM attempts at the 30 fF limit (`benches/blocks/strongarm_attempts/`, their benches `strongarm_nwide`, `strongarm_pmos`; docs/notes/strongarm-attempts.md): 408.8 and 386.8 ps at ss against 270; the double-tail stays | pending row `strongarm-topology` with the three attempts |
| L4 | The selection tree is not the one named | a third attempt at the tree as named (docs/notes/muxtree-named-tree.md): 784 ps in loop_design at ss against the merged level's 701; the merged level stays | pending row `muxtree-structure` with the three attempts |
| L5 | Phase error under mismatch | the `phase_mm` bench, 20 samples at tt, ss and ff, row `phase_error_sigma` (50 ps); `link.margin_ui` is the worse of phase 1 displaced by +150 and -150 ps beyond its table's nominal | phase_mm sigma 24.6, 36.5, 19.5 ps at tt, ss, ff (CI run of commit d8b51ca); `timing_margin` 0.385, 0.355, 0.381 UI |
| L6 | Figures computed in awk | the tables, the delay table's composition, the pulse difference and the energy per bit are `chosel tables`, `deltab`, `pulsediff` and `energy` (model/src/measure.cpp), each with a known answer, a swapped edge or sign and garbled inputs in model/tests/test_measure.cpp; their output equals the awk's on a tt run's files | model tests pass (`make test`) |
| L7 | Lane windows save every node | the lane, pulse and delay decks `.save` only the vectors that are read; bench.log gives each lane window's peak memory, analysis time (ngspice's rusage, wall time), time points and Newton iterations | two windows at tt, 1,646 MB each at its peak (CI run of commit 71b3e8a; docs/notes/lane-solver-options.md) |
| L8 | CI time | the README's table of each bench's CPU time from the last CI run; `.ci/run` timed on a fresh clone under `/usr/bin/time -v`; the lane as two windows with the trapezoidal rule and 50 ps; every row in CI since V1 (the offset bench and lane133 included) | CI run of commit b57367a: 49.9 minutes of wall time, 342.4 CPU-minutes of user time on an 8-core AMD EPYC, within the 75 minutes of the architecture's CI time; the aim of 30 minutes not met (pending rows `ci-time`, `lane-cpu`) |
| M1 | The phase error eats the half-rate deadline | each demux4 re-times clk150 on the falling edge of its own phase's clock and shifts on that clock (phase 1 on clk1), held by `demux4_design` at both clk150 positions with the phase error displaced +-81 ps; `deser16`'s order 0 reads phase 1's word a DQS cycle older (its unit bench builds words as the demux4 do); the `loop` bench with clk1 displaced +-81 ps | demux4_design: 0 failures at tt, ss and ff (by hand); lane: 0 bit errors at tt (CI run of commit d8b51ca); the lane at ff did not run (its operating point failed) and at ss did not finish: `lane:spec:bit_errors` on signoff/pending; 0 at tt, ss and ff in the CI run of commit 8c009fc |
| M2 | A 30 fF StrongARM may still miss the loop | the strongarm bench at ss judges each attempt first (L3); the double-tail takes 279.9 ps to q at 0.61 V at ss, against 270 | pending rows `strongarm-topology`, `slicer-tq` |
| M3 | CI does not fit | the offset bench: the references held at their own operating point (.ic), a steered search of the trips on the shared din, one charge tolerance at every corner (docs/notes/offset-bench-cut3.md); in CI as it stands since V1, 60 runs; the lane's two windows; the margin fault aims at `timing_margin_tt`; the README's CPU table | CI run of commit b57367a: the offset bench 27.0, 28.4 and 45.3 CPU-minutes for its 20 runs at tt, ss and ff; the whole run 49.9 minutes |
| M4 | The timing budget under-counts its new terms | `link.margin_ui` counts RJ, DJ, the skew spread, the phase error with 3 sigma of its spread and the trained point's smaller side, the worst of three arrival phases; the window and both sides are printed (benches/link.sh) | `timing_margin`: see README.md |
| M5 | Calibration sees another din than operation | calsw's shunt is 80/0.7 um, 67 to 92 ohm at ss (frontend bench); the offset bench measures the residual as in operation, through the pad, ODT and series gate with cal off, the eight slicers on one din (a front end for each slicer read 3 mV less at code 1 at tt without mismatch: docs/notes/offset-bench-own-front-ends.md) | residual over 20 samples, by hand (`offset_design`, commit 473e65e): 8.31 to 13.80 mV at tt (9 of 20 over 12 mV), 8.85 to 16 mV at ss (11 of 20 over), 9.80 to 15.89 mV at ff (16 of 20 over); signoff/pending |

## Review of the trained lane (T1 to T9) and of its changed plan (U1 to U5)

Each finding with what covers it so far; the rows not covered yet name the pending row that
holds the miss, or say that nothing covers them yet.

| | fault | what covers it here | latest result |
|---|---|---|---|
| T1 | The comparator stops deciding inside the specified range | the never-rising decisions root-caused (din's kick by four comparators against each threshold node's by one; docs/notes/loop-never-rising.md) and mended (commit 45ebacd: rdac6's out on its own 72 fF with the 0.5 pF behind 1.5 kohm, the latch NMOS 2 um); loop rows at ss -40 C (`critical_loop_cold`, `loop_failures_cold`) and ff 105 C (`critical_loop_hot`, `loop_failures_hot`) in CI beside the locked ss rows, with codes 1 and 62 about the eye's middle (U1): ss 642 ps, ff 105 C 386 ps, tt 474 ps, each with 0 failed decisions; ss -40 C 886 ps with 26 failed decisions (runs build/m_loop_ss, m_loop_ffhot, m_loop_tt; docs/notes/loop-vref-eye-middle.md), then, with the termination cold mended (commit e7065ba) and the bench's thresholds checked at its operating point (design review V5, commit 6dd3551): ss 641 ps, ss -40 C 740 ps, ff 105 C 385 ps, ff -40 C 352 ps, each with 0 failed decisions (runs build/loop_ss, build/loop_ff; docs/notes/loop-op-thresholds.md); `make sweep-pvt` runs the loop bench and the strongarm bench at the twelve crossed points (sweep/results.md) | rows met at ss -40 C and ff 105 C; the loop at the twelve points 354 to 739 ps with 0 failed decisions (sweep records of commit 79cabab); the strongarm bench at ss -40 C decides 20 mV at 0.60 V right but after its read, 568 ps to half VDD (pending `strongarm-trip-cold`, docs/notes/strongarm-trip-cold.md, four recorded attempts) |
| T2 | The crossbar took the comparator's time | the loop bench prints `xbar_ps`; the crossbar's data path resized by four sizings on the loop bench at ss (docs/notes/xbar-widths.md): 152 ps at ss against 170, no failed decision; a one-level crossbar, each gate on only for its history's slicer, 110 ps at ss (312 MOS against 168), not kept since a lane window took 28% more CPU (docs/notes/xbar-one-hot.md); on today's cells 153 ps at ss (run build/m_loop_ss) | pending row `xbar-delay` |
| T3 | The trim does not hold where the slicer decides | the offset bench in CI at codes 1, 31 and 62 about the eye's middle, the trim at the middle of its interval (U3), 20 samples at tt, ss and ff (rows `offset_residual`, `offset_before_trim`) | CI run of commit b57367a: residual 6.48 to 11.11 mV at tt, 5.20 to 8.86 mV at ss, 7.15 to 11.38 mV at ff, none over 12 mV; before trim 6.31 to 23.53 mV |
| T4 | The termination collapses cold | the ODT's legs as three short res_high_po in series a branch and a standard-vt and a low-vt enable PMOS in parallel (docs/notes/odt-switch-cold.md); rows `odt_termination` (40 to 57 ohm at 0.85 V, tt, ss, ff) and `odt_termination_cold` (ss at -40 C); the frontend and link benches in `make sweep-pvt` | CI run of commit b57367a: 48.3, 56.0 and 41.1 ohm at tt, ss and ff, 55.8 ohm at ss -40 C (was 73.7); the sweep: 41.0 to 56.1 ohm at the twelve crossed points, the link at ss_cold six trainings of six done, 0.3845 UI (was scan_fail; sweep/results.md, commit 74c8b50) |
| T5 | Training fails on an open eye with a smaller swing | the coarse sweep runs again with every bit's vref at code 18, then code 50 (a quarter of its range below and above the reset code 34), before `lock_fail` (rtl/seq.sv; the `tb_seq` retry cases); the logic bench's case `halfswing` on tests/cases/logic/tt_half, the tt channel at half its swing (generated by tests/cases/logic/make_half.sh) | `halfswing` ends in `done` at the retry below in 11.714 ms with 0 errors in 100 us of traffic; before the retry it ended in `lock_fail` at step 3; logic bench 0 failures in 85 checks (run build/sim_logic, commit 241d8b8; docs/notes/lock-retry-smaller-swing.md) |
| T6 | CI has no room for the offset bench | the offset bench in CI as it stands (V1); the lane as two windows with the trapezoidal rule, 50 ps and `itl1=300` (docs/notes/lane-solver-options.md); `.ci/run` timed under `/usr/bin/time -v` on a fresh clone; the README's CPU table | CI run of commit b57367a: 49.9 minutes, 342.4 CPU-minutes, every row in it; lanes 31.6, 29.5 and 40.8 CPU-minutes at tt, ss and ff (pending `lane-cpu`, `ci-time`) |
| T7 | References out of their time and range at the crossings | `make sweep-pvt` records; the settle bench with each dacref on a bandgap of its own, as rx_lane wires it; vref's tap mux with transmission gates at the low taps (docs/notes/settle-vref-cold.md) and the project row `settle_vref_dac_cold` (ss at -40 C) in CI; the bandgap's Q1 branch at two units (docs/notes/bgr-vbg-hot.md); the bias outputs' spread analysed (docs/notes/bgr-ibias-spread.md) | settle_vref_dac 9.48 us at ss -40 C (was 25.98) and 5.68 to 10.26 us at the twelve points; vbg -0.810% at sf_hot (was -1.006%) and -0.81 to +0.61% at the twelve points (sweep records of commit 376a8a5); the bias outputs 6.82 to 14.71 uA at the crossings, out of reach without a trim (pending row `bgr-ibias-crossings`) |
| T8 | Figures in netlists and headers go stale | reading: every cell opens with a title line and a pointer to docs/blocks.md ("Design notes of the cells"), where the descriptions, budgets and figures moved from the cells' heads (commits e0e433a and 3b0204f); the reasons for sizes stay beside the devices; the heads of the rtl modules, read one by one, describe behaviour with no figures; the dac bench's CPU figures moved from its head to its note; the other benches' heads describe their method, with the measured reasons for its choices (time steps, windows) beside them | the design notes in docs/blocks.md partly repeat the blocks' sections (pending `blocks-md-repeats`) |
| T9 | The README's results come late | the README gives what the IP is, its block diagram and its results table in that order | reading |
| U1 | The comparator is tested about the reset vref, the lane decides about the trained one | the loop and offset benches set vref's code at run time by the eye's middle at DC (din's two static levels, the DRAM driver's 34 ohm and the channel's DC resistance through the front end at the corner; benches/blocks/channel_dc.py), two codes over the trained lane at tt and ss (42 and 37 against 40 and 35; docs/notes/loop-vref-eye-middle.md); the strongarm bench finds the trip from 0.60 to 1.10 V; the comparator decides at 1.131 V at ff 105 C (code 62, 0 failures) but not at 0.573 V at ss -40 C (vref code 21, the termination cold); with the termination mended (commit e7065ba) the rule gives code 37 at ss -40 C, code 1 at 0.641 V: 740 ps and 0 failures, and at ff 105 C code 46, code 62 at 1.127 V: 385 ps and 0 failures (runs build/loop_ss, build/loop_ff on commit 6dd3551, docs/notes/loop-op-thresholds.md) | met: `critical_loop_cold`, `loop_failures_cold`, `critical_loop_hot`, `loop_failures_hot` (by hand; CI not rerun) |
| U2 | A trim taken at the slicer's common mode cannot reach the outer slicers | the strongarm bench finds the trip at 0.60 to 1.14 V with din and the threshold behind their lane impedances (V6) and prints `trip_move_mv`; row `slicer_trip_cm` (at most 4 mV, tt, ss and ff); the offset rows judge the trim where the slicers decide | CI run of commit b57367a: 12.50, 13.03 and 11.01 mV at tt, ss and ff, missed (pending `lane:spec:slicer_trip_cm`; docs/notes/strongarm-trip-lane.md: the neighbours' kick on the shared din grows with the common mode); the offset rows met (T3) |
| U3 | A nearer-code rule by counting cannot decide without noise | the offset is taken at the middle of the interval that the calibration's search ends in, half an LSB above the code found, in the host's mapping (model/host/map.cpp) and the offset bench alike; host test case tests/cases/host/trim_half_step.txt (trips 0.2 and 0.8 LSB above a code: each within 0.3 LSB of its mapped threshold, against 0.2 and 0.8 LSB below before); the offset bench without mismatch: 2.58, 1.30 and 6.20 mV at codes 1, 31 and 62 at tt (run trim_off_tt0; docs/notes/offset-trim-middle.md) | `make test` (host tests), the offset rows (T3) |
| U4 | The CI limits could not both hold | the CPU-minute budget replaced by the wall time on the landing machine (V1); as T6 | as T6 |
| U5 | The coarse sweep's retry drives slicers out of their tested range | the host writes the retry preset (host request kind 3, `host::retry_preset`): thresholds moved halfway toward vref, and further until every slicer's level, trim included, lies within the comparator's tested 0.60 to 1.14 V, else `place_fail`; hand-worked host cases tests/cases/host/retry_*.txt; step 3's time-out (5 ms) covers three sweeps and two host requests (`tb_seq`: the third sweep hanging); `halfswing` checks the slicers' level during the retry's sweep | 0.7448 to 0.8092 V at half scale in `halfswing`; the inverted-PRBS and stuck-at-0 cases end in `lock_fail` after three sweeps in 1.931 ms with vref back at code 34 (run build/sim_logic, commit 241d8b8) |

## Review of the comparator's work (V1 to V6)

| | fault | what covers it here | latest result |
|---|---|---|---|
| V1 | A CPU-minute budget kept binding rows out of CI | every row in CI as it stands: the offset bench as `offset` (20 samples at tt, ss and ff) and `lane133`; `.ci/run` timed on a fresh clone with an empty HOME under `/usr/bin/time -v`; the README's wall time, user time, CPU model and CPU table | CI run of commit b57367a: exit 0, SIGNOFF OPEN, 49.9 minutes of wall time and 342.4 CPU-minutes of user time on an 8-core AMD EPYC (family 23, model 49), against 75 minutes; `fast_rate_errors` 0 of 329 bits |
| V2 | The cold loop rows fail for the termination, not the comparator | the termination mended first (T4), rows `odt_termination_cold`; then the loop bench at ss -40 C on it (`critical_loop_cold`, `loop_failures_cold`) | CI run of commit b57367a: 55.8 ohm at ss -40 C; the loop there 740 ps, 0 failed decisions, vref code 37, code 1 at 0.641 V (was 886 ps, 26 failed at code 21) |
| V3 | The residual misses where the DAC reaches past the comparator's range | `offset_residual` in CI at 20 samples a corner; `slicer_trip_cm` over 0.60 to 1.14 V (V6); pending `offset-comparator-range` (code 62 decides near 1.13 V at ff, above the 1.10 V that the comparator was tested to) | CI run of commit b57367a: 0 of 60 samples over 12 mV, ff 7.15 to 11.38 mV (the redesigned termination and one charge tolerance took out the misses: docs/notes/offset-trim-middle.md); the comparator's range stays open |
| V4 | By-hand figures at the crossings may carry the wrong supplies | figures at a crossed point come from `signoff sim sweep/pvt.toml BENCH --corner P` (sweep/run.sh), never from an edited deck; the loop bench's runs at the twelve points repeated on today's cells and committed; sweep/run.sh keeps each run's own figures (commit 65e7931) | sweep/results.md, every bench at the twelve points from `signoff sim` (records of commits 376a8a5 and 79cabab): the loop at every point 354 to 739 ps, 0 failed decisions; the by-hand figures replaced (docs/notes/loop-op-thresholds.md) |
| V5 | A check that stops a run is not held everywhere | the loop bench checks each of its eight thresholds at the transient's operating point against its code's tap about the vref there (more than half a step off: no failure count and no loop figures, the slicer named); drift read 20 ps before each slicer's own clock edge; the 20 mV overdrive's guard from the measured od_src_min (docs/notes/loop-op-thresholds.md); the offset bench no longer takes ngspice's transient operating point, whose state stopped a sample at its same-sample check (docs/notes/offset-bench-op-fallback.md) | CI run of commit b57367a: every loop run's thresholds within half a step (the worst 1.45 mV off at ss); the offset bench's 60 samples all measured |
| V6 | The trip-over-common-mode row cannot fail | the strongarm bench drives din through the driver, pad_esd, odt and calsw with the other seven slicers' inputs, and the threshold from the real rdac6 (docs/notes/strongarm-trip-lane.md), and bisects the trip at 0.60 to 1.14 V | CI run of commit b57367a: `slicer_trip_cm` 12.50, 13.03 and 11.01 mV at tt, ss and ff, missed (pending); the offset bench's -8.4 to +0.3 mV over codes 2 to 63 explained there as kickback into unequal impedances |

## Findings outside the reviews

| | finding | what covers it here | latest result |
|---|---|---|---|
| N1 | rx_lane's ports past the 99th (p1a0, cal_b, dqs_en, dly_en) tied to the net vdd float in ngspice-45 | the rx_lane note in docs/blocks.md; the lane bench drives each from its own source | reading |

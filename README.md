# Chosel

Chosel is the read receiver of a memory controller: one DQ bit and its DQS strobe at
1.2 Gb/s, in the style of a DDR read path, on SKY130 (1.8 V core, 1.2 V VDDQ). Its equaliser is a
reduced-slicer partial-response DFE (RS-PRDFE): a loop-unrolled, three-tap DFE, half rate, in
which each phase has four threshold slicers with their own 6-bit R-2R threshold DACs (the
specification names StrongARM comparators; the comparator is a two-stage double-tail after three
StrongARM attempts missed its timing: `strongarm-topology` on `signoff/pending`), and a
static crossbar gives each of the eight three-bit histories one of those four slicers. The
thresholds are placed by the min-max-span dynamic program of "Equalizer Design and Performance
Trade-Offs in ADC-Based Serial Links" (IEEE Transactions on Circuits and Systems I, September
2011), Section III. It is product IP: hand-written ngspice subcircuits on the kit's devices, a
C++ model and measurement program, SystemVerilog logic that trains the receiver with C++ host
code, and (in a later part) a drawn slicer. Its blocks:

```
 bench: DRAM driver 34 ohm, 250 fF -- pkg 40 ohm -- board 18.6 cm -- connector -- board 11.4 cm -- pkg 40 ohm --+
        aggressor DQ A and B (own PRBS15, same clock), far-end crosstalk -26 dB at 600 MHz ---------------------+
 ------------------------------------------------------------------------------------------------------ pad ----+ IP
 dq -- pad_esd --+-- odt (48 ohm to VDDQ, own supply)
                 +-- calsw -- din --+-- slicer x4, phase 0 (clk0) -- xbar -- muxtree -- demux4 -- q0[3:0]
            vref (6-bit) --+        +-- slicer x4, phase 1 (clk1) -- xbar -- muxtree -- demux4 -- q1[3:0]
                                         slicer = strongarm + srlatch + rdac6 (rails vhi, vlo from dacref)
 dqs_t, dqs_c -- pad_esd + odt each -- dqs_rx -- dly_line (7 bit) -- clkgen -- clk0, clk1, clk150
 bgr -- dacref -- vhi, vlo (shared by the eight DACs, riding on vref)
 muxtree: 8:4 by d[n-3], 4:2 by d[n-2], 2:1 by d[n-1] (the other phase's decision), then the
          decision latch, transparent while its own slicers evaluate (R5)
```

The blocks, their ports and budgets are those of the architecture ("Blocks"); each is one file
in `cells/`. The lane's top, `cells/rx_lane.spice`, and `cells/slicer.spice` are the levels above.

## Results

From the CI run of commit 8b9f657 (2026-12-23: exit 0, SIGNOFF OPEN, 39 of 42 items of the rows
met, the planted faults 4 of 4; 33.5 minutes of wall time, 204.9 CPU-minutes of user time, on an
8-core AMD EPYC, family 25 model 1); how the figures were made follows the table.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| `prbs_typical`, `bit_errors` (0) | 0 of 329 bits | 0 of 330 bits | 0 of 329 bits | `lane` |
| `eye_height` (at least 90 mV at ss) | 298.8 mV | 301.7 mV | 292.7 mV | `lane` |
| `eye_width` (at least 0.5 UI at ss) | 0.841 UI | 0.818 UI | 0.845 UI | `lane` |
| `energy` (at most 12 pJ/bit, tt) | 6.52 pJ | 6.17 pJ | 6.84 pJ | `lane` |
| `model_height_error` (at most 20%) | 6.4% | 5.9% | 5.2% | `lane` |
| `model_width_error` (at most 20%) | 1.1% | 0.8% | 1.7% | `lane` |
| `timing_margin` (at least 0.22 UI at 1e-12; `timing_margin_tt` the same at tt) | 0.398 UI | 0.386 UI | 0.392 UI | `link` |
| window, left and right of that margin | 0.433, 0.199, 0.234 UI | 0.424, 0.193, 0.230 UI | 0.423, 0.196, 0.228 UI | `link` |
| `timing_margin_1e15` (at least 0.22 UI, stretch) | 0.374 UI | 0.362 UI | 0.366 UI | `link` |
| `fast_rate_errors` at 1.333 Gb/s (stretch) | 0 of 329 bits (eye 278.7 mV, 0.817 UI, 6.40 pJ) | | | `lane133` |
| `offset_residual` (at most 12 mV, 20 samples a corner) | 6.58 to 10.22 mV, 0 over | 4.83 to 10.00 mV, 0 over | 7.25 to 10.76 mV, 0 over | `offset` |
| `offset_before_trim` (printed, 20 samples a corner) | 9.92 to 25.48 mV | 9.46 to 25.64 mV | 9.95 to 26.53 mV | `offset` |
| `dac_range` (at least 180 mV), `dac_step` (at most 6 mV) | 184.37, 5.894 mV | 183.62, 5.869 mV | 184.11, 5.887 mV | `dac` |
| `dac_range_mismatch`, `dac_step_mismatch` (20 samples, tt; project rows, S2) | 181.74 to 185.80 mV, 5.876 to 5.999 mV: both met | | | `dac` |
| `dqs_delay_range` (at least 520 ps, ff), `dqs_delay_step` (at most 35 ps, ss) | | 25.0 ps | 1606.9 ps | `delay` |
| `dqs_phase_error` (at most 37 ps; project row) | | 2.5 ps | 4.1 ps | `delay` |
| `critical_loop` (at most 750 ps at ss), `loop_failures` (0; project row); codes 1 and 62 about the eye's middle at DC (U1) | | 642 ps, 0 failed, vref code 37 (comparator 292, crossbar 153, tree 209 ps) | | `loop` |
| `critical_loop_cold`, `loop_failures_cold` (ss at -40 C; project rows, T1) | | 739 ps, 0 failed, vref code 37, code 1 at 0.641 V (comparator 430, crossbar 153, tree 210 ps) | | `loop` |
| `critical_loop_hot`, `loop_failures_hot` (ff at 105 C; project rows, T1) | | | 385 ps, 0 failed, vref code 46, code 62 at 1.128 V (comparator 165, crossbar 98, tree 116 ps) | `loop` |
| `odt_termination` (40 to 57 ohm at 0.85 V; project row, T4), `odt_termination_cold` (the same at ss, -40 C) | 48.3 ohm | 56.0 ohm; 55.8 ohm at -40 C | 41.1 ohm | `frontend` |
| `slicer_trip_cm` (the comparator's trip over 0.60 to 1.14 V in the lane's impedances, at most 4 mV; project row, U2, V6) | **12.50 mV** | **13.03 mV** | **11.01 mV** | `strongarm` (signoff/pending) |
| `phase_error_sigma` (at most 50 ps; project row, 20 samples, code 127) | 21.7 ps | 29.9 ps | 19.7 ps | `phase_mm` |
| `bgr_vbg` (within +-1.0%), `bgr_ibias_min`/`max` (9 to 11 uA) | +0.00%, 10.01 uA | -0.39%, 10.82 uA | -0.15%, 9.18 uA | `bgr` |
| `bgr_startup` (at most 50 us), `bgr_startup_slow` (at most 1050 us), at -40 / 105 C | | 30.6 / 26.3 us; 830 / 827 us | 19.6 / 18.5 us; 725 / 777 us | `bgr_ramp` |
| `settle_dac`, `settle_vref_dac`, `settle_cal` (at most 16 us; project rows); `settle_vref_dac_cold` (ss at -40 C; project row, T7) | 7.58, 7.37, 1.53 us | 10.38, 10.12, 1.86 us; 9.48 us at -40 C | 5.32, 5.66, 1.19 us | `settle` |
| `logic_failures` (0) | 0 of 85 checks (no corners) | | | `logic` |
| `channel_loss`, `channel_fext`, `channel_reflection` | 8.04 dB, -26.03 dB, 2.49 UI (no corners) | | | `channel` |

The rows not met are `slicer_trip_cm` (above) and the logic's flow rows (`flow_violations`,
`flow_slack`: the flow script is not built yet); both stand on `signoff/pending`.

The run was `/usr/bin/time -v bash .ci/run` on a fresh clone with an empty HOME; the figures come from
each bench's log in
`build/signoff/lane/spec/BENCH/CORNER/` (`benches/results.py` prints them as tables; the report,
`build/signoff/lane/report.json`, keeps the worst corner's). All blocks are transistors of the
kit, from their schematics (nothing is drawn yet), bgr and dacref included, in the lane too. The
lane runs on the codes that the logic trained on the model of its own corner (L1); each lane run
carries 312 bits (two PRBS7 periods after alignment, then 32 alternating bits) through the
channel, with both aggressors running, as two windows side by side (the trapezoidal rule, a
50 ps step limit; docs/notes/lane-solver-options.md). Its windows hold the references' nodes at
their own operating point through the lane's (benches/lane.sh, docs/notes/dacref-dc-sweep.md).
Figures by hand name their run.

The planted faults (4 of 4 caught, 278 s): the ODT's half legs (`timing_margin_tt`), the logic's
lock without ones (`logic_failures`), the bandgap without start-up (`bgr_startup`) and the DAC's
ladder slip (`dac_step`). The crossed corners (`make sweep-pvt`, outside CI: every leaf block's
design bench (vref, dqs_rx, clkgen, srlatch, xbar_design, rdac6, loop_design, demux4_design,
strongarm, dly_line) and frontend, bgr, bgr_ramp, settle, dac, offset, delay, loop and link at the
twelve crossed points, each run's record in sweep/runs/ and the table in sweep/results.md; all on
the cells of commit 376a8a5, runs on commits 376a8a5 and 79cabab): the loop 354 to 739 ps with no
failed decision, the link 0.3721 to 0.4018 UI with six trainings of six, settle_vref_dac 5.68 to
10.26 us (9.48 at ss_cold, a CI row since vref's tap mux was mended), vbg -0.81 to +0.61%, the
termination 41.0 to 56.1 ohm at every point. Missed there, each on `signoff/pending` with its
figure: the bias outputs at the cold and hot points, 6.82 to 14.71 uA (out of reach without a trim,
`bgr-ibias-crossings`), the offset residual at ff_hot_lowv_vqhi, 12.361 mV without mismatch
(`offset-crossing-hot`), the comparator's trip over common mode at every point (`slicer_trip_cm`),
and at ss -40 C its 20 mV decision at 0.60 V, right but late (`strongarm-trip-cold`).

CPU time of each bench in that run (the `cpu_min` that the command benches print, their shell
and every process they waited for):

| bench | tt | ss | ff | what takes it |
|---|---|---|---|---|
| `lane` | 16.8 min | 13.3 min | 28.7 min | two transistor windows side by side, the characterisation, one training |
| `lane133` | 21.7 min | | | the same at 1.333 Gb/s |
| `offset` | 12.8 min (20 runs) | 12.0 min (20 runs) | 22.6 min (20 runs) | one mismatch sample a run: the references' operating point, the calibration, three searches |
| `link` | 3.6 min | 3.6 min | 5.3 min | the characterisation; six trainings and their margins |
| `dac` | 0.4 min; 7.7 min for the 20 samples | 0.3 min | 4.0 min | three vref codes, each one operating point and a sweep from its node sets |
| `logic` | 0.7 min (no corners) | | | the training cases, the reset test |
| `delay`, `loop`, `strongarm`, `phase_mm`, `frontend`, `channel`, `settle`, `bgr`, `bgr_ramp` | decks, which print no cpu_min: not timed in this run (by hand: delay about 10 min a corner, loop 9 to 11 min a run, three runs in CI (ss, ss at -40 C, ff at 105 C), strongarm about 1 min, phase_mm 0.6 min a sample, settle 1.1 min, frontend a few seconds) | | | |

**Time.** The run took 33.5 minutes of wall time and 204.9 CPU-minutes of user time (12,295 s,
and 211 s of system time; 621% of a core on average; `/usr/bin/time -v`) on this machine, an
8-core AMD EPYC (family 25, model 1, KVM): the sign-off's rows took 1660 s and the faults 278 s
after them; building and the unit tests took the rest. Every row of the specification is in it,
within the architecture's CI budget of 75 minutes of wall time on the machine that lands the work
("CI time"). The CI run before (commit b57367a, 49.9 minutes, 342.4 CPU-minutes) ran on an 8-core
AMD EPYC of family 23, model 49: the lane at ff took 40.8 CPU-minutes there against 28.7 here.
The specification's aim of 30 minutes is not met (`ci-time`); the lane's cost stays on
`signoff/pending` (`lane-cpu`).

![composite eye at tt](docs/eye_tt.png)

![channel loss](docs/channel.png)

## The logic and its training

`rx_byte` (`rtl/`, SystemVerilog, one module a file) covers 8 DQ bits and the byte's DQS delay
code: `deser16` and an asynchronous FIFO carry the words from the strobe's clk150 into a
free-running 100 MHz `ctl_clk`, where `prbs_chk` (a PRBS7 flywheel), `seq`, `cal`, `centre`,
`vtrain`, `scan` and `regs` train the receiver: slicer offset calibration, a preset DFE from the
host, a coarse DQS sweep (run again at vref a quarter of its range below and above, with the
host's preset scaled toward vref, before `lock_fail`: a far end with a smaller swing), vref centring, calibration again, a pattern-conditioned scan of every
ISI cloud (with vref moved for the clouds beyond the DAC's reach), the host's fit of h0..h3 and
placement, DQS centring with the DFE on, then the scan and placement again. Every step has its
own flag and time-out, and `done` comes only on success. The host code (`model/host/`, C++) fits
the taps, places the thresholds by the paper's dynamic program and maps them through the
slicers' offsets. The design, the register map and the training order are in `docs/logic.md`.

The link model (`model/src/link/`) simulates the 8 bits' analog side bit by bit from the lane's
pulse and crosstalk responses, DAC, vref and delay tables, with slicer offsets and noise, RJ,
DJ, per-bit skew, the phase error and the references' settling, and gives the timing margin
from the paper's BER expression (Section II-B). The Verilated `rx_byte` trains around it
(`model/train/`); the logic bench runs that loop in its cases (a clean channel, the same at half its
swing, and the failure cases, each ending in its own flag). A training on the model, DQ bit 0
(`make plots`, the logic bench's clean case on tests/cases/logic/tt):

![training trace](docs/training_tt.png)

## Commands

    make lane     # the whole transistor lane at the typical corner, then its figures as a table
    make logic    # the logic bench: rx_byte trained around the model in its cases, the reset test
    make test     # the tests: the program, host and link model (C++), the channel against its S21,
                  # the RTL's lint (Verilator -Wall), synthesis (Yosys read_slang) and unit benches
    make plots    # the committed PNGs (channel, eye, training trace; needs matplotlib)
    python3 benches/results.py   # the last signoff run's figures, by bench and corner

`make signoff` runs `signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`; `.ci/run` installs what the project uses and runs `make model`, `make test`
and `make signoff`. `make block B=BENCH CORNER=ss` runs one block's design bench.

## Sign-off

The project needs the `signoff` command (this machine's sign-off tool; `signoff help`). It runs
the project's benches at the typical, slow and fast corners and holds each figure to the
specification's limits, which are locked in `signoff/lane.limits.toml`. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the list
of rows not met and of cells, faults and cases not built yet, each with its figure or reason; CI
prints it on every run.

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one block a file (`.subckt` in the architecture's port order); `slicer` and `rx_lane` are the levels above |
| `benches/` | `lane.sh` (the `lane` and `lane133` benches), `channel/` (the board channel, its generator, the DRAM driver, the `channel` bench), `blocks/` (the blocks' design benches) |
| `model/` | the C++ program `chosel`: stimulus, pulse-response cursors and ISI levels, the placement, codes, the eye and bit checks; `src/link/` the link model and its margin; `host/` the host code; `train/` the trainer around the Verilated `rx_byte`; with their tests |
| `rtl/` | `rx_byte` and its modules (SystemVerilog), `chosel_pkg` (constants), `Makefile` (lint, synthesis, reset test) |
| `tb/` | `logic_bench.cpp` (the logic bench's cases), `reset_tb.sv` (Icarus reset test), `unit/` (the modules' unit benches) |
| `signoff/` | `lane.toml` (cells, benches, the project's own rows), the locked `lane.limits.toml`, `pending` |
| `tests/` | `cases/` (test inputs written for the project: placement, host and the logic bench's channel), `channel/` (the channel's FFT test), `faults/` (planted faults, each a patch) |
| `docs/` | `logic.md` (the logic's design), `review.md` (R1 to R12, the second review's cases, L1 to L8, M1 to M5, T1 to T9, U1 to U5, V1 to V6), `blocks.md` (block figures), `notes/` (design failures, each with cause and fix), plots |

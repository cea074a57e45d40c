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

From the CI run of commit 2245d6e (2026-12-22: exit 0, SIGNOFF OPEN, 47.0 minutes, 300.3
CPU-minutes of user time); how the figures were made follows the table.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| `prbs_typical`, `bit_errors` (0) | 0 of 329 bits | 0 of 330 bits | 0 of 329 bits | `lane` |
| `eye_height` (at least 90 mV at ss) | 296.1 mV | 300.3 mV | 286.1 mV | `lane` |
| `eye_width` (at least 0.5 UI at ss) | 0.841 UI | 0.819 UI | 0.844 UI | `lane` |
| `energy` (at most 12 pJ/bit, tt) | 6.51 pJ | 6.16 pJ | 6.84 pJ | `lane` |
| `model_height_error` (at most 20%) | 8.1% | 6.6% | 7.0% | `lane` |
| `model_width_error` (at most 20%) | 1.5% | 1.6% | 1.9% | `lane` |
| `timing_margin` (at least 0.22 UI at 1e-12; `timing_margin_tt` the same at tt) | 0.409 UI | 0.369 UI | 0.370 UI | `link` |
| window, left and right of that margin | 0.416, 0.211, 0.205 UI | 0.397, 0.184, 0.213 UI | 0.395, 0.210, 0.185 UI | `link` |
| `timing_margin_1e15` (at least 0.22 UI, stretch) | 0.384 UI | 0.344 UI | 0.346 UI | `link` |
| `dac_range` (at least 180 mV), `dac_step` (at most 6 mV) | 184.37, 5.894 mV | 183.10, 5.853 mV | 184.29, 5.893 mV | `dac` |
| `dac_range_mismatch`, `dac_step_mismatch` (20 samples, tt; project rows, S2) | 182.15 to 186.39 mV, 5.874 to 5.981 mV: both met | | | `dac` |
| `dqs_delay_range` (at least 520 ps, ff), `dqs_delay_step` (at most 35 ps, ss) | | 25.0 ps | 1607.0 ps | `delay` |
| `dqs_phase_error` (at most 37 ps; project row) | | 2.5 ps | 4.0 ps | `delay` |
| `critical_loop` (at most 750 ps at ss), `loop_failures` (0; project row); codes 1 and 62 about the eye's middle at DC (U1) | | 642 ps, 0 failed, vref code 37 (comparator 293, crossbar 153, tree 210 ps) | | `loop` |
| `critical_loop_cold`, `loop_failures_cold` (ss at -40 C; project rows, T1) | | **886 ps, 26 failed** (vref code 21, code 1 at 0.573 V: signoff/pending) | | `loop` |
| `critical_loop_hot`, `loop_failures_hot` (ff at 105 C; project rows, T1) | | | 386 ps, 0 failed, vref code 47, code 62 at 1.131 V (comparator 165, crossbar 98, tree 116 ps) | `loop` |
| `slicer_trip_cm` (the comparator's trip over 0.60 to 1.10 V without mismatch, at most 4 mV; project row, U2) | 0.05 mV | 0 mV | 0.05 mV | `strongarm` |
| `phase_error_sigma` (at most 50 ps; project row, 20 samples, code 127) | 19.5 to 36.5 ps over the three corners, 36.5 at ss (report.json) | | | `phase_mm` |
| `bgr_vbg` (within +-1.0%), `bgr_ibias_min`/`max` (9 to 11 uA) | +0.00%, 10.01 uA | -0.67%, 10.76 uA | -0.06%, 9.21 uA | `bgr` |
| `bgr_startup` (at most 50 us), `bgr_startup_slow` (at most 1050 us), at -40 / 105 C | | 22.4 / 19.5 us; 820 / 826 us | 16.9 / 14.8 us; 706 / 783 us | `bgr_ramp` |
| `settle_dac`, `settle_vref_dac`, `settle_cal` (at most 16 us; project rows) | | worst over the corners 10.28, 11.95, 1.85 us | | `settle` |
| `logic_failures` (0) | 0 (no corners) | | | `logic` |
| `channel_loss`, `channel_fext`, `channel_reflection` | 8.04 dB, -26.03 dB, 2.49 UI (no corners) | | | `channel` |
| `offset_residual` (at most 12 mV, 20 samples) | not in CI: a run takes 1.4 to 2.9 CPU-minutes (about 115 for the 60 runs). By hand (`offset_design`, 20 samples, the trim at the middle of its interval, vref at the eye's middle at DC, commit e166fbd, runs m_off_tt20, m_off_ss20, m_off_ff20): 5.49 to 11.18 mV, 0 of 20 over 12 mV | 4.83 to 10.96 mV over 19 samples (one stopped at the bench's same-sample check), 0 over | **8.57 to 16 mV, 9 of 20 over**, each at code 62 near 1.13 V | `offset_design` |
| `fast_rate_errors` at 1.333 Gb/s (stretch) | not in CI (it took CI to 55.0 minutes, signoff/pending `lane133`). In the CI run of commit 075e99b, which had it: 0 errors in 329 bits, eye 271.72 mV / 0.8165 UI, 6.33 pJ, 42.2 CPU-minutes. By hand (`lane133_design`, two windows, commit 516acdc, run build/lane133): 0 errors in 329 bits, eye 271.79 mV / 0.8142 UI, 28.5 CPU-minutes | | | `lane133_design` |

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

The planted faults (4 of 4 caught, 222 s): the ODT's half legs (`timing_margin_tt`), the logic's
lock without ones (`logic_failures`), the bandgap without start-up (`bgr_startup`) and the DAC's
ladder slip (`dac_step`). The crossed corners (`make sweep-pvt`, outside CI: bgr, bgr_ramp, settle, dac, offset_design,
delay, loop and link at the twelve crossed points, each run's record in sweep/runs/ and the table in
sweep/results.md, which names the commit of each run) give the misses listed on `signoff/pending`:
the bias currents at the cold and hot crossings, vbg at sf_hot, settle_vref_dac at ss_cold, the
offset residual at the four points with VDDQ 1.26 V, the critical loop at eight points before the comparator's fix of commit 45ebacd (the sweep is not rerun since; code-62
decisions when hot or at 1.07 V), the link's training at ss_cold (scan_fail; as read from its files, the ODT's enable
switch at ss, -40 C, VDDQ 1.14 V) and its characterisation's delay table at ss_hot_vqhi.

CPU time of each bench in that run (the `cpu_min` that the command benches print, their shell
and every process they waited for):

| bench | tt | ss | ff | what takes it |
|---|---|---|---|---|
| `lane` | 47.7 min | 36.8 min | 53.4 min | two transistor windows side by side, the characterisation, one training |
| `link` | 8.6 min | 8.5 min | 10.1 min | the characterisation; six trainings and their margins |
| `dac` | 1.0 min | 0.8 min | 1.2 min | three vref codes, each one operating point and a sweep from its node sets |
| `delay` | | | | one transient stepping all 128 codes; a deck prints no cpu_min (by hand: 10.2 min at ss, 11.4 at ff) |
| `loop`, `strongarm`, `phase_mm`, `channel`, `settle`, `bgr`, `bgr_ramp` | decks, which print no cpu_min: not timed in this run (by hand: loop 9 to 11 min a run, three runs in CI (ss, ss at -40 C, ff at 105 C); strongarm 0.8 min, phase_mm 0.6 min a sample, settle 1.1 min) | | | |
| `logic` | 1.1 min (no corners) | | | the training cases, the reset test |

By hand, outside CI: `offset_design` 1.46, 1.37 and 2.89 CPU-minutes a mismatch run at tt, ss and ff
(means of 20 runs each at a load average of 5 to 8, commit e166fbd, docs/notes/offset-trim-middle.md); `lane133_design` 28.5 at tt by hand on two
windows (commit 516acdc), 42.2 in the CI run of commit 075e99b, which had it as `lane133`.

**Time.** The run took 47.0 minutes of wall time and 300.3 CPU-minutes of user time (18,015 s,
and 178 s of system time; 644% of a core on average; `/usr/bin/time -v`): the sign-off's rows took
2444 s and the faults 222 s after them; building and the unit tests took the rest. Against the CI
run of commit 8236f9e (46.9 minutes, 267.1 CPU-minutes) it adds the loop bench at ss -40 C and ff
105 C and the strongarm bench at three corners; the lane at tt took 47.7 CPU-minutes against 38.5
there, on the same deck structure. The CI run of commit 075e99b, with lane133 in it, took 55.0
minutes and 323.7 CPU-minutes (the sign-off's rows 2902 s), over the 50 minutes, so lane133 runs
by hand. The architecture's CI budget is 330 CPU-minutes and 50 minutes with every row in it; the
offset bench (about 115 CPU-minutes for its 60 runs by hand) and lane133 are not in it yet
(`ci-time`, `lane:spec:offset_residual`, `lane133` and `lane-cpu` on signoff/pending).

![composite eye at tt](docs/eye_tt.png)

![channel loss](docs/channel.png)

## The logic and its training

`rx_byte` (`rtl/`, SystemVerilog, one module a file) covers 8 DQ bits and the byte's DQS delay
code: `deser16` and an asynchronous FIFO carry the words from the strobe's clk150 into a
free-running 100 MHz `ctl_clk`, where `prbs_chk` (a PRBS7 flywheel), `seq`, `cal`, `centre`,
`vtrain`, `scan` and `regs` train the receiver: slicer offset calibration, a preset DFE from the
host, a coarse DQS sweep, vref centring, calibration again, a pattern-conditioned scan of every
ISI cloud (with vref moved for the clouds beyond the DAC's reach), the host's fit of h0..h3 and
placement, DQS centring with the DFE on, then the scan and placement again. Every step has its
own flag and time-out, and `done` comes only on success. The host code (`model/host/`, C++) fits
the taps, places the thresholds by the paper's dynamic program and maps them through the
slicers' offsets. The design, the register map and the training order are in `docs/logic.md`.

The link model (`model/src/link/`) simulates the 8 bits' analog side bit by bit from the lane's
pulse and crosstalk responses, DAC, vref and delay tables, with slicer offsets and noise, RJ,
DJ, per-bit skew, the phase error and the references' settling, and gives the timing margin
from the paper's BER expression (Section II-B). The Verilated `rx_byte` trains around it
(`model/train/`); the logic bench runs that loop in its cases. A training on the model, DQ bit 0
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
| `docs/` | `logic.md` (the logic's design), `review.md` (R1 to R12, the second review's cases, L1 to L8, M1 to M5), `blocks.md` (block figures), `notes/` (design failures, each with cause and fix), plots |

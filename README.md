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
code, and (in a later part) a drawn slicer.

## Block diagram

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

## Results

Figures of the CI run of commit d8b51ca (`bash .ci/run` on a fresh clone, 2026-12-21: stopped after 56 minutes, when it could not end within 60; see below),
from each bench's log in `build/signoff/lane/spec/BENCH/CORNER/` (`benches/results.py` prints
them as tables; the report, `build/signoff/lane/report.json`, keeps the worst corner's). All
blocks are transistors of the kit, from their schematics (nothing is drawn yet); bgr and dacref
are in transistors since this run's landing. The lane runs on the codes that the logic trained
on the model of its own corner (L1); each lane run carries 312 bits (two PRBS7 periods after
alignment, then 32 alternating bits) through the channel, with both aggressors running.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| `prbs_typical`, `bit_errors` (0) | 0 of 341 bits | not finished | did not run (operating point) | `lane` |
| `eye_height` (at least 90 mV at ss) | 303.4 mV | not finished | did not run | `lane` |
| `eye_width` (at least 0.5 UI at ss) | 0.838 UI | not finished | did not run | `lane` |
| `energy` (at most 12 pJ/bit, tt) | 6.48 pJ | not finished | did not run | `lane` |
| `model_height_error` (at most 20%) | 6.3% | not finished | did not run | `lane` |
| `model_width_error` (at most 20%) | 1.5% | not finished | did not run | `lane` |
| `timing_margin` (at least 0.22 UI at 1e-12; `timing_margin_tt` the same at tt) | 0.385 UI | 0.355 UI | 0.381 UI | `link` |
| window, left and right of that margin | 0.413, 0.192, 0.221 UI | 0.390, 0.213, 0.178 UI | 0.394, 0.191, 0.204 UI | `link` |
| `timing_margin_1e15` (at least 0.22 UI, stretch) | 0.360 UI | 0.331 UI | 0.355 UI | `link` |
| `critical_loop` (at most 750 ps at ss), `loop_failures` (0; project row) | | 651 ps (code 1; code 62 631 ps), 0 failed | | `loop` |
| `phase_error_sigma` (at most 50 ps; project row, 20 samples, code 127) | 24.6 ps | 36.5 ps | 19.5 ps | `phase_mm` |
| `bgr_vbg` (within +-1.0%), `bgr_ibias_min`/`max` (9 to 11 uA; project rows) | +0.31%, 10.02 uA | -0.31%, 10.79 uA | +0.18%, 9.18 uA | `bgr` |
| `bgr_startup` (at most 50 us), `bgr_startup_slow` (at most 1050 us), at -40 / 105 C | | 20.6 / 16.3 us; 838 / 835 us | 14.6 / 12.4 us; 720 / 784 us | `bgr_ramp` |
| `logic_failures` (0) | 0 of 55 checks (no corners) | | | `logic` |
| `fast_rate_errors` at 1.333 Gb/s (0, stretch) | did not run: the windows' operating point failed | | | `lane133` |
| `channel_loss` (7.6 to 8.4 dB), `channel_fext` (-27 to -25 dB), `channel_reflection` (1.5 to 3.5 UI) | 8.04 dB, -26.03 dB, 2.49 UI (no corners) | | | `channel` |
| `settle_dac`, `settle_vref_dac`, `settle_cal` (at most 16 us; project rows) | 7.08, 8.99, 1.53 us | 9.75, 12.28, 1.84 us | 4.94, 6.37, 1.23 us | `settle` |

`timing_margin` is the worst of six trainings a corner (three DQ-DQS arrival phases over one
delay step, phase 1 displaced by +-150 ps, three times the 50 ps that `phase_error_sigma`
holds), each on the model of 8 bits with 8 ps rms RJ, 40 ps DJ and +-20 ps of DQ-DQS skew; all
18 trainings ended in `done`. The slicer offset sigma and input noise in that model are not
simulated at the corner (`link-slicer-params` on `signoff/pending`). The planted faults:
the faults did not run in this CI run (it was stopped first); the logic fault was caught in the CI run of commit 8c009fc; the ODT fault (timing_margin_tt: all six trainings end in scan_fail, 0 UI) and the bandgap start-up fault (start_us = 1000) were checked by hand on patched copies.

Not in CI, with their rows on `signoff/pending` and the figures of the runs made: the dac
bench (`dac_design`: range 184.86, 183.73 and 184.58 mV, step 5.925, 5.889 and 5.918 mV at tt,
ss and ff, in the CI run of commit 9de2f93 that was stopped when it could not end within 60
minutes), the delay bench (`delay_design`, by hand: range 1607.6 ps at ff, step 24.2 ps at ss)
and the offset bench (`offset_design`, by hand: residual 12.05 and 13.18 mV in two samples at
tt, against 12): each takes too long for CI as it stands (docs/notes/ci-time-block-benches.md).
The composite eye at tt (`docs/eye_tt.png`) and the training trace (`docs/training_tt.png`)
are from the CI run of commit 8c009fc and the logic bench's clean case.

CPU time of each bench in that run (its shell and every process it waited for, the `cpu_min`
that the command benches print; for the decks, their wall time):

| bench | tt | ss | ff | what takes it |
|---|---|---|---|---|
| `lane` | 64.0 min | not finished | failed | two transistor windows (ngspice's analysis time and memory in `bench.log`); the characterisation, whose DAC table now solves each of its operating points through ngspice's gmin stepping; one training |
| `lane133` | failed (operating point) | | | as `lane` |
| `link` | 19.1 min | 18.2 min | 21.2 min | the characterisation (as `lane`); six trainings and their margins |
| `loop` | | about 22 min wall | | eight slicers, both crossbars and trees, two clock generators, two displacements |
| `phase_mm` | 60 runs of about 45 s wall | | | 60 runs of the strobe path at code 127 |
| `logic` | 1.4 min | | | the six training cases; the reset test |
| `channel`, `settle`, `bgr`, `bgr_ramp` | small decks | | | |

**This CI run did not pass.** The lane at ff and lane133 at tt failed: the transient
operating point of both windows did not converge (gmin and source stepping and the transient op
failed, with the gear and then the trapezoidal rule) since bgr and dacref are in transistors,
whose operating points need ngspice's fallbacks even alone (docs/notes/dacref-dc-sweep.md). And
the run was stopped after 56 minutes, when it could not end within CI's 60: the
characterisation's DAC table took about 12 minutes of wall time in each link and lane run, and
the lane at ss had been in its windows for 30 CPU-minutes. The rows are on `signoff/pending`
(`lane:spec:bit_errors`, the model's agreement, `ci-time`, `dac-speed`). The last CI run that
passed is that of commit 8c009fc: 0 bit errors at tt, ss and ff on trained codes, eye 316.9 mV
and 0.811 UI at ss, 6.33 pJ at tt, 39.4 minutes.

![composite eye at tt](docs/eye_tt.png)

![channel loss](docs/channel.png)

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

# Chosel

Chosel is the read receiver of a memory controller: one DQ bit and its DQS strobe at
1.2 Gb/s, in the style of a DDR read path, on SKY130 (1.8 V core, 1.2 V VDDQ). Its equaliser is a
reduced-slicer partial-response DFE (RS-PRDFE): a loop-unrolled, three-tap DFE, half rate, in
which each phase has four StrongARM slicers with their own 6-bit R-2R threshold DACs, and a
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

Figures of the CI run of commit 8c009fc (`bash .ci/run` on a fresh clone, 2026-12-20: SIGNOFF
OPEN, 39.4 minutes on 8 cores, 246 CPU-minutes), from each bench's log in
`build/signoff/lane/spec/BENCH/CORNER/` (`benches/results.py` prints them as tables; the report,
`build/signoff/lane/report.json`, keeps the worst corner's). All blocks of the data path are
transistors of the kit, from their schematics (nothing is drawn yet); bgr and dacref are still
behavioural. The lane runs on the codes that the logic trained on the model of its own corner
(L1); each lane run carries 312 bits (two PRBS7 periods after alignment, then 32 alternating
bits) through the channel, with both aggressors running.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| `prbs_typical`, `bit_errors` (0) | 0 of 342 bits | 0 of 343 bits | 0 of 342 bits | `lane` |
| `eye_height` (at least 90 mV at ss) | 304.2 mV | 316.9 mV | 288.4 mV | `lane` |
| `eye_width` (at least 0.5 UI at ss) | 0.839 UI | 0.811 UI | 0.842 UI | `lane` |
| `energy` (at most 12 pJ/bit, tt) | 6.33 pJ | 5.93 pJ | 6.77 pJ | `lane` |
| `model_height_error` (at most 20%) | 6.5% | 5.2% | 7.1% | `lane` |
| `model_width_error` (at most 20%) | 1.4% | 0.8% | 1.4% | `lane` |
| `timing_margin` (at least 0.22 UI at 1e-12) | 0.451 UI | 0.434 UI | 0.448 UI | `link` |
| window, left and right of that margin | 0.474, 0.226, 0.248 UI | 0.464, 0.217, 0.247 UI | 0.474, 0.224, 0.250 UI | `link` |
| `timing_margin_1e15` (at least 0.22 UI, stretch) | 0.426 UI | 0.410 UI | 0.421 UI | `link` |
| `logic_failures` (0) | 0 of 55 checks (no corners) | | | `logic` |
| `fast_rate_errors` at 1.333 Gb/s (0, stretch) | 0 of 343 bits (eye 278.5 mV, 0.776 UI) | | | `lane133` |
| `channel_loss` (7.6 to 8.4 dB), `channel_fext` (-27 to -25 dB), `channel_reflection` (1.5 to 3.5 UI) | 8.04 dB, -26.03 dB, 2.49 UI (no corners) | | | `channel` |
| `settle_dac`, `settle_vref_dac`, `settle_cal` (at most 16 us; project rows) | 7.19, 7.56, 0.47 us | 9.89, 10.29, 0.51 us | 5.04, 5.33, 0.40 us | `settle` |

`timing_margin` is the worst of six trainings a corner (three DQ-DQS arrival phases over one
delay step, phase 1 displaced by +-81 ps), each on the model of 8 bits with 8 ps rms RJ, 40 ps
DJ and +-20 ps of DQ-DQS skew; all 18 trainings ended in `done`. The slicer offset sigma (the
8 mV budget) and input noise (1 mV) in that model are not simulated at the corner
(`link-slicer-params` on `signoff/pending`). The planted logic fault was caught (faults: 1 of
1). Every row not in this table is on `signoff/pending` with its reason: its bench comes in a
later part. The composite eye at tt (`docs/eye_tt.png`, made by `benches/plot_eye.py`) is from
the same run; the training trace (`docs/training_tt.png`) is the logic bench's clean case.

CPU time of each bench in that run (its shell and every process it waited for, the `cpu_min`
that the command benches print; for the two decks, their wall time):

| bench | tt | ss | ff | what takes it |
|---|---|---|---|---|
| `lane` | 49.9 min | 45.9 min | 57.3 min | two transistor windows of 19 to 25 min each (ngspice's analysis time, about 1.6 GB each, `bench.log`); the characterisation; one training |
| `lane133` | 48.4 min | | | as `lane` |
| `link` | 9.5 min | 9.4 min | 10.9 min | the characterisation; six trainings of about 40 s and their margins |
| `logic` | 1.1 min | | | the six training cases; the reset test; its fault reruns it (142 s) |
| `channel`, `settle` | 116 s wall | 29 s wall | 30 s wall (`settle` 65 s at tt) | small decks |

Before `signoff run`, `make model` and `make test` (the C++ tests, the channel's FFT test, the
RTL's lint, synthesis and unit benches, side by side) take about 4 minutes of the run; the
sign-off's rows took 1974 s and its fault 142 s.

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

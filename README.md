# Chosel

Chosel is the read receiver of a memory controller: one DQ bit and its DQS strobe at
1.2 Gb/s, in the style of a DDR read path, on SKY130 (1.8 V core, 1.2 V VDDQ). Its equaliser is a
reduced-slicer partial-response DFE (RS-PRDFE): a loop-unrolled, three-tap DFE, half rate, in
which each phase has four StrongARM slicers with their own 6-bit R-2R threshold DACs, and a
static crossbar gives each of the eight three-bit histories one of those four slicers. The
thresholds are placed by the min-max-span dynamic program of "Equalizer Design and Performance
Trade-Offs in ADC-Based Serial Links" (IEEE Transactions on Circuits and Systems I, September
2011), Section III. It is product IP: hand-written ngspice subcircuits on the kit's devices, a
C++ model and measurement program, and (in later parts) SystemVerilog logic and a drawn slicer.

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

## Results

RESULTS-TABLE

## Commands

    make lane     # the whole transistor lane at the typical corner, then its figures as a table
    make test     # the tests: the placement program and measurements (C++), the channel against its S21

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
| `model/` | the C++ program `chosel`: stimulus, pulse-response cursors and ISI levels, the placement, codes, the eye and bit checks, with its tests |
| `signoff/` | `lane.toml` (cells, benches, the project's own rows), the locked `lane.limits.toml`, `pending` |
| `tests/` | `cases/` (test inputs written for the project), `channel/` (the channel's FFT test) |
| `docs/` | `review.md` (R1 to R12 and the second review's cases), `blocks.md` (block figures), `notes/` (design failures, each with cause and fix), plots |

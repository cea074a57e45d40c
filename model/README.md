# Chosel model: `chosel`

The C++ program of the read receiver's model: stimulus, threshold placement and codes, and the
eye and bit checks of a lane run. Built by `make -C model` into `build/bin/chosel` (g++,
C++17, the standard library only); `make -C model test` builds and runs `build/bin/chosel_tests`.

| source | what it holds |
|---|---|
| `src/dp.cpp` | the min-max-span dynamic program ("Equalizer Design and Performance Trade-Offs in ADC-Based Serial Links", Section III, equations 4 and 5), with back-pointers; the refusals of a garbled ISI list |
| `src/isi.cpp` | the pulse response p(t), cursors h_k = p(tau + k UI), the levels L_h, the predicted eye |
| `src/wave.cpp` | ngspice wrdata tables, interpolation, level crossings |
| `src/prbs.cpp` | PRBS7 (x^7 + x^6 + 1) and PRBS15 (x^15 + x^14 + 1) |
| `src/stim.cpp` | PWL sources with raised-cosine edges; the files of bits sent |
| `src/codes.cpp` | vref code, delay code, DAC codes and assignment; codes.spice and codes.txt |
| `src/eye.cpp` | the composite eye of the lane run and of the model |
| `src/bits.cpp` | demultiplexer words against the bits sent |
| `src/measure.cpp` | the characterisation's figures from the benches' ngspice logs and records: `tables` (vref and DAC), `deltab` (the delay table of all 128 codes and its code-127 check), `pulsediff` (pulse less the all-0 run), `energy` (energy per bit); each refuses a code missing, repeated, at its sentinel or not a number |
| `src/main.cpp` | the command line (`chosel help`) |
| `src/link/` | the bit-by-bit link model of 8 DQ bits and its margin from the BER expression (its own README) |
| `host/` | the host code: the fit of h0..h3, the placement and the mapping through the offsets (its own README) |
| `train/` | the trainer: the Verilated `rx_byte` (rtl/) closed around the link model and the host |

`make -C model link` builds the Verilated `rx_byte` from `rtl/` (build/verilated/) and
`build/bin/logic_bench`, the logic's self-checking bench (tb/logic_bench.cpp, run by
benches/logic.sh). The trainer runs `ctl_clk` at 100 MHz and clocks every word of the link
model into `rx_byte` between its edges; the host answers `host_req` through the register port,
one read or write a cycle (docs/logic.md).

## Conventions

- UI = 1/rate; bit m launched at T_m = T0 + m UI (the 50% point of its edge). History
  h = 4 d[n-1] + 2 d[n-2] + d[n-3]. Times in ps, voltages in V, levels and thresholds relative
  to vref (mV in the reports).
- PRBS: a Fibonacci register whose new bit is the bit sent, so d[n] = d[n-6] xor d[n-7]
  (PRBS7) and d[n] = d[n-14] xor d[n-15] (PRBS15); SEED is the register's start state, newest
  bit in bit 0.
- Stimulus: DQ and the aggressors are 0 before bit 0 and return to 0 at T_N after the last bit
  (so that the model's sum of pulse responses over the bits sent is the same waveform). DQS
  toggles from `--dqs-lead-bits` (even) before bit 0 to `--dqs-tail-bits` (default 32) after
  the last bit. Edges: 10 straight segments of (1 - cos(pi x))/2, stretched so that the written
  edge's own 20-80% time is `--edge-ps`; an edge longer than 1 UI (0-100%) is refused.
- Pulse response: v_lo is the mean of v(din) over the second UI before the launch (the driver's
  edge starts up to half a UI before T_p); p(t) is cut from 4 UI before the launch to the next
  launch in the record (aggressor A's), the record's end or 41.5 UI after its peak, whichever
  comes first, and held on a 0.25 ps grid. Cursors k = -2 .. K, K = min(40, the last whole UI
  in that window). `pulse_tail_mv` in codes.txt is the largest |p| in the window's last ns (a
  note on stderr when it exceeds 1% of h_0).
- Delay codes: tau = d modulo UI into the UI centred on the peak of p. Phase 0 may so decide
  odd bits as well as even ones; `eye` maps each instant to its bit by rounding, and `bits`
  tries both interleavings.
- Placement ties: among equal largest spans (within 1 pV) the recursion keeps the smallest last
  group that reaches it. Delay ties: the middle of the longest run of equal smoothed eyes
  (within 1 uV; the first such run if two are as long). The smoothing averages the codes of
  c-2..c+2 that exist.

## codes.txt

`key = value` lines: `ui_ps`, `rate_gbps`, `pulse_launch_ps`, `v_lo_v`, `t_peak_ps`, `pulse_tail_mv`, `v_mid_v`,
`vref_code`, `vref_v`, `v_mid_in_vref_range`, `delay_code`, `d0_ps`, `d1_ps`, `eye_pred_mv`,
`eye_pred_smoothed_mv`, `xtalk_a_peak_mv` and `xtalk_b_peak_mv` (when the aggressors' launches
are given), then per phase P: `pP.tau_ps`, `pP.cursor_kmin`, `pP.cursor_kmax`, `pP.cursors_mv`
(h_-2 .. h_K), `pP.levels_mv` (by history), `pP.sorted_histories`, `pP.groups` (histories of each
group, ascending), `pP.spans_mv`, `pP.max_span_mv`, `pP.thresholds_mv`, `pP.dac_codes`,
`pP.dac_mv`, `pP.slicer_of_h` (by history), `pP.assign_a15_a0`, `pP.eye_pred_mv`; and
`scan.CCC = tau0_ps tau1_ps eye0_mv eye1_mv smoothed_worse_mv` for every delay code. `eye` reads
`ui_ps`, `vref_v`, `pP.tau_ps`, `pP.slicer_of_h` and `pP.dac_mv`; a missing key is an error.

## Figures and failures

`eye` prints `eye_height_mv`, `eye_width_ui` and, with `--pulse`, `model_height_mv`,
`model_width_ui`, `height_error_pct`, `width_error_pct`; `bits` prints `bit_errors` and
`bits_compared`. Every error is a message on stderr and exit status 1: a missing column,
table code or key, a non-finite number, a bit that no clock crossing samples, a word whose
clk150 edge is missing, too few bits. An error ratio whose lane figure is 0 is undefined: its
line is left out and the exit status is 1. The eye width is 0 whenever a bit is on the wrong
side of its threshold at the instant, even if the height (a sum of two minima against
different thresholds) is positive.

## Tests

`tests/cases/dp/`: hand-worked groupings (the working in each file's comments) and garbled
lists. `model/tests/`: the dynamic program against those cases and an exhaustive search, the
command line's refusals, PRBS period and balance, stimulus edges and DQS, `eye` and `bits` on
synthetic waveforms written by the tests, `codes` on a pulse with known cursors, and `tables`,
`deltab`, `pulsediff` and `energy` on hand-worked logs (swapped clocks, launches, runs and
supplies; garbled lines).

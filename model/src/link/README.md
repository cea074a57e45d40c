# The link model (`src/link`, namespace `chosel::link`)

The analog side of Chosel's 8 DQ bits, bit by bit, for a Verilated `rx_byte`, and the timing
margin of a trained state from the BER expression of "Equalizer Design and Performance
Trade-Offs in ADC-Based Serial Links" (Section II-B, equation 2). C++17, the standard library
only; built into the program's library by `model/Makefile`, tested by `model/tests/test_link.cpp`.

| file | what it holds |
|---|---|
| `params.*` | `Params::read(dir)`: `pulse.txt`, `vref.txt`, `dac.txt`, `delays.txt`, `model.txt`; the offsets and skews |
| `link.*` | `Link`: stimulus, controls from `rx_byte`'s outputs, sampling, decisions, words |
| `margin.*` | `compute_margin`, `BerCurve` (BER against the instant), `trained_eye` |
| `stats.*` | Q, Q^-1, the generator and its Gaussian draws |

## Parameters

`model.txt` holds `key = value` lines (`#` comments): `ui_ps`, `t0_ps`, `pulse_launch_ps`,
`aga_launch_ps`, `agb_launch_ps`, `noise_mv`, `offset_sigma_mv`, `seed`, `rj_ps`, `dj_pp_ps`,
`skew_pp_ps`, `dqs_arrival_ps`, `phase_err_extra_ps`, `tau_vref_us`, `tau_dac_us`, `tau_cal_us`,
all required, and optional `offset_mv.I.P.S` (bit, phase, slicer). An unknown, repeated or
missing key, or a value that is not a finite number (or is negative where it may not be), is
an Error naming the key. The responses are cut from the bench's din record by `cut_pulse`
(`isi.h`): the DQ pulse p from its launch to aggressor A's, the crosstalk xa to B's, xb to the
record's end. `delays.txt` gives d0 and d1 wrapped into [0, 2 UI); d1 is moved by 2 UI to
within 1 UI of d0. Offsets: N(0, offset_sigma) from the seed (bit, phase, slicer order), then
the overrides. Skew of bit i: -pp/2 + i pp/7.

## The link, as implemented

    T_m = t0 + m UI + skew_i                 DQ bit m of line i (aggressors: t0 + m UI)
    e_k = t0 + 2k UI + dqs_arrival           DQS rises at the pins (e_k >= 0, while the strobe runs)
    t(k, 0) = e_k + d0(code) + delta         phase 0
    t(k, 1) = e_k + UI + d1(code) + phase_err_extra + delta
    delta   = rj N(0,1) + (+-dj_pp/2, equal odds), drawn anew for every sample of every bit
    din(t)  = v_lo + sum_m d_m p(t - T_m) + sum_m a_m xa(t - t0 - m UI) + sum_m b_m xb(t - t0 - m UI)
    cal:      din <- din + w(t) (vref(t) - din), w settling to 1 (cal) or 0 with tau_cal
    d[n]    = [din + N(0, noise) > vref(t) + dac_s(t) + offset_s],  s = a[2h+1:2h],
              h = 4 d[n-1] + 2 d[n-2] + d[n-3] (the bit's previous decisions, both phases, in time order)
    x(t)    = x_new + (x(t_a) - x_new) exp(-(t - t_a) / tau)   for a vref or DAC code applied at t_a (S4)

`apply(t, controls)` takes effect from t (never before a sample already taken: an Error).
`dly_en`, `clk_rst_b` or `dqs_en` at 0 stops the clocks: the word in progress is lost, and so is
a finished word whose clk150 edge has not come. When all three are 1 again, sampling restarts
at the next DQS rising edge at or after t with the current code's delays, and the framing with
it; a delay code changed while the clocks run restarts the same way at once. `next_word(t_limit)`
returns the next clk150 edge at or before t_limit: every bit's q0[3:0] and q1[3:0] (bit 3 the
oldest) from 4 DQS cycles, the edge 2 UI after the last nominal sample, and only if the strobe
rises again after the word's last cycle. The decision history is kept through a stop.

Sampling: every response is expanded about the nominal instant, R(r + n UI + delta) =
c_n + delta c'_n + delta^2 c''_n, with central differences over h = max(5 ps, rms jitter); the
three dot products with the bits use tables of every 6-bit pattern of 6 consecutive cursors.
Since the patterns repeat (PRBS7 127 bits, PRBS15 32767), the sums of the lines of one period
are kept by the newest bit's place in the period once computed, until the next delay code: at
a held code, a sample costs one load for the DQ line and one for both aggressors.

## The margin, as implemented

Per DQ bit i and phase p, tau the trained instant less the decided bit's launch (in the UI
around the pulse's peak, as the placement program takes it), delta the offset from it:

    h_k        = p(tau + delta + k UI); residual r = sum_{k<0, k>3} d_{m-k} h_k
                 + the crosstalk cursors of A and B at the same instant (skew_i added)
    L(h, b)    = v_lo + b h_0 + d1 h_1 + d2 h_2 + d3 h_3,    h = 4 d1 + 2 d2 + d3
    T_h        = vref(code) + dac(code of slicer s(h)) + offset(i, p, s(h))
    BER_v(delta) = 1/16 sum_{h, b} E_r[ Q((2b - 1)(L(h, b) + r - T_h) / sigma_n) ]      (equation 2)
    BER(delta) = E_J[ BER_v(delta + J) ],  J = RJ + DJ (dual Dirac)

every residual bit 0 or 1 with equal odds, independent; the decisions feeding the DFE taken as
right (no error propagation). Left and right run from delta = 0 to the target (1e-12, 1e-15),
log10 BER interpolated linearly in time; the byte's left and right are the least over bits and
phases; `margin_ui` = 2 min(left, right) / UI (R4), `window_ps` = left + right. Phase 1's
instant carries `phase_err_extra_ps`. `trained_eye` gives the noiseless composite eye of a bit
as `lane.eye_height_mv` and `lane.eye_width_ui` define it (`eye.h`'s `measure_eye`), on its own
pattern and aggressors, thresholds vref + DAC (and the offsets if asked).

On a clean edge a wrong-side sample errs only where the bit differs from its neighbour, half of
random data, so with RJ alone the 1e-12 point lies Q^-1(2e-12) = 6.93 rj inside the edge; the
timing budget's 7.03 rj is Q^-1(1e-12), which counts every bit past the edge as an error. The
test `link_margin_rj_only_matches_the_gaussian_closed_form` checks the model against the former.

## Approximations and their bounds

| where | approximation | bound |
|---|---|---|
| link | second-order expansion in delta | `taylor_error_mv(delta)`; on the tests' ringing channel 0.32 mV at 3 rj + dj/2 (44 ps), 2.4 mV at 8 rj + dj/2 (84 ps) (`link_speed_one_ms`, the runs under Speed) |
| link | cursors dropped at both ends of a response | worst case 0.05 mV a response (c, c' dmax, c'' dmax^2, dmax = 8 rj + dj/2) |
| link | sums held in float | about 1e-7 of the sum |
| link | references evaluated at the nominal instant; settled once within 0.1 uV (cal weight 1e-9) | the jitter's ps against tau of microseconds |
| link | each bit's delta independent; no jitter on word edges; aggressors launched without skew | as modelled |
| link | Gaussian draws: 1024 cells, inner ones linear | variance 2.5e-4 high; tails beyond 3.1 sigma exact |
| margin | residual on a grid of sigma_n / 8, values split linearly between neighbours | mean exact; no probability moved more than a step |
| margin | cursors under a step enter by mean and variance (added to the noise's) | their sum near Gaussian; a split would spread more |
| margin | distribution ends below 1e-35 dropped; BER_v = 0 where every cloud is 12 sigma clear (Q(12) = 1.8e-33) | far under 1e-15 |
| margin | time grid 0.5 ps (dj_pp/2 a whole number of steps), BER_v constant over a step, RJ cut at 9 rj (Q(9) = 1.1e-19) | the RJ-only closed form met within 0.03 ps (`link_margin_rj_only_matches_the_gaussian_closed_form`, the runs under Speed) |

## Speed

Two runs of `build/bin/chosel_tests` built from commit da6dd58, on this machine (8 cores shared
with other work, load 3.9 to 4.5; about 2 GHz: a chain of a 64-bit multiply and an add takes
1.9 ns a step), test `link_speed_one_ms` on the ringing channel of the tests (128 cursors kept
for bit 0 phase 0 over DQ, A and B):

| case | first run | second run |
|---|---|---|
| 1 ms of link time, 8 bits, one delay code (9.6 M samples) | 1.01 s (105 ns a sample) | 1.14 s (119 ns) |
| a new delay code every 5 us (1.9 M samples) | 229 ns a sample | 274 ns |
| margin of that channel, 8 bits, both targets (`link_margin_and_eye_on_a_ringing_channel`) | 1.89 s | 1.69 s |
| trained eye of one bit, 270 bits | 0.24 s | 0.22 s |

The aim of 0.5 s for 1 ms is not met here: a held code costs about twice that. At a held code
a sample is two loads of kept sums, two Gaussian draws and the decision; a new code starts the
kept sums afresh, and until the aggressors' period (27 us) has passed each sample looks up its
chunks (about 23 at 6 cursors a chunk on this channel).

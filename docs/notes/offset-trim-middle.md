# offset: the trim at the middle of its interval, the codes about the eye's middle

The design review's U3 and U1 for the offset bench: the host and the bench took a slicer's offset
at the end of the interval that the calibration's search ends in (a 0 to 1 LSB bias,
docs/notes/offset-residual.md), and the bench placed codes 1, 31 and 62 about vref at its reset
code 34 where the lane runs at the vref that training chooses.

## The rule and its sign

The calibration (cal = 1, din on vref) keeps a trial bit when the slicer decides 1, that is when
the trial code's threshold vref + dac(c) + o lies below vref. It ends at cal, the largest code whose
threshold lies below vref, so the DAC value that puts the trip on vref, -o, lies between dac(cal)
and dac(cal + 1). Its middle, (dac(cal) + dac(cal + 1)) / 2, is half an LSB above dac(cal): the
zero-offset code is taken at cal + 1/2, and a slicer's threshold at code c at dac(c) - dac(cal) -
LSB/2, half an LSB below the rule before. The error is then within half an LSB either way in
place of 0 to 1 LSB with the trip below the host's figure. Without noise every count of the
logic's 256 decisions is 0 or 256, so counting cannot round to the nearer code (U3); the logic
itself applies no correction and is unchanged.

- Host (model/host/): `offset_mv(k) = (dac(k) + dac(k + 1)) / 2`, the correction of
  `map_groups` (a threshold T becomes the code nearest T + offset_mv(cal)). The scan's centre is
  found by the same rule (the largest code with more than half of the decisions 1), so the fit's
  level takes both at their middles, offset_mv(centre) - offset_mv(cal); on an even table the half
  steps cancel and the level is dac(centre) - dac(cal) as before.
- Bench (benches/blocks/gen_offset.py): slicer s at threshold code c is set to the code that the
  host's rule gives, a_s = c + cal_s - 31 (before: c + cal_s - 32, the lower of two as near under
  the old rule), and its prediction is p_s = vref + (a_s - cal_s - 0.5) x 5.86 mV. Every slicer
  then aims at vref + dac(c); the clipping at the DAC's ends is symmetric (code 1 clips for cal_s
  under 30, code 62 for cal_s over 32; before: under 31 and over 33). The offset before trim is
  read at a_s = cal_s (before: cal_s - 1).

## vref about the eye's middle at DC

A bench may not read another's results, so the offset bench chooses its vref code itself, in a
deck of its own (offset_dc.sp, gen_offset.py's `eye_middle_vref_code`): din's two static levels,
DQ driven low and high by the DRAM driver's model (0 or VDDQ behind 34 ohm) through the pad, the
ODT and calsw's series gate (cal = 0), one DC sweep of the driver on the whole circuit at the
corner; the code chosen is the one whose vref tap lies nearest their middle. offset_op.sp then
solves the calibration's start at that code and checks that vref is its tap (within 1 mV). The
calibration stays with din on vref; only vref's code moves, and codes 1, 31 and 62 with it.
A first version swept the driver inside offset_op.sp before its op: that op then landed 12 uV
(vref) and 49 uV (the thresholds) from the run deck's own first operating point, and the bench's
check that both decks drew the same sample (10 uV) failed; the sweep has its own deck since.

Without mismatch (`--samples 0`, runs below):

| corner | din low / high / middle (V) | code chosen (vref) | trained code (CI run of commit 8236f9e) |
|---|---|---|---|
| tt | 0.4986 / 1.2000 / 0.8493 | 34 (0.8490 V) | 40: 6 codes above |
| ss | 0.4327 / 1.1400 / 0.7864 | 29 (0.7852 V) | 35: 6 above |
| ff | 0.5747 / 1.2600 / 0.9174 | 39 (0.9151 V) | 46: 7 above |

With mismatch the code was 34 in 19 of the 20 tt samples (35 in sample 17), 29 in 18 of the 20
ss samples (30 in 17 and 19), 39 in 10 and 40 in 10 of the ff samples.

The trained codes lie 6 to 7 codes (26 to 33 mV) higher. Read from the figures, not simulated: the
lane's din sees the channel, whose DC resistance the bench has not (the channel's pieces: board
0.300 m at 24 ohm/m, 7.2 ohm, and the two packages 0.025 m at 60 ohm/m, 1.5 ohm: about 8.7 ohm).
With the ODT's resistance from the low level above (34 (VDDQ / din_low - 1): 47.8, 55.6 and
40.5 ohm at tt, ss and ff) and 8.7 ohm more in series with the driver, the low level rises to
0.566, 0.495 and 0.646 V and the middle by 34, 31 and 36 mV, 7 to 8 vref steps (4.5, 4.275,
4.725 mV): codes 42, 37 and 47 (41.6, 36.6 and 47.1), one to two codes above the trained ones. The rule as
given (driver and front end only) leaves that difference; with the channel's DC resistance in
series it would follow training.

## Runs

From the worktree's root on commit a2e0b8e (cells of commit 45ebacd: rdac6 with its output on
72 fF and the 0.5 pF behind 1.5 kohm, strongarm with Mc/Md 2 um; docs/notes/loop-never-rising.md):

- `signoff sim signoff/lane.toml offset_design --corner C --samples 0 --out build/trim_off_C0`
  (C = tt, ss, ff)
- `signoff sim signoff/lane.toml offset_design --corner C --samples 20 -j 2 --out
  build/trim_off_C20` (tt, then ss, then ff; load average 6 to 8 on 8 cores)
- the bench before (commit 45ebacd's gen_offset.py and offset.sh, the same cells), from a copy of
  that commit (`git archive 45ebacd` into build/trim_head):
  `signoff sim signoff/lane.toml offset_design --corner tt --samples 0 --out build/head_off_tt0`
  and `--corner C --samples 20 -j 2 --out build/head_off_C20` (tt, ss, ff)
- tt samples 1 and 2 again after the taps' check was added (commit e0e9607): the same codes
  and figures as trim_off_tt20's samples 1 and 2, the taps of offset_dc.sp and offset_op.sp within
  0.5 uV (`--samples 2 -j 2 --out build/trim_off_tt2chk`)

The run folders are not committed.

## Before and after

Without mismatch, residual at codes 1 / 31 / 62 and before_mv (mV):

| corner | this bench | the bench before, the same cells | before_mv (this / before) | cpu_min |
|---|---|---|---|---|
| tt | 2.58 / 1.30 / 6.20 (step_mv 0.44) | 5.64 / 4.33 / 0.05 (code 62 a bound: its bracket 1.0198 to 1.0299 V) | 7.16 / 7.26 | 1.40 / 0.94 (not side by side) |
| ss | 0.06 / 0.47 / 4.06 | not run | 5.75 | 1.53 |
| ff | 5.47 / 2.37 / 0.01 (code 62 a bound, bracket 9.7 mV) | not run | 8.23 | 1.95 |

At tt without mismatch every slicer calibrates to code 32 and its trip at code 32 lies 4.23 mV
under vref: the zero-offset code is 32.72, 0.22 LSB (1.3 mV) above the middle and 0.72 LSB
(4.2 mV) above the code found, the residuals at code 31 of the two rules. The trip less the ideal
DAC's threshold is -8.4 mV at code 2, -7.2 mV at code 32 and +0.3 mV at code 63 (1.034 V): the
offset moves with the common mode by 8.7 mV over the DAC's range, and a trim at one common mode
leaves at least half of that. Taking the middle moves the whole prediction down by half an LSB,
which lowers the residual at codes 1 and 31 (5.64 and 4.33 mV to 2.58 and 1.30) and raises it at
the top (code 63 here, 1.034 V, now the worst at tt).

With mismatch, 20 samples (residual_mv and before_mv, min to max, and how many of the 20 over the
specification's 12 mV; the figures before from the pending list, runs cut3_tt20, cut3_ss20 and
cut3_ff20 on commit c5132d6, whose rdac6 and strongarm were those before commit 45ebacd):

| corner | residual_mv now | over 12 | worst code now | before (c5132d6) | over 12 | before_mv now | before_mv (c5132d6) | cpu_min a run now (mean) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.15 to 11.50 (mean 8.51) | 0 | 62 in 19, 1 in 1 | 8.31 to 13.56 (mean 11.08) | 7 | 10.19 to 24.48 (13 over 12) | 7.00 to 17.95 | 1.28 to 1.96 (1.65) |
| ss | 4.64 to 10.42 (mean 6.92) | 0 | 1 in 17, 31 in 3 | 8.68 to 16 (mean 11.95) | 11 | 8.28 to 23.40 (12 over) | 7.88 to 17.45 | 1.18 to 1.71 (1.37) |
| ff | 6.60 to 13.34 (mean 9.43) | 2 (samples 14, 13.34, and 19, 12.34, both at code 62) | 1 in 14, 62 in 6 | 9.79 to 14.03 (mean 12.24) | 12 | 10.72 to 24.32 (19 over) | 6.20 to 18.95 | 2.78 to 3.91 (3.18) |

The figures before were made on the cells before commit 45ebacd, so the two columns differ in the
cells as well as in the rule and vref's code. The bench before (the end of the interval, vref at
code 34) on today's cells, the same seeds, side by side with nothing but the rule and vref's code
apart (runs head_off_C20 from build/trim_head, after the runs above):

| corner | residual_mv, the bench before on today's cells | over 12 | worst code | before_mv | cpu_min a run (mean) | residual_mv now (above) |
|---|---|---|---|---|---|---|
| tt | 7.53 to 10.83 (mean 9.22) | 0 | 1 in 19, 62 in 1 | 10.19 to 24.39 | 0.85 to 1.31 (1.11) | 6.15 to 11.50 (mean 8.51), 0 over |
| ss | 7.48 to 13.07 (mean 10.12) | 5 | 1 in 18, 31 in 2 | 7.89 to 23.00 | 0.96 to 1.46 (1.15) | 4.64 to 10.42 (mean 6.92), 0 over |
| ff | 8.60 to 13.43 (mean 10.57) | 4 | 1 in 20 | 11.16 to 25.22 | 2.14 to 2.97 (2.48) | 6.60 to 13.34 (mean 9.43), 2 over |

So the cells of commit 45ebacd took the tt residual from 8.31 to 13.56 mV to 7.53 to 10.83 on
the bench before; the middle and the eye's-middle vref then lower the mean (9.22 to 8.51 mV at tt,
10.12 to 6.92 at ss, 10.57 to 9.43 at ff) and the samples over 12 mV (ss 5 to 0, ff 4 to 2), and
move the worst to code 62 at tt and in 6 ff samples, where the largest tt sample rises (10.83 to
11.50 mV). The bench before searched code 62 only as far as it could be the worst, so its runs are
cheaper (1.11 against 1.65 CPU-minutes at tt, 1.15 against 1.37 at ss, 2.48 against 3.18 at ff;
not run side by side: the runs followed each other on the same machine, at a load average of
about 7).

No slicer was reported at a search's end. Decisions not monotonic in din, each named in its log:
two slicers within 7 uV at tt (sample 6, code 31), one within 0.11 mV at ss (sample 15, code 1:
its step_mv 0), and seven at ff, six within 20 uV and one within 0.77 mV (code 31, read only as
far as before_mv needs). At ff the code-62 decisions run at code 63 for every slicer with cal_s
of 32 or more, about 1.10 V (vref 0.915 V plus the DAC's top), the top of the comparator's
tested common mode, where both misses lie.

The offset before trim grew with commit 45ebacd's cells (before_mv 7.16 mV at tt without
mismatch, the trip 4.2 mV under vref at code 32; up to 24.5 mV with mismatch against 17.95 before):
the DAC node now falls with din while the comparator integrates, so the lane's trip moved. The
specification only prints it; the residual after trim is what the row judges.

## Cost

offset_dc.sp is a third deck of the whole circuit (parse and two cold operating points of the
sweep): 12.5, 11.9 and 22.4 s of its run's elapsed time at tt, ss and ff without mismatch (1,307,
972 and 2,064 iterations), 15 to 19% of those runs' elapsed time. The runs above cost 1.65 CPU-minutes a run at
tt and 1.37 at ss on average and 3.18 at ff, against 1.17, 1.24 and 2.60 for the bench before
(cut3 runs, another machine load; not run side by side).

## Host and logic

`make -C model test`: 58 tests, 0 failed, with the new case tests/cases/host/trim_half_step.txt
(slicers whose trip on vref lies 0.2 and 0.8 of a step above a code: the search ends at that code;
each trip lies +1.8 or -1.8 mV, 0.3 of the 6 mV step, from the host's threshold; with dac(cal)
it lay 1.2 and 4.8 mV under it). The uneven-table test now asks each trip within one step of
its threshold (1.5 before). Hand-worked cases whose outcome changed with the rule:
map_correction_order (codes 22 46 28 40, were 22 45 27 40; the same assignment),
map_half_step (its top levels 183 and 193 mV would now need 194 mV, past the reach, so they
moved down 3 mV to keep the case at the edge), map_overflow_high (still refused; the correction
6 mV, the reach -198 to 186 mV), map_overflow_low (its lowest levels -190 and -180 mV would now
map inside the reach, so they moved down 5 mV to keep the case a refusal). The fit cases
(even tables) are unchanged.

The logic bench (`signoff sim signoff/lane.toml logic --out build/trim_logic`): failures 0,
checks 55, every case ending as before (clean: STATUS 0x0d001 at step 13; cal, inverted, stuck0,
nostrobe, stopstrobe with their flags), against the same bench on commit 45ebacd's copy
(build/trim_head/build/logic_head). What moved: the preset's codes, and from them the vref
centring (codes 35 or 36 against 35 to 37), the first placement's fitted dc (phase 0: 20.2 to
25.9 mV against 16.7 to 25.5), the final vref codes (40 or 41 as before; bits 3 and 6 one code
apart), the passing vref windows by one to three codes and the centring window's first code (10
against 9); the clean case ends 6 us later (16.042 ms against 16.036).

## Left open

- The residual is now the offset's change with common mode (U2): a single trim at vref leaves
  half of that change at best, and with the middle taken it falls at the end of the range
  farther from the calibration (code 62 at tt, code 1 at ss).
- vref's code follows the DC levels without the channel: 6 to 7 codes under the trained codes.
- The bench costs more than the architecture's 1 CPU-minute a run, and more than before by
  offset_dc.sp: still by hand (offset_design).
- The crossed points of the sweep were not rerun here; the final sweep ran them since, on this
  bench with the taps check of commit f106554 and the merged cells (docs/blocks.md, "The blocks at
  the crossed points").

## With the channel's DC resistance in the rule (commit e166fbd)

The loop bench's copy of the eye's-middle rule took the channel's DC resistance (8.70 ohm, from the
channel model's pieces: benches/blocks/channel_dc.py) in series with the driver, which put it two
codes over the trained lane at tt and ss instead of six under (docs/notes/loop-vref-eye-middle.md);
the offset bench now has the same resistance in series with its driver, in every deck. Runs:
`signoff sim signoff/lane.toml offset_design --corner C --samples 20 -j 2 --out build/m_off_C20`
on commit e166fbd (cells of commit 45ebacd), the three corners side by side:

| corner | vref code (samples) | residual_mv | over 12 mV | before_mv | CPU a run (mean) |
|---|---|---|---|---|---|
| tt | 41 to 42 | 5.49 to 11.18 | 0 of 20 | 8.93 to 22.67 | 1.46 min |
| ss | 36 to 37 | 4.83 to 10.96 (19 samples) | 0 of 19 | 7.77 to 22.47 | 1.37 min |
| ff | 47 to 48 | 8.57 to 16 | 9 of 20, each at code 62 | 10.22 to 22.41 | 2.89 min |

- ss sample 5 stopped at the bench's check that its decks drew the same sample: vref's tap 0 read
  0.661418 V in offset_dc.sp and 0.661482 V in offset_op.sp, 64 uV apart against the check's
  10 uV. The two decks solve the string with different loads (cal = 0 with vref at its reset code
  against cal = 1 at the chosen code); that this moved tap 0 by 64 uV in this sample alone was not
  probed, so the sample stands as not measured.
- At ff every miss is at code 62, whose threshold now sits near 1.13 V (vref at code 47, 0.953 V):
  the comparator's trip in the lane moves at the high common mode (what is left, above), and
  16 mV marks a trip beyond the search's reach. The rule without the channel's resistance put
  code 62 near 1.10 V there and missed in 2 of 20 samples.

## On the bench of commit 90f95d8 (the termination of commit e7065ba, one charge tolerance)

Since the runs above: the termination cold (commit e7065ba, docs/notes/odt-switch-cold.md), which
moves din's levels and so vref's code; no deck of the bench takes ngspice's transient operating
point (docs/notes/offset-bench-op-fallback.md: ss sample 5 had stopped on it); one charge tolerance
of 3 fC at every corner (docs/notes/offset-bench-cut3.md, "One charge tolerance": the 10 fC carried
at ff had not converged at code 62). Runs: `signoff sim signoff/lane.toml offset --corner C
--samples 20 -j 4 --out build/off_C20` on commit 90f95d8, tt, then ss, then ff, at a load average
of 4 to 7 on 8 cores (other workers' runs):

| corner | vref code (samples) | residual_mv | over 12 mV | worst code | before_mv | cpu_min a run | run's wall time |
|---|---|---|---|---|---|---|---|
| tt | 41 to 42 (vref 0.880 to 0.885 V) | 6.475 to 11.108 (mean 8.18) | 0 of 20 | 1 in 18, 62 in 2 (samples 4, 17) | 7.908 to 21.881 | 1.00 to 1.50 (mean 1.26) | 382 s |
| ss | 36 to 37 (0.815 to 0.819 V) | 5.197 to 8.857 (mean 6.66) | 0 of 20 | 1 in 12, 62 in 7, 31 in 1 | 6.312 to 21.588 | 0.77 to 1.30 (mean 1.02) | 318 s |
| ff | 46 to 47 (0.950 to 0.954 V) | 7.15 to 11.382 (mean 8.94) | 0 of 20 | 1 in 17, 62 in 3 (samples 2, 4, 8) | 8.957 to 23.529 | 1.32 to 2.09 (mean 1.64) | 514 s |

Every sample measured: ss sample 5 gives 5.678 mV; no deck needed its gmin-stepping copy; vref's
taps in offset_dc.sp and offset_op.sp agree within 0.6 uV at tt, 2.4 uV at ss and 5.0 uV at ff
(the check's bound 10 uV). step_mv at most 0.501 mV at tt and ff and 0.71 mV at ss (sample 19).
The 60 runs took 78.2 CPU-minutes by the bench's own cpu_min (25.1, 20.3 and 32.8 at tt, ss and
ff; signoff's own work included, `/usr/bin/time`: 1,510, 1,223 and 1,972 CPU-s).

At ff code 62 now decides near 1.13 V (vref 0.950 to 0.954 V plus 30.5 steps), above the 1.10 V
that the comparator is tested to (the design review, V3); its residual there is at most 8.75 mV
(sample 2) over these samples, and the row is met at every corner. Against the runs of commit
e166fbd (m_off_ff20: 9 of 20 over, all at code 62): the same bench at ff with the 10 fC carried
there before (build/cand_1e-14, `--out build/ch_ff20`, otherwise commit 90f95d8) gives 8.256 to
12.47 mV, 2 of 20 over (sample 19, 12.47 mV at code 62; sample 20, 12.259 mV at code 1), so the
termination (its cells the one difference between those two runs: vref's code 47 to 48 before, 46
to 47 now) took seven of the nine misses and the tolerance the other two. Those two samples at 1 fC (the bench by hand on their header and
cells, build/hand/ff19_1fC and ff20_1fC, CHGTOL 1e-15): 10.381 and 11.383 mV with the codes of the
3 fC runs, against 10.255 and 11.382 mV at 3 fC.

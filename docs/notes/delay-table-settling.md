# The delay table read code 0 before the strobe path had settled

## What failed

At the crossed point ss_hot_vqhi (ss, VDD 1.71 V, VDDQ 1.26 V, 105 C, res and cap high) the link
bench stopped in its characterisation (benches/chars.sh): code 127, measured, missed the sum of
coarse 15 and fine 7 by 20.0 ps on clk1, and the check allows less than 20 ps (the sweep's record,
commit 3eb106e). Rerun on commit 258dbfb (`signoff sim sweep/pvt.toml link --corner ss_hot_vqhi
--at temp=105 --samples 0 -j 1 --out build/l_shv0`), it missed by 18.9 ps and trained. The runs
on the same commit at the locked corners (`signoff sim signoff/lane.toml link --corner C --out
build/l_C0`) missed by -7.6 and 8.9 ps at tt, -6.9 and 15.1 ps at ss and -15.9 and 12.9 ps at ff
(clk0, clk1). The delay bench measures all 128 codes. At ss_hot_vqhi its codes composed from
coarse and fine parts missed its measured ones by at most 8.2 ps on clk0 and 9.9 ps on clk1
(the delay bench's run of commit 3eb106e at that point, read from its files; that reading was
not repeated here).

## Cause

The first window read code 0 17 ns after the strobe started, and the strobe path was still
settling. Code 0 enters every code of the composed table (d(8k + f) = d(8k) + d(f) - d(0)), so
its error went into all of them, and code 127's check is its error with the sign reversed.

Scratch runs of the deck's own circuit (delays_ckt.spice of each run above) with code 0 held for
80 to 100 ns, 20 ps steps, crossings read from the saved waveforms. Each figure is the reading at
17 ns of strobe (where code 0 was read) less the one at 67 ns:

| corner | d0 | d1 | of which the pins' crossings, rising / falling | of which dqs_rx, rising / falling |
|---|---|---|---|---|
| tt | +8.9 ps | -8.7 ps | +6.7 / -5.8 ps | +0.9 / -2.4 ps |
| ff | +12.9 ps | -4.1 ps | +7.6 / -6.6 ps | +5.9 / +0.4 ps |
| ss_hot_vqhi | +1.8 ps | -16.1 ps | +6.0 / -5.1 ps | -4.7 / -11.0 ps |

Two things move:
- The channel's crossings. The operating point has DQS parked, the pins' difference at
  -0.71 V. Once the strobe runs, the mean of that difference goes to its running value (+2.6 mV):
  -4.8 mV over one period at 17 ns of strobe, -0.5 mV at 22 ns (ss_hot_vqhi). Until it gets
  there the rising crossings come late and the falling ones early.
- dqs_rx's delays, most at ss and 105 C. They grew by 4.7 ps (rising) and 11.0 ps (falling)
  from 17 to 67 ns of strobe at ss_hot_vqhi. The receiver's bias line and tails drift over the
  same time. In a scratch run of the same deck that saved them, the mean of ibias_dqs (a 10 uA
  diode with the gates of the three tail mirrors on it) rose 5.0 mV in the first 7 ns of strobe
  and fell back 4.9 mV by 72 ns; from 17 ns of strobe on, the tails' means rose a further 4.8
  to 9.2 mV. Which node sets the delays' drift was not isolated. The receiver does this at the
  start of every burst (a find, dqs-burst-start). The characterisation wants the delays of the
  running strobe, so it waits.

Read at 45 ns of strobe instead, each figure is within 0.2 ps of its value at 67 ns at tt and
ff, and within 0.9 ps (d0) and 1.7 ps (d1) at ss_hot_vqhi.

The time step was a second error, and one that changes from code to code. Against the same deck
with 5 ps steps (scratch runs of the delays chain alone at ff), 20 ps steps read the codes 10 to
28 ps late, with jumps of up to 6 ps between codes, and code 127 missed its sum by 8.8 ps on clk1
once code 0 had settled. With 10 ps steps the codes read 2 to 6 ps late, changing smoothly, and
the miss was -0.8 ps. With 20 ps and trtol 1 the accuracy was that of 10 ps, at 139 CPU-s of
transient against 107 s. With trtol 3 it was 7 to 23 ps late, at 86 s.

## Fix

The delays deck in benches/chars.sh has its own T0, 28 UI after the lane's. The strobe runs from
2 UI (`chosel stim --dqs-lead-bits 50`) and code 0 is read after 50 UI (42 ns) of strobe. All the
deck's times and `chosel deltab --t0-ps` are taken from that T0. Since it lies an even number of
UI after the lane's T0, the phases against the launches do not change. The time step is at most
10 ps, the delay bench's step. The check's 20 ps bound and the C++ composition are unchanged.

## Runs on the fix (commit 4d8bfa9)

`signoff sim signoff/lane.toml link --corner C --out build/l_C1` and the ss_hot_vqhi command
above with `--out build/l_shv1`. Before: the runs on 258dbfb named above (build/l_C0).

| corner | code 127 less its sum, clk0 / clk1 | mean phase error of the table (delay bench) | margin (UI) | window | left / right |
|---|---|---|---|---|---|
| tt, before | -7.6 / 8.9 ps | +7.0 ps (-5.2) | 0.4048 | 0.4245 | 0.2221 / 0.2024 |
| tt, after | -0.1 / 0.1 ps | -5.6 ps | 0.3980 | 0.4325 | 0.1990 / 0.2335 |
| ss, before | -6.9 / 15.1 ps | +16.6 ps (+0.8) | 0.3784 | 0.3964 | 0.1892 / 0.2072 |
| ss, after | 0.5 / 0.6 ps | +0.9 ps | 0.3652 | 0.4205 | 0.1826 / 0.2378 |
| ff, before | -15.9 / 12.9 ps | +13.2 ps (-2.1) | 0.3934 | 0.4077 | 0.1967 / 0.2110 |
| ff, after | -1.1 / -0.8 ps | -2.2 ps | 0.3961 | 0.4189 | 0.1980 / 0.2209 |
| ss_hot_vqhi, before | -1.0 / 18.9 ps | +15.3 ps (-0.22) | 0.3672 | 0.3894 | 0.2057 / 0.1836 |
| ss_hot_vqhi, after | 2.5 / 1.6 ps | -0.3 ps | 0.3756 | 0.4067 | 0.1878 / 0.2189 |

The delay bench's figures in brackets are from docs/blocks.md (tt, ss, ff, commit 2aec235) and
the sweep's record at ss_hot_vqhi on commit 3eb106e (-0.23 ps, range 2885.2 ps, in the final
sweep's record, commit 376a8a5). Each trained at every arrival and phase (6 of 6). How the table
moved, new less old over the 128 codes: d0 by -5.6, -2.1, -4.4 and -5.5 ps on average, and code
0's by -18.0, -12.8, -23.5 and -8.2 ps. d1 by -18.1, -17.7, -19.9 and -21.1 ps on average (tt,
ss, ff, ss_hot_vqhi), most at the high codes (down to -31.0 ps). Before, the composed phase
error ranged over 37 to 48 ps across the codes. Now it spans 4.5 ps at tt, 2.0 ps at ss, 7.0 ps
at ff and 3.8 ps at ss_hot_vqhi, and its mean is within 0.5 ps of the delay bench's at each point.
The span of d0 from code 0 to 127 (modulo 2 UI) is 479.8, 1207.7, 1606.5 and 1210.7 ps. The delay
bench's ranges taken modulo 2 UI are 480.2, 1213.0, 1606.9 and 1218.5 ps. The margins moved by
-0.007, -0.013, +0.003 and +0.008 UI, and every window widened, by 0.008 to 0.024 UI. The
trainer chose other delay codes from the new table (worst training at tt: code 70 against 30).
That training's point now sits 14 ps (tt) and 23 ps (ss) off the middle of its window, against
8 and 7.5 ps before, about one delay step (the table's median step is 17 and 23 ps). Why the
centring moved was not looked into.

In the final sweep (records sweep/runs/POINT.link.log on commit 79cabab: this deck on the merged
cells, with the bandgap's mend and vref's transmission gates) the link trains six of six at every
one of the twelve crossed points: margin 0.3721 (ss_hot_vqhi) to 0.4018 UI (ff_hot_lowv), at 1e-15
0.3486 to 0.3768 UI, window 0.3992 to 0.4239 UI. At ss_hot_vqhi, 0.3721 UI against the 0.3756 of
build/l_shv1 above. Each run ended with status 0, so the table's check (code 127 within 20 ps of
its sum) held at each point; the records keep the margins, not the check's figures.

## Cost

The delay table's chain is the operating point on the default solver, then the transient. Before
is the deck of commit 258dbfb and after the deck of 4d8bfa9. Each was written by that commit's
benches/chars.sh, cut before its runs start, from the header and cells of build/l_tt0 and
build/l_ff0. Each ngspice ran under `/usr/bin/time`, with the run's spice/ folder as
SPICE_USERINIT_DIR. Before and after ran side by side, one thread each, on the machine shared
with other helpers' runs (load 2.5 to 7.5 on 8 cores). They gave the same code 127 figures as the
signoff runs. In the last pair at each corner, the transient decks of the pair before ran
alone again with `rusage all`, for ngspice's counts, which do not depend on the load. User CPU:

| corner, pair | before | after | added |
|---|---|---|---|
| tt 1: chain | 48.6 s (op 3.0, transient 45.6) | 92.2 s (op 3.0, transient 89.2) | 43.6 s |
| tt 2: chain | 61.7 s | 87.5 s | 25.8 s |
| tt 3: transient | 54.7 s, 41,431 iterations, 8,901 time points | 86.7 s, 74,277 iterations, 17,995 time points | 32.0 s |
| ff 1: chain | 61.0 s (op 6.5, transient 54.5) | 93.5 s (op 6.4, transient 87.1) | 32.5 s |
| ff 2: transient | 58.9 s, 48,821 iterations, 9,451 time points | 87.7 s, 82,009 iterations, 18,355 time points | 28.9 s |

The same deck's CPU varied by a quarter between pairs. The counts are steadier: 1.79 times the
iterations at tt and 1.68 at ff. The 28 UI of settling add 16% to the simulated time (165 against
142 ns), and the 10 ps step the rest. At ss_hot_vqhi, with the settling, the chain took 65 s
with 20 ps and 100 s with 10 ps (the two side by side). CI runs the characterisation seven times
(link and lane at tt, ss and ff, and lane133), so it adds about 3 to 5 CPU-minutes. The chain is
the last of the characterisation's five runs to end: in build/l_tt0 it wrote delays.res 77 s
after the bench started, and the pulse runs had ended at 27 s. So each link and lane run ends
about 25 to 45 s later, the lane at ff in CI included. That was not measured in a CI run.

At 1.333 Gb/s (lane133's rate, tt, the same scratch chain one deck after the other and not side
by side): code 127 missed its sum by 1.1 and -0.9 ps, against -9.6 and 11.7 ps before.

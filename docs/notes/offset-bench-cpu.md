# offset bench: a run takes several CPU-minutes, not the one aimed at (M3)

**Seen.** CPU time of one run (one mismatch sample) of the offset bench, from `/usr/bin/time -v`
around `signoff sim signoff/lane.toml offset --corner C --samples N -j 1` (user time divided by
the runs), on this machine shared with other work (load average 8 to 14 on 8 cores, so slower
than a quiet CI core):

| corner | runs | user time | per run | wall |
|---|---|---|---|---|
| tt | 2 (`--samples 2`) | 1477 s | 739 s (12.3 min) | 24 min 43 s |
| ss | 1 (`--samples 0`, no mismatch) | 427 s | 427 s (7.1 min) | 7 min 19 s |
| ff | 1 (`--samples 0`, no mismatch) | 644 s | 644 s (10.7 min) | 10 min 54 s |

Without mismatch the eight slicers trip together and the fine staircases are short, so the ss
and ff figures are lower bounds for runs with mismatch. The aim was about 1 CPU-minute a run at ss (60 runs in CI: 20 samples at each of three corners).

**Cause.** Two parts, both measured on a copy of the deck at tt (ngspice `rusage all`):
- Set-up: 18.0 s of subcircuit and parameter expansion and 7.9 s of parsing before the first
  analysis, every run (among the kit's instances, the eight ladders' 656 res_high_po units and
  vref's 267; 5,635 circuit equations).
- Transients: 10.3 s for 3.7 ns of the eight slicers (295 time points, 1,080 iterations; 6.0 s
  of it loading the devices, 1.6 s factoring), about 2.8 s a simulated ns. A run simulates 6
  calibration trials of 2 cycles and 6 staircases of 11 to 51 cycles: roughly 150 to 250 ns.
  The KLU solver gave 10.5 s for the same 3.7 ns and `bypass=1` 8.5 s (one run each, on the
  loaded machine): neither is the order of magnitude needed.

**What was done.** The staircases start at the operating point (no settling run), the
calibration reads the second decision of a two-cycle trial (the first is wrong:
docs/notes/offset-first-decision.md), the coarse staircase has 3 mV steps over the predictions
+-15 mV, and the fine staircase walks only the union of the slicers' brackets. What it still
costs is mostly the fine staircase at threshold codes 1 and 62, where the calibration codes push
some slicers' codes past 0 or 63 and their predictions (and brackets) spread over 10 to 20 mV.

**Not done (next steps, by expected gain).** Separate staircases for the two phases (din moved
twice a period, each phase's four slicers on their own levels: the fine union of four brackets
instead of eight); fine windows sized by the coarse step alone once the drift within a transient
(docs/notes/offset-bench-drift.md) is removed.

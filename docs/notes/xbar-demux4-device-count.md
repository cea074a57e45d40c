# xbar and demux4: fewer devices for the lane's simulation

## Cause

Simulation cost. The whole transistor lane must run in ngspice within the CI time limit, and
xbar (312 MOS) and demux4 (180 MOS) were among its largest device counts; the lane holds two of
each, 984 MOS between them. Neither block failed a figure.

## What was done

**xbar, 312 to 168 MOS.** The one-level selection (per history a static decode of two
inverters, four NAND2 and four inverters, then four one-hot transmission gates into the output
inverter: 38 devices) became two levels driven straight by the history's own assignment bits,
so only their complements are needed: a[2h] picks within each pair of inverted slicer outputs
by transmission gates, and a[2h+1] enables one of two tristate inverters onto y, whose static
select devices are wide (20 devices a history). The four shared input inverters went from
3/7.5 to 3.5/8.75.

**demux4, 180 to 84 MOS.** The eight static master-slave flip-flops of tristate inverters with
clocked keepers (22 devices each) became dynamic flip-flops of clocked inverters (C2MOS, 8
devices each, the clocked devices next to the held node). The output register's slaves drive q
directly, and each q has a keeper (an inverter and a weak inverter back, 2 um long), so the
words are static through clk150's low half and through the reset; the dynamic nodes left hold
at most 833 ps (shift register) or 3.3 ns (output register masters, while clk150 is high).

**demux4_design** now has four instances: d 40 ps after (hold) or 100 ps before (setup) the
clk0 edge, each with clk150 rising 230 or 400 ps after a clk0 falling edge (it was 150 ps; the
clkgen bench reads c150_delay_ps 230 at ff, 297 at tt, 399 at ss). Each word must also stay on its side of vdd/2 until 50 ps
before the next clk150 edge (new), and the largest move from the rail over that time is
printed as hold_mv.

## Tried and not kept

Local copies, not committed; `signoff sim signoff/lane.toml BENCH --corner ss`.

- xbar as a two-level transmission-gate tree into each history's output inverter (152 MOS):
  loop_design loop_ps 741 (735 with the input inverters at 3.5/8.75, 759 with the second level
  at 2/2). One more gate in series, with the output inverter's gate behind both.
- The same tree with n pass devices only and a p level restorer: xbar_design tpd_ps 268 (the
  rising edges through n devices).
- xbar with the tristate inverters' select devices at 4/10: loop_ps 728, 27 ps over 6/20.
- demux4 with an inverter on d ahead of the first master: demux4_design failed 5 bits with d
  100 ps before the edge (d's inverter and the master's p stack took longer than that).
- demux4 with the output inverter after each slave and a keeper 1 um long: tcq_ps 580 at ff,
  where the keeper's n device held the slave's node against its p stack for some 490 ps.

## Figures

Before: the cells at the branch point (main, "Merge branch 'helper/dqs'"); demux4's before
figures are of the old demux4 on the new demux4_design. After: the cells as committed.
Each figure is from `signoff sim signoff/lane.toml BENCH --corner C`.

| bench, figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| loop_design failures | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_design loop_ps (row: 750 at ss) | 665 | 701 | 573 | 601 | 507 | 520 |
| loop_design loop50_ps | 620 | 653 | 535 | 561 | 477 | 496 |
| loop_design p_xbar_uw | 73.7 | 111.7 | 77.3 | 117.7 | 80.5 | 123.0 |
| xbar_design failures | 0 | 0 | 0 | 0 | 0 | 0 |
| xbar_design tpd_ps, s to y (budget: 70 at ss) | 125 | 158 | 97 | 125 | 73 | 91 |
| xbar_design tset_ps | 211 | 270 | 151 | 206 | 109 | 161 |
| xbar_design cin_s_ff | 13.9 | 15.3 | 14.8 | 16.2 | 14.1 | 17.1 |
| demux4_design failures | 0 | 0 | 0 | 0 | 0 | 0 |
| demux4_design tcq_ps | 389 | 231 | 289 | 196 | 227 | 179 |
| demux4_design hold_mv | 0.6 | 11.6 | 0.5 | 10.8 | 0.5 | 9.9 |
| demux4_design p_demux4_uw | 94.0 | 54.8 | 103.3 | 60.6 | 109.3 | 65.7 |
| demux4_design cin_d_ff | 3.69 | 3.30 | 3.74 | 3.33 | 3.62 | 3.35 |

- The crossbar's 70 ps budget was not met before and is met less now: s to y is 33 ps longer at
  ss. The loop keeps 49 ps to the row's 750 ps at ss (85 before); its 50 % point, 653 ps, is
  within the architecture's 660.
- The crossbar's input load grew: with the slicer output's 8 fF of wire, 23.3 fF at ss and
  25.1 fF at ff, against the 25 fF that the srlatch bench loads q with.
- The crossbar draws more (p_xbar_uw): half of the first-level gates are on whether their pair
  is used or not, so each slicer output also swings the m nodes of the histories that don't use
  it. The demux4 draws less; the two figures come from different benches and don't add.
- Leakage: demux4_design at tt and at ff with `--at temp=105` (outside the three corners):
  0 failures, hold_mv 10.3 and 12.2.
- Wall time, one run each at tt on this machine: loop_design 68.4 s before, 37.8 s after;
  xbar_design 31.5 s and 32.4 s; demux4_design (the new deck) 58.6 s and 23.5 s. The lane
  itself was not run with the new blocks.

Probes, on generator copies run by hand (not committed): demux4_design with 100 ps clock and
data edges (clkgen's slowest 20-80 % edge is 54 ps at ss in its bench), 0 failures at ss and ff; d 80 ps before the edge passes at ss and 60 ps fails, as
in "demux4: the shift register's master missed phase 1's late decision"; d 10 ps after the
edge passes at ff. loop_design with clk1 skewed +10 and -10 ps at ff and +10 ps at ss: 0
failures, loop_ps 518, 521, 702.

## Not covered

- No bench puts more than two histories on one slicer. A hand deck (not kept), ss, s to the
  muxtree's xo: all eight histories on slicer 0, 248 to 257 ps (the design before: 261 to 269);
  three histories on it, 199 to 213 ps (before: 193 to 194).
- A clk150 stopped while high leaves the output register's masters dynamic; not checked.

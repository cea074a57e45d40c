# xbar: one level of gates, on only for the assigned slicer

## What was asked

The architecture gives the crossbar 70 ps of the critical loop at ss, from the slicer's q at 50%
to y at 50% (Budgets, "Critical loop"; design review T2): `xbar_ps` of the loop bench. Four
sizings of the two-level selection reached 152 ps at best (note "xbar: widths on the data path").
Each slicer's shared input inverter carried the crossbar's branching: eight gates' diffusion and
the m nodes of four to eight histories, each with a tristate's data gates, whether or not the
history used that slicer. The ports and the function stay as they are.

## Cause

In the two-level selection a[2h] closed one gate of each pair, so every sb drove the m node of
each history whose a[2h] matched its slicer, and each m node carried the 1.5/3.4 data gates of a
tristate inverter that a[2h+1] might leave disabled. In the loop bench's assignment that is four m
nodes on each sb where two are used; with all eight histories on one slicer it is eight.

## Result

The one-level selection below took the crossbar from 153 to 110 ps at ss in the loop bench and the
loop from 650 to 614 ps, 0 failures at ss, tt and ff, and the lane at ss passed on it (0 bit
errors). It was not kept: with 312 MOS against 168, a window of the lane at ss took 28% more CPU
time than the same window with the two-level cell, both started together (below, "Lane"), where
a few more devices were acceptable only if the lane's CPU time did not grow noticeably. The cell is
in commit e11a145; the two-level selection is back in cells/xbar.spice (commit bae5e33), and the
pending row `xbar-delay` keeps 153 ps at ss.

## The one-level selection (commit e11a145)

One level of transmission gates per history, each on only while the history's assignment names
its slicer, into one output inverter:

- decode: a1, a0 inverted, four NAND2 and four inverters give the four one-hot enables and their
  complements, all minimum; static, since the assignment changes only in training;
- gates: four transmission gates, 1.9 n (low threshold) / 0.8 p, from sb0..sb3 onto m;
- output: one inverter, 1.6 n (low threshold) / 4.5 p, from m onto y;
- input: the four shared inverters, 6.2 n (low threshold) / 10 p.

Each sb then carries eight gate diffusions and the m nodes of the histories that use its slicer
(two in the loop bench), each m node four diffusions and the output inverter's gate. The data
path is two inverters with one gate between, and no stacked device. The device count goes from
168 to 312 MOS: 38 a history (4 inverting the assignment bits, 24 in the decode, 8 in the gates,
2 in the output) and 8 in the shared inverters; 28 of the 38 are static. The architecture's block
table (Blocks) asks for the crossbar sized for speed, not for device count (T2). The lane's CPU time on
this cell is under "Lane" below.

## Runs

Loop figures: `signoff sim signoff/lane.toml loop --corner C --out build/NAME`; ss -40 C:
`signoff sim sweep/pvt.toml loop --corner ss_cold --samples 0 -j 1 --out build/NAME`. The runs
before the change are on commit 45ebacd (the rdac6 and strongarm fix of note "loop: code-62
decisions that never rise"); the runs after are on the device lines of commit e11a145 (the cell
as run; only its comments were rewritten before that commit).

| figure | ss before (xb2_base) | ss (xb2_a1) | tt (xb2_a1_tt) | ff (xb2_a1_ff) |
|---|---|---|---|---|
| failures | 0 | 0 | 0 | 0 |
| xbar_ps (architecture: 70 at ss) | 153 | 110 | 84 | 61 |
| sq_ps / tree_ps | 302 / 209 | 302 / 184 | 218 / 133 | 156 / 99 |
| loop_ps (row 750 at ss) | 650 | 614 | 441 | 322 |
| loop_c1_ps late / early | 650 / 646 | 608 / 614 | 439 / 441 | 317 / 321 |
| loop_c62_ps late / early | 613 / 615 | 593 / 596 | 428 / 432 | 322 / 321 |

tt and ff were not run before the change on commit 45ebacd. Per decision at ss (run xb2_a1),
the crossbar's part is 99 to 110 ps over the critical decisions of both runs: 102 to 110 ps in
the code-1 section, 99 to 110 ps in the code-62 section (151 and 153 ps at most before, run
xb2_base). The tree's part falls with it (209 to 184 ps): y's edges are faster.

At ss -40 C (`signoff sim sweep/pvt.toml loop --corner ss_cold --samples 0 -j 1 --out
build/xb2_cold`) the run failed 31 decisions, loop_ps 886, and this does not measure the crossbar.
In both of its runs the transient's operating point failed (dynamic and true gmin stepping, then
source stepping) and ngspice's transient operating point took its place, which left the DAC
nodes far from their levels: the bench prints thresholds of 628 mV (code 1) and 985 mV (code 62)
at its first operating point, which converged, and drifts of -110 to -114 mV (code 1) and -168
to -177 mV (code 62) at the end of each run (+2.9 to +5.9 and -4.0 to -6.4 mV at ss, run
xb2_a1). A hand copy of the late run with more nodes saved (build/xb2_dbg, signoff's start-up
file, stopped after its initial solution) starts with phase 0's code-1 node at 513 mV while
vlo is 606 mV and vhi 1006 mV; the same copy with `.options itl1=1000` (build/xb2_cold_itl) failed
its operating point in the same way and was stopped. How the offset nodes turn into the failed
decisions was not analysed. The loop at ss -40 C on this cell is therefore not known. The
crossbar alone there, `signoff sim sweep/pvt.toml xbar_design --corner ss_cold --samples 0 -j 1
--out build/xb2_a1_xd_cold`: 0 failures, tpd_ps 100, tset_ps 193, cin_s_ff 20.3; on the scratch
deck at ss -40 C, rising y 106 ps and falling y 99 ps. The two-level cell at ss -40 C (the
cells of commit 45ebacd; run build/xb2_cold_base): 0 failures, loop_ps 798
(c1 798 / 763, c62 782 / 721), sq_ps 493, xbar_ps 154, tree_ps 210. There too an operating point
failed gmin and source stepping, but it was the bench's first, which sets the starting
references only: it printed thresholds of 504 and 799 mV, and the run ended 125 and 182 to 191 mV
above them, at the levels the one-level run started from. The loop bench's operating point at
ss -40 C is fragile whatever the crossbar; which of its operating points fails follows the
netlist.

The crossbar alone, `signoff sim signoff/lane.toml xbar_design --corner C --out build/NAME`
(every history takes every slicer once; the figures before from note "xbar: widths on the data
path", runs build/xb_xd_C, on the same cell as xb2_base):

| figure | ss before | ss (xb2_a1_xd) | tt before | tt (xb2_a1_xd_tt) | ff before | ff (xb2_a1_xd_ff) |
|---|---|---|---|---|---|---|
| failures | 0 | 0 | 0 | 0 | 0 | 0 |
| tpd_ps, s to y | 153 | 104 | 110 | 79 | 89 | 60 |
| tset_ps, s to y within 10% of its rail | 292 | 215 | 225 | 151 | 178 | 108 |
| cin_s_ff, input load on each s | 23.3 | 22.5 | 22.8 | 22.7 | 23.1 | 23.5 |

The SR latch's load is about what it was: 22.5 to 23.5 fF, 30.5 to 31.5 fF with the wire, against
the 25 fF with wire that it was sized for (the overrun comes from the sizing before, note "xbar:
widths on the data path").

## Attempts

Each structure was first run on a scratch deck (build/xb2p, not kept; about 20 CPU-seconds a
run), as in note "xbar: widths on the data path": one comparator and its SR latch drive one s
(8 fF of wire), 20 mV about 0.84 V, toggling every cycle; the other three s held at 0; the
crossbar with the loop bench's phase-0 assignment; each y loaded by a copy of the muxtree's load
(its gate on into an xo with seven off gates' diffusion, the keeper off, xo's two inverters and
35 fF). Figures at ss, s at 50% to y at 50%, worst over the two histories on the moving slicer,
rising y / falling y; input load = the charge that the crossbar draws from s per edge, over vdd.

| structure (devices a history) | sizes, n/p um | rising y | falling y | input load |
|---|---|---|---|---|
| two-level selection as it stood (20) | input 5/12.5; gates 1/1; tristates 1.5/3.4, select 12/30 | 149 ps | 115 ps (154 with the others at 1) | 24.4 fF |
| one level, each gate a series pair of n and of p devices on the assignment bits and their complements, no decode (22) | input 5/10; each device 2/2; output 1.6/4.5 | 182 ps | 168 ps | 21.4 fF |
| two levels of transmission gates, by a[2h] then a[2h+1], into an output inverter (18) | input 5/10; gates 1.5/1.2, then 1.5/1.5; output 1.6/4.5 | 160 ps | 172 ps | 21.4 fF |
| one decoded level straight from s (no shared inverter), then two inverters a history (40) | gates 1/1; inverters 0.8/2, then 2/4.5 | 144 ps | 111 ps | 31.7 fF |
| one level, n devices on a NOR2 decode, p side a series pair on the bits (34) | input 6.2/10; gates 1.9 n, 1.6 p each of the pair; output 1.6/4.5 | 141 ps | 111 ps | 23.4 fF |
| one decoded level (38), as committed | input 6.2/10; gates 1.9/0.8; output 1.6/4.5 | 108 ps | 104 ps | 23.4 fF |

The four structures that were not kept were run at the sizes in the table only, not searched.

The series pairs and the second level of gates put two devices in series in the data path and
more diffusion on each sb and m node; without the shared inverter the latch drives the histories'
m nodes through the gates, and a small first inverter per history then drives the output
inverter. The committed sizes come from a coordinate search on the scratch deck (37 points, rising y
with the other slicers at 0; input n 4 to 7.81 and p 8 to 15.6, gates n 1.2 to 2.35 and p 0.77
to 1.88, output n 1.28 to 2.5 and p 3.6 to 5.62), kept to an input load no larger than the
cell's before: its best was 107.5 ps (6.25/10, 1.88/0.77, 1.6/4.5, rounded for the cell);
7.81/10 at the input gave 106.5 ps at 26.1 fF.

Stage delays at the search's best (scratch deck, ss): rising y, input inverter 25 ps, gate
40 ps, output inverter 43 ps; falling y, 42, 16 and 47 ps. The m nodes of the two histories that
use a slicer (the output inverter's 6.1 um of gate each, with four diffusions) are most of sb's
load and the eight off gates' diffusions much of the rest.

## Why 70 ps stays out of reach

Every path from s to a y passes two inverting stages (y = s) and one selection. The output
inverter drives the muxtree's gate and, through it, xo; its gate has to be carried by sb through
the gate, once for each history that uses the slicer, and sb's inverter is bounded by what the SR
latch can drive. At these loads two gain stages and a gate take about 105 ps at ss on the
scratch deck whatever the sizes in the ranges above. A third gain stage would take a fourth
inversion. If each history had its own first gain stage, with the selection after it, the
latch's share of about 23 fF would leave each of the eight histories about 3 fF of gate. The
slicer's qb as a second input (no inversion needed at the input) changes the ports of xbar and rx_lane and the
loop and lane benches, which this change was not to touch.

## Not covered

- With all eight histories on one slicer (scratch deck, ss): rising y 145 ps, falling y 182 ps;
  the cell before 174 and 140 ps. The loop bench puts two histories on each slicer.
- The loop at the other crossed points of the sweep was not run on the one-level cell; ss -40 C
  is above.

## Lane

The lane at ss on the one-level cell, `signoff sim signoff/lane.toml lane --corner ss --out
build/xb2_lane` after `make -j2 model` (trained assignments 0x05af and 0x11bb, two histories on
each slicer): 0 bit errors of 330, eye 308.49 mV and 0.7958 UI, model errors 3.255% in height and
0.8% in width, energy 6.1295 pJ, cpu_min 40.07 (40.0 CPU-minutes by `/usr/bin/time` on signoff,
21.5 minutes of wall time). No lane was run on commit 45ebacd with the two-level cell.

CPU time, the cell before against the one-level cell, started together: window a of that run
(its deck, build/xb2_lane/spec/lane/ss/lane_a.sp, copied with the same codes and stimulus into
build/cpu_lane/old and build/cpu_lane/new, the old one with the two-level xbar in its cells
file; `ngspice -b` with signoff's start-up file, one thread each):

| figure | two-level (168 MOS) | one-level (312 MOS) |
|---|---|---|
| user time | 761 s | 973 s |
| transient load time | 500 s | 625 s |
| transient iterations / time points | 52888 / 11409 | 53202 / 11449 |
| transient factor / truncation time | 77 / 23 s | 87 / 34 s |
| circuit equations | 14382 | 15934 |

The iterations and time points are the same within 1%: most of the 28% is in loading the 288
added devices (224 of each crossbar's 312 are the static decode), the rest in the larger matrix
and the truncation-error checks. xbar_design alone at tt, both decks
started together (build/cpu): 52.4 s against 64.6 s. The lane already costs more than the
architecture's 30 CPU-minutes a corner (pending row `lane-cpu`).

# xbar: widths on the data path

## What was asked

The architecture gives the crossbar 70 ps of the critical loop at ss, from the slicer's q at 50%
to y at 50% (Budgets, "Critical loop"), and the design review (T2) asks for it by sizing:
`xbar_ps` of the loop bench at most 70 ps at ss, with the 168 MOS kept. The review reads the
crossbar's data path as cut to minimum widths for simulation time. It was not: the cell at the
branch point (commit 56a66c9) had its device count cut ("xbar and demux4: fewer devices for the
lane's simulation"), but its data path was sized then by loop runs: input inverters 3.5/8.75,
first-level gates 1.5/1.2, tristate data devices 2/4.5 with select devices 6/20 (n/p, um).

## Result

Widths alone do not reach 70 ps at ss. Four sets of sizes were run on the loop bench at ss. The
one committed takes the crossbar from 170 to 152 ps at ss, with the loop at 649 ps against 650
before (the row binds 750 ps) and no failed decision. It does this by a larger input inverter,
5/12.5 against 3.5/8.75, which puts 23.3 fF on each SR-latch output at ss (15.3 before), 31 fF with the
wire, against the 25 fF that the latch was sized for. At the latch's own load the best found was 163 ps. The
pending row `xbar-delay` keeps the miss with this figure. The structure left untried below was
tried next: one level of gates, each on only for its history's assigned slicer, took the crossbar
to 110 ps at ss, but was not kept for the lane's CPU time (note "xbar: one level of gates, on
only for the assigned slicer").

## Runs

Each loop figure comes from `signoff sim signoff/lane.toml loop --corner C --out build/NAME`. Every
run used this branch's decks, which are those of commit 56a66c9, and differed only in
`cells/xbar.spice`. NAME is given in the tables. The xb_a2 runs used the device lines of commit
4ba9e6d, which commits the cell with its comments rewritten. CPU time was 8.4 to 11.2 minutes a run (user time, on a loaded machine).

| run | sizes (n/p um): input inverter; level-1 gate; tristate data; tristate select |
|---|---|
| xb_base, xb_base_tt | 3.5/8.75; 1.5/1.2; 2/4.5; 6/20 (the branch point) |
| xb_a1 (attempt 1) | 3.5/8.75; 1.0/1.0; 1.5/3.4; 12/30 |
| xb_a2, xb_a2_tt, xb_a2_ff (attempt 2, committed) | 5/12.5; 1.0/1.0; 1.5/3.4; 12/30 |
| xb_a3 (attempt 3) | 4.5/7.75; 1.4/1.04; 1.95/4.5; 12/30 |
| xb_fin_ss, xb_fin_tt (attempt 4) | 4.5/7.75; 1.1/1.0; 2.2/3.8; 8/12 |

Loop bench at ss:

| run | xbar_ps | sq_ps | tree_ps | loop_ps (row 750) | loop_c1_ps | loop_c62_ps | failures |
|---|---|---|---|---|---|---|---|
| xb_base | 170 | 289 | 201 | 650 | 650 | 631 | 0 |
| xb_a1 | 164 | 288 | 207 | 654 | 654 | 632 | 0 |
| xb_a2 (committed) | 152 | 290 | 208 | 649 | 649 | 628 | 0 |
| xb_a3 | 181 | 288 | 203 | 645 | 645 | 621 | 0 |
| xb_fin_ss | 163 | 288 | 205 | 656 | 656 | 630 | 0 |

Every xbar_ps here is over the architecture's 70 ps. Per decision, the crossbar's largest parts are the rising
decisions of the code-1 section (bits 10, 11, 14 and 15, slicer 0 moving with the other three
at 0) and the falling ones of the code-62 section (bits 23, 24, 27 and 28, slicer 1 moving with
the other three at 1). From the runs' logs, late run, bits 10 and 23:

| run | bit 10: crossbar, tree, settled | bit 23: crossbar, tree |
|---|---|---|
| xb_base | 160, 184, 650 ps | 170, 174 ps |
| xb_a1 | 161, 187, 654 ps | 164, 179 ps |
| xb_a2 | 151, 187, 649 ps | 151, 180 ps |
| xb_a3 | 146, 183, 634 ps | 181, 172 ps |
| xb_fin_ss | 163, 189, 656 ps | 160, 171 ps |

The loop's worst is in the code-1 section in every run. Attempt 3 favoured that edge and
gave the shortest loop, 645 ps, but its crossbar figure is set by the code-62 falling edge at
181 ps.

Other corners, the committed cell against the branch point:

| figure | tt before (xb_base_tt) | tt after (xb_a2_tt) | ff after (xb_a2_ff) |
|---|---|---|---|
| xbar_ps | 123 | 117 | 92 |
| sq_ps / tree_ps | 406 / 139 | 409 / 141 | 388 / 107 |
| loop_ps (row: 750 at ss only) | 660 | 650 | 584 |
| loop_c1_ps / loop_c62_ps | 475 / 660 | 476 / 650 | 351 / 584 |
| failures | 0 | 0 | 0 |

At tt on the branch point, the loop is 660 ps with 0 failures (run xb_base_tt). The pending row
`loop-code62-tt` gives 787 ps there from an earlier deck, so that row's figure is out of date.
With the committed cell the loop is 650 ps at tt, still set by the code-62 early run.
The code-62 decision that meets the other phase's precharge still takes 406 ps from clock to q
at tt (sq_ps), which is most of that loop. Attempt 4 at tt: loop 614 ps, xbar 126, sq 406, tree
140, 0 failures (xb_fin_tt). ff was not run before the change.

## Scratch proxy, and why widths stop short

The sizes were searched on a scratch deck (build/xbp, not kept) with about 20 s of CPU a run.
It holds one comparator (20 mV at 0.84 V common mode) and its SR latch driving one s with 8 fF
of wire, and the crossbar with the loop bench's phase-0 assignment. Each y carries the muxtree's
load as a copy: its gate on into an xo that has seven gates' diffusion, the keeper, xo's two
inverters and 35 fF. The other three s are held at 0 (the code-1 case, slicer 0 moving) or at 1
(the code-62 case, slicer 1 moving). On the sizes run on both the proxy and the loop bench, it
agreed within 1 to 3 ps with the loop's per-decision crossbar parts:

| sizes | proxy c1 rise / c62 fall | loop bit 10 / bit 23 |
|---|---|---|
| branch point | 158 / 172 | 160 / 170 |
| attempt 2 | 148 / 154 | 151 / 151 |
| attempt 3 | 144 / 182 | 146 / 181 |

An earlier form of the proxy moved all four slicers together, which misled. The off gates and
the disabled tristates then carried moving nodes, and attempt 1, chosen on it, gained 15 ps
there but 6 ps in the loop.

Stage delays at the branch point's sizes (proxy, ss, code-1 case, rising y): input inverter
41 ps, level-1 gate 40 ps, tristate 77 ps. The tristate drives y through its two-high p stack:
y carries the two tristates' diffusion, the muxtree's gate and, through it, xo (about 20 fF). The input
inverter drives the crossbar's branching: eight gates' diffusion, plus the m nodes of the four
histories whose a[2h] matches its slicer (eight at worst), each m node two diffusions and one
tristate's data gates. That inverter's own input is bounded by what the SR latch can drive.
Wider tristates would speed y, but they load m and so the input inverter. Wider gates load sb
eightfold.

- At the input inverter's gate width before (12.25 um, about 15 fF on s), a coordinate search
  over the other sizes and the inverter's n/p split found at best 161 ps (the worse of the two
  cases). Rounded, that is attempt 4: 163 ps in the loop.
- With a larger input inverter the crossbar gets faster, but time moves into the SR latch.
  Proxy, code-1 case only, each input with its own data-path sizes (the latch's set delay in
  brackets): 3.5/8.75, 158 ps (51 ps); 5/12.5, 148 ps (56 ps); 7/12, 132 ps (58 ps); 10/17,
  125 ps (67 ps).
- The split into parts is not conserved. A y that reaches 50% sooner on a slower edge leaves
  more to the tree (attempt 1: crossbar 6 ps less, tree 6 ps more). So the crossbar's 50%-to-50%
  share is not what it costs the loop.

Extrapolated from the input-size trend, and not run: 70 ps at ss would take an input several
times the SR latch's 25 fF, with the time moved into the latch. In this topology the crossbar's
share comes from the branching at sb, not from widths. What is left is structural, and was not
tried here:
- fewer m nodes on each sb (a level-1 gate that is on only when its history uses that slicer,
  at the cost of a decode);
- the slicer's qb as a second input, which is unloaded today and would halve the branching on
  each output (ports of xbar and rx_lane);
- a gain stage between the gate level and y.

## Also tried, not kept

- The tristates with the select devices next to y and the data devices at the rails, same
  devices (proxy): 184 to 206 ps. The wide select devices' diffusion then sits on y in both
  tristates.
- Select devices 6/15 with data 1.7/5, gates 1.4/0.8 and input 4.5/7.75 (proxy): the code-62
  falling y took 200 ps. The search then widened the n data and select devices (2.2 and 7.8):
  narrow n sides slow the falling y more than the smaller inner diffusion speeds it.

## Crossbar alone

`signoff sim signoff/lane.toml xbar_design --corner C --out build/xb_xd_C` on the committed cell
(the branch point's figures from "xbar and demux4: fewer devices for the lane's simulation"):

| figure | ss | tt | ff |
|---|---|---|---|
| failures | 0 | 0 | 0 |
| tpd_ps, s to y (was 158 / 125 / 91) | 153 | 110 | 89 |
| tset_ps, s to y within 10% of its rail (was 270 / 206 / 161) | 292 | 225 | 178 |
| cin_s_ff (was 15.3 / 16.2 / 17.1) | 23.3 | 22.8 | 23.1 |

The 50% delay improves a little, but y settles later: the smaller tristate data devices give
a slower edge. This is the same effect as the tree's larger part in the loop bench.

## Lane

The lane at ss on the committed cell: `signoff sim signoff/lane.toml lane --corner ss --out
build/xb_lane`, run after `make model`, 30.7 CPU-minutes. The figures before are those of the
two-window lane in the CI run of commit 71b3e8a (the README's results and "lane: solver
options", run 4).

| figure at ss | before | after (xb_lane) |
|---|---|---|
| bit errors | 0 of 330 | 0 of 330 |
| eye height | 308.41 mV | 307.68 mV |
| eye width | 0.7937 UI | 0.7997 UI |
| model height / width error | 3.24 / 1.12 % | 3.52 / 1.00 % |
| energy | 6.147 pJ | 6.114 pJ |

The lane was not run at tt or ff on the new cell.

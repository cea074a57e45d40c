# muxtree: the tree as named, third attempt (L4)

## What was tried

The specification names a pipelined 8:1 tree whose last 2:1 stage is steered by the previous
bit: 8:4 by dm3, 4:2 by dm2, 2:1 by dm1, then the decision latch. The first two attempts are in
"muxtree and xbar: the first data paths were too slow for the loop". The third (a local copy of
`cells/muxtree.spice`, same ports, dm2 latch and dm3 flip-flop unchanged; not committed):

- 8:4 by dm3 and 4:2 by dm2 as two levels of transmission gates (1.2/1.5, low-threshold n)
  driven straight by dm3, dm3b, dm2, dm2b. Both selects are held from the falling edge before
  the evaluation (dm2 by its latch, dm3 by its flip-flop), so these gates are set a half cycle
  before the data come and only the data pass them.
- the two candidates u0 and u1 (d[n-1] = 0 and 1), each inverted by a 2/5 inverter;
- the last 2:1 by dm1 with the decision latch in it: two gates (1.5/2) onto xo, opened by
  g1 = clk and dm1, g0 = clk and not dm1 (a NAND2 and an inverter each), a keeper from q on xo
  while clk is low;
- q = not xo by one 3.5/8.75 inverter.

On the data path: gate, gate, inverter, gate, inverter (the merged level: gate, inverter,
inverter). A second sizing with 3/7.5 candidate inverters and 2/2.5 last gates was slower
(793 ps at ss in loop_design against 784).

## Figures

`signoff sim signoff/lane.toml BENCH --corner C` with the local copy in place of the cell:

| bench, figure | merged level (committed) ss / tt / ff | tree as named ss / tt / ff |
|---|---|---|
| loop_design failures | 0 / 0 / 0 | 0 / 0 / 0 |
| loop_design loop_ps (ideal slicer outputs at 310 ps) | 701 / 601 / 520 | 784 / 655 / 560 |
| loop_design p_muxtree_uw | 65.0 at ss | 70.1 / 76.0 / 82.6 |
| loop (real slicers, deck of commit b7dfcb4) at ss: loop_c1_ps, code 1, worse of clk1 +-81 ps | 658 | 731 |
| loop at ss: tree and latch, y to d at 50 %, code-1 decisions | 182 to 185 | 252 to 261 |
| loop at ss: loop_c62_ps | 887 (not a loop figure: see below) | 888 |
| loop at ss: failures | 12 | 12 |

## Why it is slower

The two extra transmission gates in series each add their channel and the diffusions of the
gates beside them to the node they drive (three on each w node, three on each u node): about
an inverter's delay each at ss (the first note's characterisation: a gate that is on costs about
as much as an inverter). The merged level puts one gate between the crossbar and the latch's
node, because all three selects come before the data; in this half-rate loop dm1 is settled
some 150 ps before the phase's own edge, so steering by it last buys no time, and the tree as
named only lengthens the data's path by 83 ps at ss (loop_design).

## Decision

The merged level stays in `cells/muxtree.spice`. The tree as named passes loop_design at every
corner (0 failures) and keeps the code-1 half of the real-slicer loop at 731 ps at ss, 19 ps
inside 750; the loop bench fails its code-62 half with either tree (the phase-1 slicer at
code 62 takes its first rising decision as a 0 and the wrong history carries the error on:
docs/notes/loop-threshold-drift.md and the bench's log), so no figure shows the named tree
within 750 ps at the worse of codes 1 and 62, and it is 73 ps slower than the merged level
there. L4 stays listed: the tree as named, 731 ps at code 1 at ss, code 62 not measured.

# muxtree and xbar: the first data paths were too slow for the loop

## What failed

The path from a slicer's output s to the decision q (crossbar, tree, decision latch, wire)
has 350 ps of the critical loop at ss. The first two versions missed it by far, at tt already:

1. Tristate inverters everywhere: the crossbar a two-level tree of tristate-inverter 2:1
   stages, the tree three such stages (8:4 by dm3, 4:2 by dm2, 2:1 by dm1 with the clock in
   the enables) and an output inverter. `signoff sim signoff/lane.toml loop_design --corner tt`
   on that version (not committed): loop_ps 876, 50 % at 797, so about 490 ps from s to q at
   50 %. The waveforms showed 60 to 100 ps for every stage at tt.
2. Transmission gates with inverters between: the crossbar's shared input inverters and a
   two-level gate tree, the tree's one-hot 4:1 gates by (dm2, dm3), an inverter, the 2:1
   gates by dm1 and clk, two inverters. Same run on that version (not committed): 50 % at
   728 ps, about 420 ps from s to q at 50 %.

## Cause

In this kit a stacked stage costs more than logical effort suggests: on a characterisation
deck run by hand with `signoff sim` (not kept), a tristate inverter (1/2 n/p, two devices in
series, a second one's diffusion on its output) driving its like took 74 ps at ss, an inverter
(1/2) driving its like 33 ps. The p
device is the weak one. A transmission gate that is on adds its channel (about 1.25 fF a um of
width) and its diffusion to the node it drives, so two gates in a row without gain between
them, or eight diffusions on one node, cost about an inverter each. The first versions had six
gain stages, or four with four gates in the path.

## Fix

All the tree's selects are still long before the data come (dm2 and dm3 are held from before
the clock edge, dm1 is held by the other phase's decision latch), so the three levels of the
tree and the latch became one level of transmission gates, each enabled by
g_h = clk and (history = h), made by a NAND4 ahead of the data. The crossbar's 4:1 is one level
of gates with a one-hot decode of the static assignment. The path is now four inverters (the
least that the ports allow: the crossbar gives y = s and isolates the SR latch, the tree drives
q) and two levels of gates, with low-threshold n devices on it. `loop_design`: loop_ps 665 ss,
573 tt, 507 ff (path 355, 263, 197 ps), still 5 ps over the path's 350 at ss, within the
row's 750 with 85 ps to spare. The crossbar was later rebuilt with about half the devices for
the lane's simulation time, a tristate inverter onto y in place of the output inverter
(docs/notes/xbar-demux4-device-count.md): loop_ps then 701 ss, 601 tt, 520 ff.

## What the bench learnt

The other phase's clock edge couples into the decision through that phase's enable gates:
about 0.14 V on q at tt, within 20 ps of the edge. The loop's settling is therefore judged until
the other phase's clock starts to move (that phase uses the decision from its edge on), and the
decision is checked over its whole hold window instead (see muxtree-decision-latch.md).

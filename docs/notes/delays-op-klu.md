# The delay table's operating point on KLU at ff

## What failed

In the CI run of commit 72d9dd5 (a fresh clone, `/usr/bin/time -v bash .ci/run`), the link and
lane benches at ff stopped in their characterisation (benches/chars.sh): the DQS path's delay
table deck, delays.sp, found no operating point. ngspice tried dynamic gmin stepping, true gmin
stepping, source stepping and the transient operating point, and each failed; every node read
nan. At tt and ss the same deck ran. The same deck with the ODT of commit 1b4aeb8 (one standard-vt
enable PMOS) converged by dynamic gmin stepping; with either of the new ODT's two enable PMOS
removed it converged too (op-only copies of the CI run's deck, run by hand with the run's
spice/ folder as SPICE_USERINIT_DIR). The circuit is two ODTs, two pads, dqs_rx, the delay line,
clkgen and the bandgap, on KLU (`.option klu`, chosen for the transient's speed).

## Cause

A convergence failure of ngspice's operating point under KLU on this circuit at ff, -40 C, not a
fault of the circuit: the same deck on ngspice's default sparse solver finds the operating point
by source stepping (bandgap at 1.1993 V, the strobe path at its parked state), and with that
solution given as node sets the KLU run converges at once, with no fallback. Node sets from the
references alone (the bandgap's nodes, as the DAC table's deck uses) did not help, and neither
did itl1 = 300.

A first try gave node sets to every node; KLU cannot place a node set on a node that an ideal
voltage source drives ("the needed element doesn't exist in the matrix, but KLU mode cannot
create a new element"), and the run ended "out of memory".

## Fix

benches/chars.sh writes the DQS path's circuit once (delays_ckt.spice) and two decks on it:
delays_op.sp, an `op` on the default solver that prints every node, and delays.sp, the transient
on KLU, which includes that solution as node sets (delays_op.inc, benches/nodeset.sh), leaving out
the nodes that an ideal source drives (read from the decks' own V lines). The two run one after
the other, beside the other characterisation runs; the operating point adds about 7 s of CPU.
Runs on the fix: `signoff sim signoff/lane.toml lane --corner ff --out build/lane_ff_fix2` and
`signoff sim signoff/lane.toml link --corner tt --out build/link_tt_fix` (figures in the README's
CI run).

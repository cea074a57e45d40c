# strongarm: a single-stage StrongARM is too slow at a 0.61 V common mode

**What failed.** A classic StrongARM (lvt input pair 9/0.15 um, tail 6 um, lvt latch NMOS 1 um,
latch PMOS 1 um, four precharge switches, two inverters on each output so that the srlatch does not
load the latch) took 528 ps at ss for a 20 mV input at a 0.61 V common mode (clk 50% to the
falling output at 50%), against 240 ps. It met the budget higher up: 207 ps at 0.84 V and 192 ps
at 1.07 V. Run: `signoff sim signoff/lane.toml strongarm --corner ss` with that netlist in place
of cells/strongarm.spice (tdec_cm061_ps = 527.8, tdec_cm084_ps = 207.0, tdec_cm107_ps = 191.9,
tq_ps = 587.3). With an equaliser in place of the two drain precharge switches, no drain
precharge, or a skewed first output inverter, the same deck gave 413 to 454 ps at 0.61 V.

**Cause.** At 0.61 V and 105 C the lvt pair is in weak inversion: about 3.5 uA/um at ss (5 um
fingers; 2.6 uA/um with 1 um fingers). The input capacitance limit (15 fF, reached in the decided
state where the channel is on with its drain at 0) caps the pair at about 10 um at minimum
length, so each side carries about 30 uA. In a StrongARM this current must also discharge the
latch node and its load by about a PMOS threshold before the latch regenerates; with 8 to 9 fF on
each side that alone takes 250 ps or more. The weak-inversion pair also punishes any source
degeneration: 46 mV of tail drop costs a factor e of current.

**Fix.** A two-stage (double-tail) comparator under the same name, ports and behaviour: the pair
only discharges its own drains (about 7 fF each) far enough to release a latch that has its own
supply (switched by clkb) and is held at 0 through the precharge. Result with cells/strongarm.spice:
224.6 ps at ss at 0.61 V, 145.0 ps at 0.84 V, 146.6 ps at 1.07 V
(`signoff sim signoff/lane.toml strongarm --corner ss`: tdec_ps = 224.584).
The two-stage form brought its own failures, in strongarm-high-cm-offset.md.

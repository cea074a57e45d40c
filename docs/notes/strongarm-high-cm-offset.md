# strongarm: the two-stage comparator at a high common mode (wrong decisions, then offset)

**First failure: wrong decisions at 1.07 V.** With the first stage's tail (4 um) on clk and the
latch's supply switched by clkb through an ordinary inverter, the 20 mV decisions at a 1.07 V
common mode came out wrong or late at ss, tt and ff (the deck's measure of the decision time found
nothing for the negative input). At a high common mode the pair collapses fn and fp from vdd to 0
in about 30 ps, before the latch's supply was on; the latch then started from two equal nodes.
Fix: clkb from an inverter skewed to fall early (NMOS 4.2 um against PMOS 2 um), a single tail of
1.9 um (2.2 um in the end) on clk that saturates at a high common mode (slower collapse) while dropping only a few mV
at 0.61 V, and a 24 um supply switch.

**Second failure: offset at 1.07 V.** With the hold devices (gates on fn/fp) at 0.9 um and the
latch PMOS at 5 to 7 um, a 5-sample mismatch run at tt gave offsets of 5.8, 13.3, 22.2, 5.7 and
-16.6 mV at 1.07 V against 7.5, 9.1, 4.4, 4.1 and -11.6 mV at 0.61 V
(`signoff sim signoff/lane.toml strongarm --corner tt --samples 5`, that sizing). A sensitivity
study (a voltage source in series with one gate, trip point bisected) put the cause on the latch
PMOS: 10 mV on one of them moved the trip by 14.4 mV at 1.07 V and 5.3 mV at 0.61 V, against
1.5 to 1.7 mV for the hold devices. The latch's supply comes on before the input is sensed; while
la and lb are held, the PMOS pull against the hold devices, and their mismatch biases the latch.
At 0.61 V the pair's slow, strongly unbalanced discharge outweighs that bias; at 1.07 V fn and fp
collapse so fast that the latch resolves mostly on its own imbalance.

**Fix.** Strong hold devices (the bias is the PMOS current imbalance over the hold conductance)
and a wide latch, so that the release still comes early enough at 0.61 V: first 2.5 um hold
devices, a 12 um latch PMOS and a 24 um supply switch (tail 1.9 um, fn/fp precharge 1 um). 20
samples of that sizing (`signoff sim signoff/lane.toml strongarm --corner tt --samples 20`, and
`ss`, `ff`; sigma at 0.61 / 0.84 / 1.07 V): tt 7.22 / 6.52 / 7.66 mV, ss 9.20 / 6.90 / 7.62 mV,
ff 6.30 / 6.60 / 8.72 mV: over 8 mV at ss 0.61 V and ff 1.07 V. Scaling the hold devices, the
latch and its supply further, with the speed at 0.61 V bought back by a lighter fn/fp (precharge
0.6 um) and a 2.2 um tail, gave the committed sizing: hold 3.5 um, latch PMOS 16 um, supply
switch 32 um; input pair 10 um (6.3 mV pair sigma, input 14.8 fF at ff).

**Result**, 20 samples (same commands; sigma at 0.61 / 0.84 / 1.07 V):

| corner | offset sigma | sigma of the change 0.61 to 1.07 V within a sample |
|---|---|---|
| tt | 6.63 / 6.17 / 7.45 mV | 1.52 mV |
| ss | 7.83 / 6.33 / 7.19 mV | 1.92 mV |
| ff | 6.08 / 6.10 / 7.92 mV | 2.67 mV |

All within the 8 mV budget; a sigma from 20 samples is known to about 16%, so ff at 1.07 V
(7.92 mV) and ss at 0.61 V (7.83 mV) have no margin. Decision time at 0.61 V at ss: 224.6 ps.

**Cost.** The hold current: energy per decision at tt 909 fJ at 0.61 V, 552 fJ at 0.84 V and
535 fJ at 1.07 V (`signoff sim signoff/lane.toml strongarm --corner tt`, e_dec_cm*_fj), against
383 fJ at 0.61 V with the first sizing (0.9 um hold devices, 5.2 um latch) and 713 fJ with the
intermediate one.

# strongarm: the two-stage comparator at a high common mode (wrong decisions, then offset)

**First failure: wrong decisions at 1.07 V.** With the first stage's tail (4 um) on clk and the
latch's supply switched by clkb through an ordinary inverter, the 20 mV decisions at a 1.07 V
common mode came out wrong or late at ss, tt and ff (the deck's measure of the decision time found
nothing for the negative input). At a high common mode the pair collapses fn and fp from vdd to 0
in about 30 ps, before the latch's supply was on; the latch then started from two equal nodes.
Fix: clkb from an inverter skewed to fall early (NMOS 4.2 um against PMOS 2 um), a single tail of
1.9 um on clk that saturates at a high common mode (slower collapse) while dropping only a few mV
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

**Fix.** Hold devices 2.5 um (the bias is the PMOS current imbalance over the hold conductance)
and a wider latch (PMOS 12 um, supply switch 24 um) so that the release still comes early enough
at 0.61 V; input pair 10 um (6.3 mV pair sigma, input 14.8 fF at ff). Result, 20 samples at tt
(`signoff sim signoff/lane.toml strongarm --corner tt --samples 20`): offset sigma 7.22 mV at
0.61 V, 6.52 mV at 0.84 V, 7.66 mV at 1.07 V; the offset's change from 0.61 to 1.07 V within a
sample has a sigma of 1.36 mV. The same at the other corners
(`signoff sim signoff/lane.toml strongarm --corner ss --samples 20`, and `ff`): ss 9.20, 6.90,
7.62 mV; ff 6.30, 6.60, 8.72 mV (0.61, 0.84, 1.07 V; change from 0.61 to 1.07 V within a sample
2.87 mV at ss, 3.30 mV at ff).

**Not met.** The 8 mV budget holds at tt; at ss the 0.61 V offset (9.2 mV) and at ff the 1.07 V
offset (8.7 mV) exceed it (a sigma from 20 samples is known to about 16%). The trade is with the
decision time at 0.61 V at ss: a latch PMOS of 14.4/0.18 um with 3 um hold devices and a 28 um
supply switch brought the estimated sigma (gate-source sensitivity study) to 7.5 mV at ss and
7.1 mV at ff, but the decision time at 0.61 V at ss to 263 ps against 240.

**Cost.** The hold current: energy per decision at tt is 713 fJ at 0.61 V and 459 fJ at 1.07 V
(`signoff sim signoff/lane.toml strongarm --corner tt`: e_dec_fj = 712.8), against about 360 fJ
before.

# strongarm: kickback shifts the slicer's trip point, and more decap on th makes it worse

**What was seen.** In the slicer (cells/slicer.spice with the leaf blocks; din from an ideal
source through 100 ohm with 30 fF of wire, vhi and vlo ideal at vref = 0.84 V), the trip point
din - th at threshold codes 1, 32 and 62, tt, against the decap at the DAC output:

| decap at out | th kick (code 1 / 32 / 62) | trip shift (code 1 / 32 / 62) |
|---|---|---|
| none (ladder poly only) | 51 / 59 / 69 mV | beyond -10 mV at all three (bisection limit) |
| 0.5 pF | 12 / 14 / 17 mV | -2.3 / +0.1 / +3.1 mV |
| 2 pF | 3.7 / 4.4 / 5.2 mV | +0.8 / +3.9 / +7.2 mV |
| 10 pF | 0.8 / 0.9 / 1.1 mV | +1.9 / +5.2 / +8.6 mV |

(This comparison was run with the intermediate comparator sizing: 2.5 um hold devices, 12 um latch.
With the committed comparator and 0.5 pF: -2.57 / -0.14 / +3.36 mV at tt.)

Runs: `signoff sim signoff/lane.toml slicer_decision --corner tt`, the deck being
benches/blocks/slicer_decision.sp, with the
decap at each value.

**Cause.** When clk rises, fn and fp fall by about 1.7 V and the input pair's gate-drain
capacitance pulls both inputs down. din comes back through its low source impedance within the
integration; th, held by the decap, stays down by the charge over the decap. The comparator sees
the difference of the two kicks, not the kick on th alone: a large decap keeps th still while din
moves, a small one lets th follow din. The kick grows with the common mode (6 fC at 0.61 V to
10 fC at 1.07 V per clock period at tt, kick_fc of benches/blocks/strongarm.sp), so the shift does
too.

**Choice.** 0.5 pF, the smallest largest shift of the four. With the committed cells: -2.57 to
+3.36 mV at tt, -2.51 to +2.09 mV at ss, -2.04 to +5.19 mV at ff
(`signoff sim signoff/lane.toml slicer_decision --corner tt`, `ss`, `ff`).
A cascode between the pair and fn/fp (gate at vdd) cut the shift at code 62 to 5.4 mV (4 um) and
3.7 mV (10 um) with a 10 pF decap (from 8.6 mV), but slowed the decision at 0.61 V at ss to 285 and
325 ps; not taken.

**Open, for the lane.** The shift depends on din's source impedance and on how many slicers kick
din at once (four per phase); the deck models one slicer with 100 ohm. In calibration din is tied
to vref through the calibration switch's shunt gate, a different impedance from the pad path in
operation, so the calibration does not see the same shift. The lane-level offset and residual
benches have to include it.

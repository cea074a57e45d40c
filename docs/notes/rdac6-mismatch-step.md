# rdac6: the largest step under resistor mismatch

**The case (second review of the plan).** "DAC range and step are judged without mismatch. The
rows leave an LSB of only 5.71 to 6.00 mV. Take the nominal LSB of 5.86 mV and an MSB leg 0.2%
off: the step from code 31 to 32 changes by 32 x 0.2% = 0.064 LSB, to 6.23 mV, above 6 mV."

**Check of the arithmetic.** At the 31-to-32 transition the MSB leg takes over from the rest
of the ladder: a relative error e of the MSB leg moves its weight by 16 e of full scale (64 LSB)
and the rest's by the opposite, so the step moves by about 32 e LSB, as the review says; the series
R next to the output enters with about half that, and the weights of the other resistors keep
halving towards the LSB end. The 20-sample runs below confirm the size of the effect.

**Runs** (rdac6 alone, ideal vhi and vlo at vref = 0.70, 0.84, 0.98 V, the kit's mismatch models,
`signoff sim signoff/lane.toml rdac6 --corner tt --samples 20`; figures are the worst over the
three vref of each sample):

| ladder | resistor area | largest step over 20 samples | range |
|---|---|---|---|
| uniform: every unit one base cell (19 cells of res_high_po 0.35 x 1000) | 6,650 um2 | 6.34 mV (6.08, 5.99 next) | 184.56 to 184.59 mV |
| tapered arrays (cells/rdac6.spice, 82 cells) | 28,700 um2 | 5.946 mV | 184.58 to 184.59 mV |

Per sample, tapered ladder (step_mv, range_mv): 5.895/184.58, 5.888/184.58, 5.878/184.59,
5.890/184.59, 5.873/184.58, 5.897/184.588, 5.899/184.58, 5.887/184.589, 5.895/184.579,
5.919/184.59, 5.883/184.59, 5.946/184.59, 5.888/184.579, 5.914/184.58, 5.909/184.58,
5.881/184.578, 5.946/184.58, 5.895/184.59, 5.913/184.58, 5.923/184.59.

**Sizing.** The base cell has 0.11% sigma (2.06%/sqrt(w l) of its body, its head is 0.01% of it).
A unit made of an n x n array of base cells keeps R and divides sigma by n. With the area of each
resistor proportional to its sensitivity, the array sizes are 4 x 4 (MSB leg, both units),
3 x 3 (c4 leg, series R next to out), 2 x 2 (c3 leg, the next series R), single cells elsewhere.

**Met, at a price.** 28,700 um2 of poly resistor per ladder, 0.23 mm2 for the lane's eight. If
that area is not available, the alternatives are: a smaller ladder with the step figure above
(6.34 mV worst of 20 at 6,650 um2); segmenting the top two bits into three equal thermometer
legs, which removes the 31.5 LSB sensitivity of the MSB leg (the largest sensitivity then falls to
that of a 16-LSB leg); or a trim of the MSB leg. Not run here: only the two ladders in the table.

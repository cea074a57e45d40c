# dacref: the bandgap buffer railed on a standard-Vt PMOS load

**What failed.** The first transistor dacref put standard-Vt PMOS mirror loads (pfet_01v8, 2/8 um)
on the NMOS input pairs of its amplifiers. At tt the bandgap's buffer B1 (input 1.2 V) settled
with its output at 1.74 V: vbg_b was 45% high, and with it the full scale (dac bench at tt:
fs_err_pct +45.5, lsb_mv 8.53). The operating point also showed the pair's drain, the load diode's
node, at 0.59 V, below the pair's source.

**Cause.** The kit's standard-Vt PMOS needs about 1.24 V of source-gate voltage at 0.5 uA in a
2/8 um device (an operating point at tt; the lvt PMOS of the same size 0.75 V). With vdd at 1.8 V
the load diode's node sat near 0.56 V, far under the pair's source (1.2 V less the pair's Vgs),
so the pair had no drain headroom and the loop settled in a state with its output at the rail.
A unity buffer of the same cell, swept from 0.5 to 1.5 V at its input, followed up to 1.1 V and
railed from 1.2 V.

**Fix.** lvt PMOS loads, output devices and PMOS bias (`pfet_01v8_lvt`), and a standard-Vt NMOS
pair for the two amplifiers whose inputs are highest (B1 at 1.2 V, AH up to 1.05 V:
`dacref_otans`), whose source then sits lower. The unity buffer then follows from 0.5 to 1.5 V
within 0.25 mV at tt; with the output devices resized (28/4 um) within 0.03 mV at tt, ss and ff.
Runs: a unity-buffer deck of `dacref_otans` alone with the kit's corners (scratch deck, not
committed); the dac bench at tt, ss and ff after the fix (docs/blocks.md, "Threshold DAC").

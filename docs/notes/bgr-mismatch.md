# bgr: vbg under the kit's mismatch exceeds +-1% without trim

## What failed
The first transistor bgr (amplifier pair pfet_01v8_lvt w=32 l=2, area ratio 8) held vbg within
+-0.3% at tt, ss and ff without mismatch, but with 20 fixed-seed mismatch samples at tt
(`signoff sim signoff/lane.toml bgr --corner tt --samples 20`) vbg spread 24.7 mV sigma (2.1%),
1.159 to 1.256 V.

## Cause
The amplifier's input offset reaches vbg multiplied by 1 + R3/R1 (8.5 with ratio 8). In six of
the samples, read by hand from the run's decks, the offset between the amplifier's inputs was
-4.6 to +2.3 mV, and vbg fell as it rose (1.2226 V at -4.6 mV, 1.1667 V at +2.3 mV); over
those samples Vbe3 stayed within 766.6 to 769.9 mV.

## Fix, and what stands
Area ratio 24 (dVbe 88 mV in place of 58 at tt, gain 6 in place of 8.5), a pair of w=64 l=4 and
7.2 pF of compensation at the amplifier's output: 13.5 mV sigma (1.1%), 1.178 to 1.229 V over
the same 20 samples; then the NMOS loads (and the second-stage NMOS, which matches them) from
w=2 l=4 to w=4 l=16: 10.8 mV sigma (0.9%), 1.181 to 1.224 V (commit 8d287df). Tried on the way: a pair of w=128 l=8 with NMOS loads w=4 l=16 (11.1 mV
sigma with ratio 8) put about 8 pF of gate on the core's nodes and the loop rang on a 5% supply
step at every corner; NMOS loads at l=32 are outside the kit's model bins. After the fix, a pair
of w=128 l=4 gave 9.55 mV sigma (20 samples) and a 15 mV dip on a 5% supply step: by those two
runs the pair is about 7 mV of the 10.8, the rest (mirror, resistors, loads, PNPs) about 8 mV,
so more pair area alone gains little; it was not kept.
Untrimmed, vbg does not hold +-1% under mismatch: the row bgr_vbg judges the corners without
mismatch, as the architecture's bgr row states it. The project's rows dac_step_mismatch and
dac_range_mismatch run bgr's mismatch into the DAC's full scale; a trim of R3 (or chopping the
amplifier) is not built.

## Since: the mirror and a wider pair (second review, S2)
The PMOS mirror's matching was a large share of the rest: every device on g from w=16 l=4 to w=32
l=8 (four times the area, the same overdrive) took vbg from 10.8 to 8.1 mV sigma over the same 20
samples, and the pair of w=128 l=4 on top of it to 6.8 mV (0.57%), 1.1845 to 1.2126 V (bgr bench
with --samples 20, run a2_bgr_tt20 of docs/notes/dac-mismatch-attempts.md); R1 and R3 twice as wide
changed nothing (10.8 mV). The price is supply rejection in fast steps: a 5% supply step in 10 ns
moves vbg by up to 11.0 mV in place of 7 (scratch transients, cells/bgr.spice). Still untrimmed,
and -1.29% in one sample: the architecture's +-1.0% does not hold in every sample.

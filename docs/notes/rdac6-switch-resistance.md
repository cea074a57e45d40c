# rdac6: the leg switches broke the ladder's binary weights

**What failed.** The first ladder used 100 kohm units (res_high_po w = 1.41, l = 432) and
standard-Vt transmission gates (NMOS 2 um, PMOS 4 um) between each 2R leg and vhi or vlo. Its
DNL was 26% of an LSB at tt: the step from code 31 to 32 was 4.71 mV (0.80 LSB), from 15 to 16
5.23 mV, the smallest 4.31 mV, against 5.86 mV nominal.
Run: `signoff sim signoff/lane.toml rdac6 --corner tt` with that ladder (dnl_pct = 26.4,
step_min_mv = 4.31).

**Cause.** The gates sit at vhi (0.89 to 1.17 V) and vlo (0.49 to 0.80 V) with a 1.71 to 1.89 V
gate drive. Near 0.9 to 1.0 V both devices of a standard-Vt gate are weak (body effect on both),
and a 2/4 um gate measured 1.1 kohm at 0.49 V and 6.2 kohm at 0.9 V at ss (4.8 kohm at 1.03 V
at tt: the node s5 sat 4.4 mV below vhi at 0.93 uA). Two errors follow:
- the leg's resistance depends on its state (vhi end against vlo end), so the code changes the
  ladder: the largest step moves by about 32 LSB per unit of relative error of the MSB leg;
- even equal gates unbalance 2R + Rsw against R, which bends the binary weights.
For a DNL of 1% of an LSB both must stay near 1e-4 of the leg.

**Fix.** Unit R of about 1 Mohm (base cell res_high_po w = 0.35, l = 1000, 350 um2), and lvt
gates (NMOS 6 um, PMOS 12 um at l = 0.35): 0.12 to 1.0 kohm from 0.49 to 1.17 V over the corners,
5e-4 of a 2 Mohm leg at most. DNL with the final ladder: 0.44% (tt), 0.57% (ss), 0.34% (ff), worst
of vref = 0.70, 0.84, 0.98 V.
Runs: `signoff sim signoff/lane.toml rdac6 --corner tt` (and `ss`, `ff`): dnl_pct 0.43884,
0.56826, 0.33788.

**Cost.** The output resistance is R = 1 Mohm: with the 0.5 pF decap and the ladder's own poly
capacitance (about 3 pF to substrate, spread along it) the output settles to 0.1 LSB in 4.0 us
at tt, 5.6 us at ss and 2.8 us at ff after the code 31 to 32 change
(`signoff sim signoff/lane.toml rdac6 --corner tt`, settle_us = 4.0126), which the training
sequence has to wait for after each code change. The ladder draws at most 0.35 uA from vhi (ff).

# calsw: the series gate could not meet 100 ohm at ss as a 1.8 V transmission gate

## What failed
The first calsw was a transmission gate of an nfet_01v8_lvt (8 um, gate on cal_b) and a
pfet_01v8_lvt (16 um, l 0.35, gate on cal, well on vdd since the cell has no vddq). At ss
(vdd 1.71 V, 105 C) its resistance over the pad levels 0.45 to 1.26 V was 202 ohm at 0.45 V
and 675 ohm at 1.05 V (`signoff sim signoff/lane.toml frontend --corner ss`, figures sr_0p45
to sr_1p26), against the budget of 100 ohm.

## Cause
The pad's swing sits where neither 1.8 V device conducts at ss. A conductance-per-um probe of
each candidate at ss, with the far side held at the same level (10 um devices;
`signoff sim signoff/lane.toml switches --corner ss`, figures g_DEV_LEVEL), gave in mS/um at
0.45 / 0.85 / 1.05 / 1.26 V:

| device | 0.45 | 0.85 | 1.05 | 1.26 |
|---|---|---|---|---|
| nfet_01v8_lvt, l 0.15, gate 1.71 V | 0.611 | 0.167 | 0.014 | 0.000 |
| nfet_01v8, l 0.15 | 0.563 | 0.083 | 0.002 | 0.000 |
| nfet_03v3_nvt (native), l 0.5 | 0.378 | 0.304 | 0.261 | 0.208 |
| pfet_01v8_lvt, l 0.35, well on vdd | 0.001 | 0.050 | 0.086 | 0.124 |
| pfet_01v8, l 0.15, well on vdd | 0.000 | 0.015 | 0.069 | 0.138 |

The NMOS loses its overdrive to the rising source and the body effect; the PMOS, its well on
vdd, to the body effect at the low levels. By this table (worked out, not simulated), a lvt
transmission gate meeting 100 ohm at 1.05 and 1.26 V needs at least 100 um of PMOS at l 0.35,
about 300 fF of gate, where the native below needs 56 um at l 0.5, about 85 fF.

## Fix
A native NMOS (nfet_03v3_nvt, threshold near 0 V) conducts almost evenly over the swing. The
series gate is one native device of 56 um at l 0.5: 84 ohm at ss at 1.26 V, its worst level,
with 53 fF of its own at the pad while on.

## A second fault on the way: the native shunt leaked out of vref
The shunt gate (vref to din, gate on cal) was first the same native device at l 0.5, 8 um.
Off in operation, with din at the pad's low level (0.45 V) and vref at 0.82 VDDQ, a 10 um
native at l 0.5 leaks 52 nA at ss (about 40 nA for the 8 um first drawn): at 0.5 um the native's threshold is near -0.2 V at 105 C, and 0 V on the gate is
only 0.45 V below its source. On vref's output resistance (56 kohm at ss at the reset code, vref
bench) that is about 2 to 3 mV, moving with the data.
At l 0.7 a 10 um native leaks 0.03 nA (switches bench at ss, leak_sh_l05_na 52 nA and
leak_sh_l07_na 0.03 nA for 10 um; `cal_shunt_off_leak_na` in the frontend bench since). The shunt is now 10 um at l 0.7, 536 to 745 ohm at ss.
The series gate keeps l 0.5: off only in calibration, its leak (340 nA at ss with the pad at
0.45 V) flows through the on shunt and moves din by 0.25 mV.

# Slicer leaf blocks: measured figures

Every figure below was printed by the named bench, run from the project root with
`signoff sim signoff/lane.toml BENCH --corner C` (mismatch: `--samples 20`, at the corner given).
Cells as committed with this note.

## strongarm (bench `strongarm`)

Common modes 0.61 / 0.84 / 1.07 V; 20 mV input; clk 600 MHz, 50 ps edges.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| decision time, clk 50% to falling output 50% (ps) | 181.9 / 114.0 / 120.7 | 224.6 / 145.0 / 146.6 | 138.4 / 90.8 / 98.1 | 240 at ss |
| clk to q through the srlatch, worst (ps) | 225.7 | 279.9 | 173.4 | (240 + 70 at ss) |
| input capacitance, worst of clk low / high (fF) | 14.47 | 14.17 | 14.78 | 15 |
| offset sigma, 20 samples (mV) | 6.63 / 6.17 / 7.45 | 7.83 / 6.33 / 7.19 | 6.08 / 6.10 / 7.92 | 8 |
| hysteresis, nominal (mV) | <= 0.1 (resolution) | <= 0.3 | <= 0.1 | |
| kickback charge per period, inn / inp (fC) | 10.4 / 10.1 | 10.1 / 9.8 | 10.8 / 10.5 | |
| clock input, charge per rising edge / vdd (fF) | 13.0 | 12.7 | 13.2 | |
| energy per decision from vdd (fJ) | 909 / 552 / 535 | 825 (worst) | 951 (worst) | |
| lowest level of the output that stays high (V) | 1.704 | 1.633 | 1.693 | |

The energy is for alternating decisions, the comparator alone (its clock input is charged by the
clock generator). With 100 ps clock edges the ss decision time at 0.61 V is 233.7 ps (a scratch
copy of the bench's timing section with the edges changed; not a committed bench).

## srlatch (bench `srlatch`)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| set: outn 50% to q 50% (ps), worst common mode | 38.8 | 45.7 | 32.8 | 70 at ss |
| reset: outp 50% to q 50% (ps) | 39.7 | 49.0 | 31.5 | 70 at ss |
| move of q in a repeated decision (mV) | 93 | 83 | 101 | |
| s_b against r_b load, largest difference (fF) | 0.049 | 0.070 | 0.0001 | equal |
| input load each (fF, q = 1) | 9.94 | 9.71 | 10.33 | |
| energy per decision, 25 fF on q (fJ) | 87.8 | 80.4 | 95.5 | |

## rdac6 (bench `rdac6`; vref = 0.70, 0.84, 0.98 V, ideal vhi and vlo)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| range: min(vref - v(0), v(63) - vref) (mV) | 184.59 | 184.59 | 184.59 | (row: 180) |
| largest step (mV) | 5.867 | 5.868 | 5.866 | (row: 6) |
| smallest step (mV) | 5.834 | 5.827 | 5.840 | |
| DNL, end-point LSB (% of an LSB) | 0.44 | 0.57 | 0.34 | 1 |
| current from vhi, one ladder (uA) | 0.29 | 0.25 | 0.34 | |
| settling of the 31-to-32 step to 0.1 LSB (us) | 4.0 | 5.6 | 2.8 | |
| largest step over 20 mismatch samples (mV) | 5.946 | | | (review case: 6.0) |

Resistor area 28,700 um2 per ladder (82 base cells of res_high_po 0.35 x 1000 um); decap 0.5 pF
MIM. Eight ladders on one dacref draw at most 2.8 uA (ff).

## slicer (bench `slicer_decision`, cells/slicer.spice; vref 0.84 V; codes 1 / 32 / 62)

| figure | tt | ss | ff |
|---|---|---|---|
| clk 50% to q 50%, 20 mV input (ps) | 202.7 / 157.5 / 165.8 | 255.8 / 200.8 / 199.0 | 154.5 / 126.9 / 138.8 |
| trip shift din - th from kickback (mV) | -2.57 / -0.14 / +3.36 | -2.51 / -0.82 / +2.09 | -2.04 / +1.27 / +5.19 |
| move of th within a period (mV) | 12.1 / 14.4 / 16.8 | 10.5 / 12.4 / 14.5 | 13.8 / 16.5 / 19.3 |

din is driven through 100 ohm with 30 fF; the trip shift depends on that (strongarm-kickback.md).

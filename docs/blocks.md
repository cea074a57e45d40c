# Chosel blocks: first-cut figures

Each figure below was measured by the design bench named beside it, with
`signoff sim signoff/lane.toml BENCH --corner C` (the benches are registered in
`signoff/lane.toml` and run by hand, `make block B=BENCH CORNER=C`; no row judges them yet). The
values are as the bench printed them on the cells as committed; where a figure was not measured,
it says so. Corners: tt (1.8 V, 27 C, VDDQ 1.2 V), ss (1.71 V, 105 C, VDDQ 1.14 V, res and cap
high), ff (1.89 V, -40 C, VDDQ 1.26 V, res and cap low).

## Channel (bench `channel`, no corners)

| figure | value | limit |
|---|---|---|
| loss_db, -20 log10 abs(S21) at 600 MHz, 50 ohm | 8.045 dB | 7.6 to 8.4 |
| fext_db, 20 log10 abs(S41) at 600 MHz, each neighbour | -26.03 dB, -26.03 dB | -27 to -25 |
| reflection_ui, main cursor to the largest later peak | 2.49 UI | 1.5 to 3.5 |

The ladder (`benches/channel/gen_channel.py`, which writes `channel.spice`): 40 ohm DRAM package
(1 cm), 18.6 cm of 50 ohm board, a lumped connector (4.0 pF, 1.8 nH, 4.0 pF), 11.4 cm of board,
40 ohm controller package (1.5 cm); three skin R-L cells and two dielectric G-C branches per
section, 85% of each section's delay in lossless T lines (rel=10); neighbours coupled with
kL 0.07 and kC 0.035. 1361 elements for the five lines. Its pulse response into the 48 ohm
receiver: h1, h2, h3 about 85, 33 and 26 mV with a residual beyond h3 of about 61 mV in all, and
each neighbour's crosstalk pulse +30/-34 mV at the pin (from the generator's own analysis,
`gen_channel.py --report`). `tests/channel/test_pulse_fft.py` (in `make test`) checks the
transient pulse against the inverse FFT of the ac S21 and S41: within 0.014% and 0.008% of the
main cursor against a bound of 0.2%. Plot: `docs/channel.png`.

## Front end and reference

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| pad_esd | capacitance at the pad, 0.85 V | 251 fF | 284 fF | 218 fF | frontend |
| pad_esd | over 0.45 to 1.26 V | 251-258 fF | 283-299 fF | 218-222 fF | frontend |
| odt | resistance at 0.85 V (limit 48 at tt) | 48.0 ohm | 55.6 ohm | 41.0 ohm | frontend |
| odt | over 0.45 to 1.26 V | 46.7-50.1 | 54.4-57.3 | 39.5-43.6 | frontend |
| calsw | series resistance, worst pad level (limit 100 at ss) | 55 ohm | 84 ohm | 34 ohm | frontend |
| calsw | bandwidth into 150 fF, worst level | 14.7 GHz | 9.6 GHz | 24 GHz | frontend |
| front end | pad to din delay | 8.3 ps | 12.1 ps | 5.4 ps | frontend_tran |
| front end | capacitance at the pin, 600 MHz | 586 fF | 619 fF | 550 fF | frontend |
| vref | step (0.00375 VDDQ) | 4.500 mV | 4.275 mV | 4.725 mV | vref |
| vref | largest step error | 0.0007% | 0.018% | 0.009% | vref |
| vref | string current | 8.9 uA | 7.3 uA | 10.9 uA | vref |
| vref | settling to 1/4 step, one step / full scale | 1.27 / 4.9 us | 1.70 / 6.7 us | 0.95 / 3.4 us | vref_settle |

pad_esd: the kit's ESD diodes (area 70 um^2, perimeter 261.6 um each), sized for HBM 2 kV by
the edge-current rule (the kit's models do not model failure), and 46 fF of estimated pad metal.
odt: eight res_high_po legs of 5.73 x 4.35 um (325 ohm each, 59 of it the heads) behind a
1000 um PMOS enable. calsw: native NMOS gates (nfet_03v3_nvt), the series one 56/0.5 um, the shunt
10/0.7 um. vref: 267 res_high_po units and a tap tree of 63 PMOS and 63 native NMOS, reset code 34
(0.7075 VDDQ), 12.7 pF of MIM decap; with 3 fixed-seed mismatch samples at tt (`--samples 3`),
steps within 8.3% of a step.

The blocks still to be filled in below come from their own design benches.

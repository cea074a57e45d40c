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
| calsw | bandwidth into 150 fF, worst level | 13.0 GHz | 8.4 GHz | 21 GHz | frontend |
| calsw | shunt resistance at 0.58 / 0.70 / 0.82 VDDQ (about 100 at ss, M5) | 46 / 54 / 65 ohm | 67 / 77 / 92 ohm | 31 / 36 / 44 ohm | frontend |
| calsw | shunt off: leakage out of vref at 0.82 VDDQ, din at 0.45 V | 0.004 nA | 0.27 nA | 0.001 nA | frontend |
| front end | pad to din delay | 8.3 ps | 12.1 ps | 5.4 ps | frontend_tran |
| front end | capacitance at the pin, 600 MHz | 612 fF | 647 fF | 576 fF | frontend |
| vref | step (0.00375 VDDQ) | 4.500 mV | 4.275 mV | 4.725 mV | vref |
| vref | largest step error | 0.0007% | 0.018% | 0.009% | vref |
| vref | string current | 8.9 uA | 7.3 uA | 10.9 uA | vref |
| vref | settling to 1/4 step, one step / full scale | 1.27 / 4.9 us | 1.70 / 6.7 us | 0.95 / 3.4 us | vref_settle |
| rdac6, behavioural dacref | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.2 us | 9.9 us | 5.0 us | settle (CI run of commit 4c9b6db) |
| vref, behavioural dacref, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 7.6 us | 10.3 us | 5.3 us | settle (CI run of commit 4c9b6db) |
| calsw, vref | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.50 us | 1.84 us | 1.19 us | settle (signoff sim, 80 um shunt) |
| rdac6, dacref in transistors | settling to 1/4 LSB, worst of full scale and bisection steps (row max 16) | 7.11 us | 9.75 us | 4.96 us | settle `--corner C --samples 0`, dacref and bgr of the S2 sizing (runs a2_settle_C, docs/notes/dac-mismatch-attempts.md); 9.73 us at ss before it |
| vref, dacref in transistors, rdac6 | a threshold after a full vref step, to 1/4 LSB (row max 16) | 8.51 us | 11.59 us | 5.95 us | the same runs; 12.50 us at ss before the S2 sizing |
| calsw, vref, S2 sizing | din and vref after cal rises, to 1/4 LSB (row max 16) | 1.53 us | 1.85 us | 1.21 us | the same runs |

pad_esd: the kit's ESD diodes (area 70 um^2, perimeter 261.6 um each), sized for HBM 2 kV by
the edge-current rule (the kit's models do not model failure), and 46 fF of estimated pad metal.
odt: eight res_high_po legs of 5.73 x 4.35 um (325 ohm each, 59 of it the heads) behind a
1000 um PMOS enable. calsw: native NMOS gates (nfet_03v3_nvt), the series one 56/0.5 um, the shunt
80/0.7 um (10/0.7 um until M5: 536 to 745 ohm at ss). The calsw rows, the pin's capacitance and
cal_us are from `signoff sim signoff/lane.toml frontend` and `settle` at each corner with the
80 um shunt (not a CI run); the pad to din delay (frontend_tran) was not re-run with it. vref: 267 res_high_po units and a tap tree of 63 PMOS and 63 native NMOS, reset code 34
(0.7075 VDDQ), 12.7 pF of MIM decap; with 3 fixed-seed mismatch samples at tt (`--samples 3`),
steps within 8.3% of a step.

## Slicer: strongarm, srlatch, rdac6

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| strongarm | decision time at 20 mV, clk 50% to output 50%, common mode 0.61 / 0.84 / 1.07 V (budget 240 ps at ss) | 181.9 / 114.0 / 120.7 ps | 224.6 / 145.0 / 146.6 ps | 138.4 / 90.8 / 98.1 ps | strongarm |
| strongarm | offset sigma, 20 fixed-seed samples, bisected, at the three common modes (budget 8 mV) | 6.63 / 6.17 / 7.45 mV | 7.83 / 6.33 / 7.19 mV | 6.08 / 6.10 / 7.92 mV | strongarm `--samples 20` |
| strongarm | clk 50% to q 50% through the srlatch, 20 mV, common mode 0.61 / 0.84 / 1.07 V (critical-loop budget 270 ps at ss at 0.61 V; missed) | 225.7 / 156.0 / 166.6 ps | 279.9 / 197.9 / 202.7 ps | 173.4 / 125.1 / 136.5 ps | strongarm |
| strongarm | input capacitance, worst state (budget 30 fF) | 14.47 fF | 14.17 fF | 14.78 fF | strongarm |
| strongarm | clock load per slicer | 13.0 fF | 12.7 fF | 13.2 fF | strongarm |
| strongarm | energy per decision, alternating, at the three common modes | 909 / 552 / 535 fJ | 825 / 526 / 504 fJ | 951 / 583 / 575 fJ | strongarm |
| srlatch | set / reset, output 50% to q 50%, q into 25 fF (budget 70 ps at ss) | 38.8 / 39.7 ps | 45.7 / 49.0 ps | 32.8 / 31.5 ps | srlatch |
| rdac6 | range about vref / largest step, ideal rails | 184.59 / 5.867 mV | 184.59 / 5.868 mV | 184.59 / 5.866 mV | rdac6 |
| rdac6 | DNL (budget 1% of an LSB) | 0.44% | 0.57% | 0.34% | rdac6 |
| rdac6 | largest step, 20 fixed-seed samples (second review S2) | 5.946 mV worst | not run | not run | rdac6 `--samples 20` |
| slicer | clk to q at 20 mV, worst of codes 1, 32, 62 | 202.7 ps | 255.8 ps | 154.5 ps | slicer_decision |

The comparator in `cells/strongarm.spice` is a two-stage (double-tail) latch on an nfet_01v8_lvt
pair (10/0.15 um): a classic StrongARM with at most 15 fF of input took 528 ps at a 0.61 V
common mode at ss, against 240 (docs/notes/strongarm-low-common-mode.md). The specification
names StrongARM slicers; this departure stands on `signoff/pending` (`strongarm-topology`).
Two more StrongARM attempts at the 30 fF input limit (docs/notes/strongarm-attempts.md; benches
strongarm_nwide and strongarm_pmos at ss) took 408.8 ps (lvt NMOS pair, 20 um) and 480.3 ps (lvt
PMOS pair, 10/0.35 um) to q at their worst common mode, against 270 ps; the double-tail itself
takes 279.9 ps there (strongarm at ss, tq_cm061_ps), 10 ps over.
Its energy, 0.5 to 0.9 pJ a decision at tt, is about three times the architecture's slicer share
(the current that holds the latch is what keeps the offset within 8 mV). rdac6 is an R-2R ladder
of about 1 Mohm units from one res_high_po cell (0.35 x 1000 um), the units that set the large
steps as 4x4, 3x3 and 2x2 arrays of it: 82 cells, 28,700 um2 a ladder, at most 0.34 uA from vhi,
4.0 / 5.6 / 2.8 us to settle within 0.1 LSB after the code 31 to 32 change (tt / ss / ff);
uniform unit cells (6,650 um2) gave 6.34 mV over the same 20 samples
(docs/notes/rdac6-mismatch-step.md).

## Threshold DAC: dacref in transistors with the eight ladders (bench `dac`)

dacref (cells/dacref.spice): buffers of vbg and vref and two difference amplifiers, vhi = vref +
(R2h / R1) vbg and vlo = vref - (R2l / R1) vbg, with the ratios of one poly resistor type (w = 2
um) set to 32.5 and 31.5 LSB of 5.86 mV per 1.2 V; four two-stage Miller amplifiers on the
bandgap's ibias_dac. The bench (benches/dac.sh, a command bench) runs bgr, vref, dacref (all in transistors) and the
eight rdac6 ladders as wired in rx_lane; all eight ladders swept together, each code an operating
point started from the references' own solution at that vref code (node sets from a first op:
docs/notes/dac-bench-nodesets.md). dacref's amplifiers and the bandgap's mirror and pair were sized
for the second review's S2 (docs/notes/dac-mismatch-attempts.md). Runs, on those cells: `signoff
sim signoff/lane.toml dac --corner C --samples 0 -j 1` at ss and ff, and the nominal run of
`signoff sim signoff/lane.toml dac --corner tt --samples 20 -j 2` at tt (out folders a2_dac_ss,
a2_dac_ff and a2_dac of that note).

| figure | tt | ss | ff |
|---|---|---|---|
| `range_mv`, min(vref - v0, v63 - vref), worst of vref codes 34, 0, 63 (row dac_range, min 180) | 184.369 | 183.104 | 184.285 |
| `step_mv`, largest adjacent step, vref code 34 (row dac_step, max 6) | 5.8939 | 5.8532 | 5.8929 |
| `step_min_mv` | 5.8263 | 5.7891 | 5.8188 |
| `lsb_mv`, (v63 - v0) / 63 | 5.8586 | 5.8193 | 5.8547 |
| `full_scale_mv`, 64 end-point LSB (worst case) | 374.929 | 372.394 | 374.689 |
| `fs_err_pct` against 375.04 mV (budget +-1.0% with the bandgap's) | -0.030 | -0.706 | -0.094 |
| `centring_mv`, (v31 + v32) / 2 - vref (budget 1 mV) | +0.176 | +0.190 | +0.144 |
| `dnl_pct`, % of an LSB (budget 1%) | 0.604 | 0.582 | 0.653 |
| `i_dacref_ua`, dacref from vdd (the bandgap's 10 uA not in it) | 73.3 | 76.8 | 69.8 |
| `vbg_v` | 1.2000 | 1.1919 | 1.1993 |
| vref at codes 0 / 34 / 63 (V) | 0.696 / 0.849 / 0.979 | 0.661 / 0.807 / 0.931 | 0.731 / 0.891 / 1.028 |
| CPU of the run (user, `/usr/bin/time -v`) | about 62 s (the bench's cpu_min, 1.04) | 54.8 s | 74.8 s |

Before the S2 sizing (the bench of commit 3a80b24 on the cells of commit 9d368b7): range 184.861 /
183.725 / 184.580 mV, step 5.9247 / 5.8894 / 5.9178 mV, full scale +0.241 / -0.402 / +0.116%,
centring -0.164 / -0.132 / -0.205 mV, DNL 0.863 / 0.897 / 0.870%, dacref 61.2 / 63.9 / 58.6 uA,
vbg 1.2037 / 1.1962 / 1.2022 V at tt / ss / ff. The DNL fell with the amplifiers' higher first-stage
gain, which holds vhi and vlo against the ladders' current; the full scale at ss follows the
bandgap's vbg there (-0.67%, was -0.31%).

Earlier, with the bandgap still behavioural (the deck benches/blocks/dac.sp of that time, at
tt): dacref in transistors gave range 184.28 mV, largest step 5.907 mV, full scale -0.075%,
centring -0.16 mV and DNL 0.86% (126 CPU-seconds); the behavioural dacref gave range 184.58 mV,
largest step 5.870 mV, full scale -0.004%, centring -0.013 mV and DNL 0.41% (13 CPU-seconds). The DNL with the eight ladders swept together is the
change: dacref's finite loop gain lets vhi and vlo move with the ladders' current; with ladders
1 to 7 held at code 32, dacref before its output devices were resized gave 0.38% at tt (docs/notes/dacref-dc-sweep.md).
Power: 132 uW at tt from vdd, inside the 1.5 mW that the DACs, vref and the references share.
Mismatch (rows dac_step_mismatch, dac_range_mismatch, 20 samples at tt; `signoff sim
signoff/lane.toml dac --corner tt --samples 20 -j 2`, run a2_dac of
docs/notes/dac-mismatch-attempts.md): both rows are met. Largest step 5.874 to 5.981 mV (sample 12:
full scale +0.56%, DNL 1.50%); range 182.15 to 186.39 mV (sample 4: vbg -1.29%); full scale -1.21
to +1.05% (0.60% sigma), centring -1.64 to +1.04 mV, DNL 0.89 to 2.11%, vbg 1.1845 to 1.2126 V.
Before the S2 sizing the same 20 samples missed both rows: step 5.853 to 6.046 mV (5 samples over
6 mV, from the bandgap's spread and AH's and AL's offsets), range 177.45 to 187.86 mV (sample 17:
the centring -5.52 mV from B2's, AH's and AL's offsets); full scale -1.41 to +2.14%, centring
-5.52 to +1.94 mV, DNL 0.95 to 2.30%, vbg 1.1806 to 1.2240 V. The architecture's split still does
not hold in every sample: full scale beyond +-1.0% in 3 of the 20 (the bandgap's vbg alone spreads
-1.29 to +1.05%), centring beyond 1 mV in 3, and the ladders' DNL (resistor mismatch at the MSB)
beyond 1% in 18; no trim is built. About 1 CPU-minute a sample (1323 CPU-seconds of user time for
the 20 samples and the nominal run). Notes: docs/notes/dac-mismatch-attempts.md,
docs/notes/dacref-buffer-headroom.md, docs/notes/dacref-dc-sweep.md.

## Decision path: xbar, muxtree, demux4

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| loop_design | decision failures (PRBS-like and alternating patterns, both phases) | 0 | 0 | 0 |
| loop_design | loop, clock edge to d[n] within 10% at the other phase's 2:1 (row 750 ps at ss), ideal slicer outputs at 310 ps | 601 ps | 701 ps | 520 ps |
| loop | failures (real slicers, 20 mV at codes 1 and 62 against each deciding slicer's own threshold, clk1 displaced +-81 ps; project row 0 at ss) | 0 | 0 | 0 |
| loop | loop at code 1, late / early displacement (row 750 ps at ss) | 475 / 472 ps | 651 / 645 ps | 348 / 344 ps |
| loop | loop at code 62, late / early displacement (row 750 ps at ss) | 709 / 787 ps | 633 / 638 ps | 630 / 655 ps |
| loop | parts of the critical decisions, largest of each, 50% to 50%: clock to slicer q / crossbar / tree and latch | 507 / 123 / 139 ps | 289 / 170 / 201 ps | 451 / 93 / 103 ps |
| loop | the crossbar's part as resized (commit 4ba9e6d; budget 70 ps at ss) | 117 ps | 152 ps | 92 ps |
| loop | smallest overdrive of a critical decision 20 ps before its edge, on din (with the slicers' kicks) and at the source, late / early | 7.9 / 8.1 mV; 19.92 / 19.91 mV | 10.1 / 10.4 mV; not logged (deck of 15bbaf1) | 6.2 / 6.2 mV; 19.87 / 19.88 mV |
| loop | nominal phase error of the two clkgen paths (clk1 less clk0 less T/2, less the shift), late / early | 2.7, 4.3 ps | 8.3, 7.2 ps | 6.0, 7.2 ps |
| xbar_design | s to y at 50% (budget 70 ps at ss) | 110 ps | 153 ps | 89 ps |
| xbar_design | input load on each s | 22.8 fF | 23.3 fF | 23.1 fF |
| demux4_design | decision failures, both phases: clk150 149 or 481 ps after clk falls (phase 0, with the phase error) or 230 or 400 ps after it rises (phase 1); d 40 ps after or 100 ps before the shift | 0 | 0 | 0 |
| demux4_design | load edge (clk falling) to q | 294 ps | 388 ps | 256 ps |

The loop bench (`loop`, `benches/blocks/loop_slicers.sp`, generated by
`benches/blocks/gen_loop.py slicers`; figures from `signoff sim signoff/lane.toml loop --corner C`
on the deck of commit c8f3fa1 at tt and ff, and of commit 15bbaf1 at ss, whose stimulus is the
same and which logs the overdrive on din only) carries both phases from the slicers on: eight slicer cells on
one din (from an ideal source through 25 ohm, the pad cell and calsw), their DACs on bgr, vref
(code 34) and dacref, both crossbars and trees, a demux4 on each decision (phase 1's on clk1),
rx_lane's wire loads. clk0 comes from clkgen fed an ideal strobe; clk1 from a second clkgen fed
the strobe shifted by +81 ps (run late) or -81 ps (run early). The pattern 0011 makes each
phase's decisions alternate through its decision latch; in the code-1 section every decision
is served by a slicer at code 1 with din at the deciding slicer's own threshold +-20 mV, held at
its clock edge (the rising ones with the other candidate deciding 0), in the code-62 section by
one at code 62 (the falling ones split). Until commit c8f3fa1 din was set against the mean of
the two phases' nodes at the same code, which stood up to 24 mV apart, and phase 1's first
rising decision at code 62 failed at every corner (docs/notes/loop-threshold-per-phase.md).
At tt the rising decisions at code 62 of the phase whose evaluation meets the other phase's
precharge 81 ps after its edge take 427 to 507 ps from clock to q, against 155 to 172 ps for the
other critical decisions (at ss 250 to 256 against 196 to 215 ps; at ff 425 to 451 against 121 to
148 ps), and the loop reaches 787 ps at tt (the row binds at ss, where it is 651 ps). CPU time of the
bench (two transient runs, `/usr/bin/time -v`, on a shared machine): 645 s at ss, 641 s at tt,
1040 s at ff; before the change 443, 455 and 744 s (not separated from the machine's load).
The tree as named
(third attempt, not committed) is 731 ps on the code-1 half at ss (docs/notes/muxtree-named-tree.md).

The crossbar's budget is missed at ss, and widths alone do not meet it: 152 ps in the loop bench
and 153 ps in xbar_design, against 70. The loop as a whole is within the row's 750. The crossbar
figures come from `signoff sim signoff/lane.toml BENCH --corner C` on the cell of commit 4ba9e6d:
runs build/xb_a2_tt, build/xb_a2 and build/xb_a2_ff for the loop, and build/xb_xd_C for
xbar_design. Its input inverters are now 5/12.5, which puts 31 fF on each SR-latch output with
the wire, against the 25 fF that the latch was sized for (note "xbar: widths on the data path").
The muxtree merges the 8:4, 4:2 and 2:1 stages and the decision latch into one
level of transmission gates, one a history, each opened while clk is high by a NAND4 of the
three selects set up ahead of the data; a keeper holds the node while clk is low (the decision
latch, R5). Without the latch (a local copy of the cell, not committed) the loop bench failed 8
decisions at ff and 3 at tt (docs/notes/muxtree-decision-latch.md). The crossbar (168 MOS) and
the demultiplexer (then 84 MOS, C2MOS flip-flops with static outputs) were rebuilt at about half
their first devices for the lane's simulation time, at 36 ps of the loop at ss
(docs/notes/xbar-demux4-device-count.md). Each demux4 now shifts on its own phase's clock and
loads its word on clk150 retimed on that clock's falling edge, half a cycle from its shift,
whatever the divider delay and the phase error (design review M1; 94 MOS;
docs/notes/demux4-own-clock.md). Power at tt: xbar 118 uW, muxtree 71 uW (loop_design), demux4
71 uW (demux4_design, mean of its four instances; 61 uW before the retiming).
The demux4_design figures are from `signoff sim signoff/lane.toml demux4_design --corner C` on
commit a5eaf39 (schematic; 34, 31 and 26 s of CPU at tt, ss and ff; the bench before took 24 s at
tt).

## DQS path: dqs_rx, dly_line, clkgen

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dly_line | range, last code minus first (budget 1.40 ns at ff; row 520 ps at ff) | 2145.8 ps | 2872.9 ps | 1607.0 ps | dly_line |
| dly_line | largest / smallest adjacent step (budget 30 ps at ss; row 35 ps at ss) | 17.6 / 15.1 ps | 24.1 / 20.8 ps | 14.0 / 8.8 ps | dly_line |
| dly_line | worst duty-cycle error over the codes (budget 10 ps) | 2.3 ps | 2.9 ps | 4.3 ps | dly_line |
| dly_line | power at 600 MHz | 1.10 mW | 1.03 mW | 1.18 mW | dly_line |
| clkgen | skew clk0 rise / fall against clk1 (budget 10 ps) | -2.9 / 0.8 ps | -6.0 / 2.6 ps | 2.6 / -3.9 ps | clkgen |
| clkgen | duty error clk0 / clk1 | 0.1 / -3.7 ps | 3.9 / -4.6 ps | -2.9 / 3.6 ps | clkgen |
| clkgen | 20-80% edges (budget 60 ps at ss) | 45.1 ps | 53.9 ps | 37.8 ps | clkgen |
| clkgen | clk150 after a clk0 falling edge | 297 ps | 399 ps | 230 ps | clkgen |
| clkgen | power | 1.07 mW | 0.97 mW | 1.17 mW | clkgen |
| dqs_rx | duty-cycle error at +-0.15 / +-0.7 V (budget 16.7 ps) | -1.9 / -2.0 ps | 3.5 / 2.7 ps | -3.4 / -3.6 ps | dqs_rx |
| dqs_rx | hysteresis | 42.9 mV | 49.0 mV | 38.5 mV | dqs_rx |
| dqs_rx | delay | 756 ps | 910 ps | 649 ps | dqs_rx |
| dqs_rx | power (budget 2.5 mW) | 1.98 mW | 1.82 mW | 2.09 mW | dqs_rx |

A parked pair (both pins at VDDQ, with 10 mV of differential ripple) reads steady at every
corner (dqs_rx). dly_line: a clean input gate (en latched while the input is low), 16 coarse
taps, a 16:1 tree of 2:1 muxes and a fine stage of binary-weighted switched MOS loads; a code
change that moves two or more tree levels is made with en low and the chain drained. clkgen:
matched clk0/clk1 paths with cross-coupled pairs and a Johnson divide-by-4 on clk1, held by
rst_b. With the kit's mismatch at tt, the duty cycle spreads more than the phase-error budget
(R9) allows at 3 sigma: dqs_rx 14.4 ps sigma (dqs_rx `--samples 12`), dly_line 15.7 / 22.5 /
21.3 ps at codes 0 / 64 / 127 (dly_line_mm, 8 samples), clkgen 4.2 ps of phase error
(`--samples 12`): about 27 ps sigma in all against 37 ps for the whole budget; this stands on
`signoff/pending` (`phase-error-mismatch`).

## Bandgap: bgr (benches `bgr`, `bgr_ramp`)

Measured with `signoff sim signoff/lane.toml bgr --corner C --samples 0` and `... bgr_ramp --corner C
--samples 0` on the cell of the S2 sizing (mirror 32/8, lvt pair 128/4; runs a2_bgr_C, a2_ramp_C of
docs/notes/dac-mismatch-attempts.md); "ss, -40 C" and "ff, 105 C" are `--at temp=` runs of the bgr
bench and the bgr_ramp rows' own `at`; bgr_startup binds ss and ff, and the tt column is the same
bench at tt.

| figure | tt | ss | ff | ss, -40 C | ff, 105 C | bench |
|---|---|---|---|---|---|---|
| vbg | 1.2000 V | 1.1919 V | 1.1993 V | 1.1990 V | 1.1976 V | bgr |
| vbg error against 1.2 V (row bgr_vbg, +-1.0%) | +0.00% | -0.67% | -0.06% | -0.08% | -0.20% | bgr |
| ibias_dac = ibias_dqs (rows 9 to 11 uA at the corners) | 10.01 uA | 10.76 uA | 9.21 uA | 7.03 uA | 14.19 uA | bgr |
| supply current (outputs included) | 44.2 uA | 47.4 uA | 40.9 uA | 30.9 uA | 62.8 uA | bgr |
| power | 80 uW | 81 uW | 77 uW | 53 uW | 119 uW | bgr |
| vbg over vdd +-5% (largest less smallest) | 0.23 mV | 0.65 mV | 0.11 mV | 0.85 mV | 0.44 mV | bgr |
| start-up, 10 us ramp from 0 V (row max 50 us) | 19.1 / 16.8 us at -40 / 105 C | 19.5 us (105 C) | 16.9 us (-40 C) | 22.4 us | 14.8 us | bgr_ramp |
| start-up, 1 ms ramp (row max 1050 us) | 771 / 795 us at -40 / 105 C | 826 us | 706 us | 820 us | 783 us | bgr_ramp |

Before the S2 sizing (the cell of commit 8d287df, mirror 16/4, pair 64/4): vbg 1.2037 / 1.1962 /
1.2022 V at tt / ss / ff, 10.02 / 10.79 / 9.18 uA, start-up 16.3 us (ss) and 14.6 us (ff), vbg
spread 10.8 mV sigma under mismatch; a 5% supply step in 10 ns moved vbg 6.4 / 6.3 / 7.0 mV at tt
/ ss / ff, 10.4 / 11.0 / 10.9 mV with the S2 sizing (scratch transients, cells/bgr.spice).

The start-up times run from the start of the ramp to the last exit of vbg from 1% and of each
current from 10% of its end value. A PTAT core on the kit's PNP (pnp_05v5, 0.68 um emitter, area
ratio 24), vbg = Vbe + (R3/R1) dVbe on high-resistance poly, two outputs of 2 dVbe / R1; the
outputs follow temperature at fixed process (7.0 uA at ss -40 C, 14.2 uA at ff 105 C: the
ibias rows, which hold at the three corners, miss there), and their corner values hold +-10%
because the resistor's spread and the corners' temperatures move them the same way
(cells/bgr.spice). With the kit's mismatch at tt (`--samples 20`, run a2_bgr_tt20), vbg spreads
6.8 mV sigma (0.57%), 1.1845 to 1.2126 V over the 20 samples, and each current about 0.15 uA sigma:
docs/notes/bgr-mismatch.md, docs/notes/dac-mismatch-attempts.md. How the kit's combined library moves the PNP over the corners:
docs/notes/bgr-pnp-corners.md. CPU time (user, the S2 runs): bgr 1.8 to 2.0 s a corner, 20 mismatch
samples 18.5 s; bgr_ramp 16 to 17 s a corner for its two temperatures (one 1.1 ms transient of two
copies each).

## DQS path from the pins: delay and phase error (benches `delay` and `phase_mm`)

The strobe path as in the lane: the pins (pad_esd and odt on each) carrying the strobe that the
channel leaves there (a VDDQ-referenced 600 MHz sine, +-0.292 VDDQ differential), dqs_rx,
dly_line, clkgen, the lane's wire loads and the clocked gates of the cells on clk0 and clk1.
Every one of the 128 codes is measured by simulation, in one transient that steps the code every
1.75 strobe periods, each code read on the tree output's first edges from 0.7 ns after its step
(`benches/blocks/delay.sp`; how it was made affordable, and its pitfalls:
`docs/notes/delay-bench.md`, `docs/notes/delay-bench-time.md`). d0: the pins' rising
differential crossing to clk0's rise; d1: the falling crossing to clk1's rise; phase error
d1 - d0.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| range, code 127 less code 0 | 2146.9 ps | 2879.7 ps | 1606.9 ps | dqs_delay_range, at least 520 ps at ff |
| largest adjacent step (at code) | 17.7 ps (code 34) | 25.0 ps (code 2) | 14.0 ps (code 43) | dqs_delay_step, at most 35 ps at ss |
| smallest adjacent step | 14.1 ps | 19.1 ps | 8.2 ps | |
| d0 at code 0 | 1656.9 ps | 2110.8 ps | 1321.1 ps | |
| largest phase error magnitude over the codes (at code) | 7.0 ps (code 114) | 2.5 ps (code 48) | 4.2 ps (code 113) | dqs_phase_error, at most 37 ps (R9) |
| mean phase error over the codes | -5.2 ps | +0.8 ps | -2.1 ps | |
| CPU time of the run (one ngspice, machine shared with other runs) | 9.0 min (9.0 min wall) | 10.2 min (10.4 min wall) | 11.4 min (11.4 min wall) | |

Runs: `signoff sim signoff/lane.toml delay --corner C --out build/signoff/sim_delay_C` on
commit 2aec235. Against the deck that ran each code from a fresh operating point (commit
56661b2, run at tt on the same cells: 28.5 CPU-minutes there), every code's d0 agrees within
0.36 ps, d1 within 0.30 ps and the phase error within 0.60 ps (docs/notes/delay-bench-time.md).
The fresh-start deck's figures of commit c24c1b0 (older cells) were: range 2873.8 ps at ss and
1607.6 ps at ff, largest step 24.2 ps at ss (code 2), phase error 6.9, 2.0 and 4.0 ps at tt, ss
and ff.

Under the kit's mismatch (`phase_mm`, codes 0, 64 and 127 of the same path, 20 fixed-seed
samples a corner, `signoff sim signoff/lane.toml phase_mm --corner C --samples 20 -j 1`):

| figure | tt | ss | ff |
|---|---|---|---|
| sigma of the phase error at code 0 / 64 / 127 | 18.6 / 22.6 / 32.6 ps | 25.0 / 29.6 / 45.9 ps | not run |
| sigma of the sample's worst (signed, of the three codes): row phase_error_sigma, at most 27 ps | 36.5 ps (missed) | 49.8 ps (missed) | not run |
| mean of the phase error at code 0 / 64 / 127 | -1.5 / -3.1 / +6.0 ps | +5.2 / +4.4 / +15.1 ps | not run |
| CPU time of the 20 runs | M14.0 min (14.1 min wall) | M18.8 min (19.0 min wall) | not run |

Runs on commit c24c1b0 (phase_mm as in 2cbd624). The sigma of each code is computed from the 20
runs' logs (`PHASETAB` lines); the row's is signoff's. At tt and ss the spread is wider than the
27 ps sigma that the link model's 81 ps assumes (3 x 27 ps, from the block benches at tt), most
of all at code 127, the longest path. At ff the 20 runs were not made (time); the row's
corners name ff.

## Design notes of the cells bgr, calsw, clkgen, dacref and demux4

Moved here from the heads of the netlists, as they stood at commit a8c1531, so that each cell opens with its
title; the reasons for sizes stay beside the devices. Figures below name the runs that they named there.

### bgr

    bgr: the bandgap reference, vbg = 1.2 V for dacref's amplifier input (a gate, no load), and two
    10 uA bias currents sourced from vdd into each consumer's diode-connected NMOS: ibias_dac into
    dacref, ibias_dqs into dqs_rx (design review, R11: one output a consumer).

    Structure: a PTAT core (an amplifier holds the emitter of Q1 and the top of R1 over Q2, 24
    times Q1's area, at one voltage, so R1 carries dVbe = (kT/q) ln 24 and every branch of the PMOS
    mirror carries I = dVbe / R1, 5 uA at tt); an output branch Q3 + R3 fed by a copy of I, so
    vbg = Vbe3 + (R3/R1) dVbe, a Vbe plus its PTAT complement (no divider: vbg is the node itself);
    two outputs of two mirror units each (10 uA at tt); a start-up circuit.
    What sets the figures:
    vbg: the ratio R3/R1 (one resistor type, so the sheet resistance and its temperature
    coefficient cancel) and the kit's pnp_05v5 model, whose Vbe plus PTAT sum is flat at about
    1.20 V. The kit's combined library moves the device's saturation current with the
    p-diffusion sheet (x0.86 at ss, x1.19 at ff), less than its per-corner files (x0.76,
    x1.28): those would add about +4 mV (ss) and -1.5 mV (ff) to vbg, estimated from the
    model's equations, not simulated (docs/notes/bgr-pnp-corners.md).
    ibias_dac, ibias_dqs: PTAT over a poly resistor, 2 dVbe / R1. The resistor's corner spread
    (high at ss, low at ff) runs the same way as the corners' temperatures (105 C at ss, -40 C
    at ff), which move the PTAT term the same way: at tt 10.0 uA, ss 10.8, ff 9.2 (bgr bench).
    At fixed process the currents follow temperature (PTAT over R): about 7 uA at ss, -40 C
    and 14 uA at ff, 105 C, which the consumers see.
    Supply current 44.2 uA at tt (20 uA of it the two outputs), 80 uW.
    Mismatch: the amplifier's input offset reaches vbg times 1 + R3/R1 = 6, the mirror's current
    ratios through the PTAT drop on R3; with the kit's mismatch models vbg spreads 6.8 mV sigma
    (0.57%), -1.29 to +1.05%, at tt over 20 fixed-seed samples (bgr bench, --samples 20; 10.8 mV,
    0.9%, before the mirror and pair were enlarged for the second review's S2): untrimmed, it does
    not hold +-1% in every sample (docs/notes/bgr-mismatch.md, docs/notes/dac-mismatch-attempts.md).
    Benches: benches/blocks/bgr.sp (levels, currents, supply), benches/blocks/bgr_ramp.sp (start-up
    on a supply ramp from 0 V, 10 us and 1 ms, design review R6).

### calsw

    calsw: the slicers' input switch. Series gate pad -> din, on while cal is low (cal_b high);
    shunt gate vref -> din, on while cal is high (slicer offset calibration, inputs on VREF).
    Budget: series gate at most 100 ohm at ss over pad levels 0.45 to 1.26 V; din carries eight
    slicer inputs (about 8 x 15 fF) and 30 fF of wire: bandwidth well above 600 MHz and little
    capacitance of its own at the pad. cal and cal_b are core logic levels (0 / vdd).
    Both gates are native NMOS (nfet_03v3_nvt, threshold near 0 V): with its gate at vdd a native
    device conducts evenly over the whole pad swing, where a 1.8 V NMOS dies above about 1 V and
    a PMOS (well on vdd, as the cell has no vddq) below about 0.8 V at ss. By the conductances of
    the switches bench, a transmission gate of lvt devices would need about 300 fF of gate for the
    same worst-case resistance, against 85 fF here (docs/notes/calsw-series-gate.md).
    Off, each gate sits at 0 V with both terminals at 0.45 V or more.
    Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C; tt and
    ss with the 80 um shunt, ff from the 10 um shunt's run, which the series figures do not depend on):
    series gate, worst over pad levels 0.45 to 1.26 V (at 1.26 V): ss 84, tt 55, ff 34 ohm;
    bandwidth into 150 fF, worst level: ss 8.4, tt 13.0 GHz (9.6, 14.7 with the 10 um shunt, whose
    off capacitance on din was 27 fF less); its own capacitance at the pad at 600 MHz, 0.85 V, din
    held: 53 fF on, 26 fF off (ss); 299 fF with din's 150 fF load (272 with the 10 um shunt);
    the whole DQ front end at 600 MHz, 0.85 V: 647 fF at ss, 612 fF at tt (619, 586 before).
    shunt gate at 0.58 / 0.70 / 0.82 VDDQ: ss 67 / 77 / 92 ohm, tt 46 / 54 / 65 ohm (M5; 536 / 620 /
    745 ohm at ss with the 10 um shunt); off, 0.27 nA out of vref at ss (15 uV on its 56 kohm).
    series gate off with the pad at 0.45 V and din at 0.82 VDDQ: 340 nA at ss (0.03 mV across
    the shunt in calibration).
    Settling after cal rises (benches/blocks/settle.sp, cal_us: din and vref within 1/4 LSB):
    1.50 us at tt, 1.84 us at ss (0.47, 0.51 us with the 10 um shunt; the row's limit is 16 us):
    the wider shunt's channel charge lands on vref's decap.

### clkgen

    clkgen: the slicer clocks and the demultiplexers' word clock from the delayed strobe.

    clk0 follows in, clk1 is its complement; each drives about 120 fF (four slicers' clock inputs,
    the tree's latches, 40 fF of wire). Two matched paths of equal length: clk0's through four
    inverters, clk1's through a transmission gate (always on, standing in for the first inverter)
    and three inverters of the same sizes; cross-coupled inverter pairs tie the two paths together
    at each level, so that a residual difference between the gate and the inverter is pulled out
    before the drivers. The input is one small inverter and one gate (about 10 fF with the next
    gates behind it). clk150 = in / 4: a two-flip-flop Johnson counter clocked on the
    rising edge of clk1 (the falling edge of clk0), so it changes a divider delay after a clk0
    falling edge. Each demux4 re-times clk150 on the falling edge of its own phase's clock and
    loads its word there, half a cycle after its shift (M1; cells/demux4.spice).
    rst_b low holds both flip-flops reset (clk150 low); on release the count starts from 00, and
    clk150 rises at the first rising edge of clk1 that comes 0.45 ns or more after the release
    (design review, R6; the bench's margin at ss); a release closer to an edge may be taken by
    the next one instead.
    Budget (architecture, "Blocks" and "Budgets"): skew between clk0's rising and clk1's falling
    edge (and the other pair) at most 10 ps at every corner; 20-80% edges at most 60 ps at ss;
    duty-cycle error of clk0 and clk1 within 1% of the period; phase error (clk1's rising edge less
    clk0's, less half a period) within 10 ps; power with the delay line about 3 mW.

### dacref

    dacref: the rails of the eight threshold DACs, riding on vref (design review, L2 and R10).
    vhi = vref + 32.5 LSB, vlo = vref - 31.5 LSB, LSB = 5.86 mV x vbg / 1.2 V
    so the full scale (64 LSB, 375 mV at vbg = 1.2 V) comes from the bandgap and a resistor ratio,
    not from a supply. Budget (architecture, "Threshold DAC"): full scale within +-1.0% over the
    corners (bandgap and ratio), centred on vref within 1 mV; buffered for the eight rdac6 ladders.

    Structure: four two-stage Miller amplifiers on one bias.
    B1  unity buffer of vbg       (vbg_b): vbg is only a gate here, no current leaves the bandgap
    B2  unity buffer of vref      (vref_b): vref is a high-impedance string tap, only a gate here
    AH  difference amplifier: vhi = vref_b + (R2h / R1) (vbg_b - 0)
    AL  difference amplifier: vlo = vref_b + (R2l / R1) (0 - vbg_b)
    A difference amplifier: vin_pos -R1- inp -R2- REF (vref_b) and vin_neg -R1- inn -R2- out gives
    out = REF + (R2 / R1) (vin_pos - vin_neg). R2h / R1 = 32.5 x 5.86 / 1200 = 0.158708 and
    R2l / R1 = 31.5 x 5.86 / 1200 = 0.153825, both ratios of one resistor type, width and
    orientation, so they hold over res corners and temperature. An offset of B2 moves vhi and vlo
    together (centring, not full scale); the offsets of AH and AL (gain 1.16) enter the full scale,
    so their input pairs are the largest devices here.
    Why two stages: one ladder's current from vhi changes by up to 0.35 uA over its codes (2.8 uA
    for eight swept together). A one-stage amplifier's closed-loop output resistance is
    1 / (gm beta), estimated at tens of kohm here, which would bend the DAC by several mV; two
    stages give 1 / (A1 gm2 beta), estimated well under 1 kohm (the dac bench measures the result:
    DNL with the eight ladders swept together).
    Input common modes: vref spans 0.66 to 1.03 V over the corners. B1 sits at 1.2 V, B2 at vref,
    AH at vref + 0.137 (vbg - vref) (0.73 to 1.05 V): NMOS pairs, lvt for B2 and standard-Vt for
    B1 and AH (dacref_otans, for headroom under the higher inputs). AL's input sits at
    0.867 vref (0.57 to 0.89 V), too low for an NMOS pair with its tail at ss: an lvt PMOS pair.
    Bias: ibias_dac (10 uA from the bandgap, sourced from vdd into this port, design review R11)
    into a diode-connected NMOS, mirrored: 4 uA for each first stage, 10 uA for each output stage,
    10 uA through a PMOS diode for AL's PMOS devices. Measured (dac bench): 73.3 / 76.8 / 69.8 uA
    from vdd at tt / ss / ff (132 uW at tt), besides the bandgap's 10 uA into ibias_dac.
    Measured (dac bench, no mismatch, eight ladders swept together, the bandgap in transistors):
    full scale -0.03 / -0.71 / -0.09 % of 375.04 mV (vbg +0.00 / -0.67 / -0.06 % of it), centring
    +0.18 / +0.19 / +0.14 mV, DNL 0.60 / 0.58 / 0.65 % at tt / ss / ff. With the kit's mismatch (20
    samples at tt): dacref's part of the full scale 0.19% sigma, centring -1.64 to +1.04 mV
    (docs/notes/dac-mismatch-attempts.md).

### demux4

    demux4: one phase's 1:4 demultiplexer of the latched decisions, to 150 MHz words.

    A 4-bit shift register on the rising edge of clk (q0 newest): f0 takes d, f1 f0, f2 f1,
    f3 f2. The output register takes f3..f0 (q3 oldest .. q0 newest) on the rising edge of ld:
    clk150 retimed on the falling edge of clk, so the words are loaded half a cycle of clk away
    from the shift, whatever the divider delay and the phase error.
    In the lane each demux4 runs on its own phase's clock (phase 0 on clk0, phase 1 on clk1) and
    takes its decision of the cycle before on its rising edge: the decision latch opens on that
    edge and d moves some 150 ps or more after it (loop_design); d settled before the latch
    closed, a whole low half (one UI) before the edge (design review, M1). clk150 rises a divider
    delay (230 to 400 ps over corners) after a rising edge of clk1; for phase 0 that is after a
    falling edge of clk0 moved by the phase error (3 sigma 81 ps), 149 to 481 ps; for phase 1
    after a rising edge of its own clock, 230 to 400 ps, half a cycle or more ahead of clk1's next
    falling edge. Either way the retiming flip-flop takes clk150 one UI or more before its edge
    and 149 ps or more after the edge before. With clk150 rising after clk1's rising edge of
    DQS cycle m: phase 1's ld rises at clk1's next falling edge, its shift register's last move
    was on cycle m's edge, and q1 holds phase 1's decisions of cycles m-4 .. m-1; phase 0's ld
    rises at the falling edge of clk0 after cycle m+1's rising edge, which shifted in cycle m's
    decision, and q0 holds phase 0's decisions of cycles m-3 .. m. Phase 1's word is one DQS
    cycle older; in time order q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0] (deser16, the
    logic's design).
    In the lane at tt q1 moved 0.83 ns and q0 1.66 ns after clk150 rose (lane, commit a20f8ac),
    holding until as long after the next rising edge (6.67 ns later): the logic on clk150's
    rising edge has 0.8 ns or more of hold and some 5 ns of setup. clk150 stays low for the first few ns (rst_b): no register needs a
    reset, the first word is right after the first ld.
    Outputs drive the logic (about 10 fF each).
    What demux4_design holds it to, at ss (105 C), tt and ff: d moving 40 ps after the rising
    edge of clk (hold) and 100 ps before it (setup); clk150 rising 149 or 481 ps after a falling
    edge of clk (phase 0: the divider delay's ends with the phase error's 3 sigma each way) or
    230 or 400 ps after a rising edge (phase 1); each word right 2 UI after its ld edge and held
    on its side of vdd/2 until 50 ps before the next (6.7 ns).

    Circuit. The device count is kept low for the lane's simulation, 94 devices (the static
    design before had 180; note "xbar and demux4: fewer devices for the lane's simulation"; the
    retiming of clk150 added 10, note "demux4: each phase on its own clock").
    Nine dynamic master-slave flip-flops of clocked inverters (C2MOS: master open while its
    clock is low, slave while it is high), eight devices each. A C2MOS pair cannot race through
    while a clock and its complement overlap: in the overlap after a rising edge both stages
    have only their n sides on, so the master's node can only fall, and a falling node cannot
    make the slave's output fall; after a falling edge the same holds with the p sides. The
    output register's slaves drive q, and each q has a keeper (an inverter and a weak inverter
    back), so that q is static through ld's low half and through the reset, however long.
    The dynamic nodes left hold at most 833 ps (the shift register's and the retiming
    flip-flop's) or 3.3 ns (the output register's masters, while ld is high); the clocked devices
    sit next to the held node, so that a changing input does not share charge with it.
    demux4_design reports how far the outputs move in their hold (hold_mv). One inverter makes the
    complement of clk for its five flip-flops; two make ldb and ld from the retiming flip-flop.
    Load on d: one clocked inverter, 0.65/1.5 (about 3.3 fF in demux4_design). Load on clk: five
    flip-flops' clocked devices and the inverter; on clk150 one clocked inverter, 0.42/0.84.
    Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
    shared by its two devices (half counted on each).


# Design review: the faults found in the plan, and what covers each

The plan's review (the design review of the architecture plan, R1 to R12) found twelve faults;
each is fixed in the architecture and each needs a test or run that would fail if it came back.
This table names that test or run in the project, its latest result, or "not built yet" with the
part of the work that will cover it. A second review of the plan added four cases (S1 to S4,
below the table). Results name the run that made them; a result not yet run says so.

| | fault | what covers it here | latest result |
|---|---|---|---|
| R1 | Training can't start (closed eye without DFE) | not built yet: the logic bench's closed-eye start on the model, with the PRBS flywheel (part 2: logic, model and corners) | not built yet |
| R2 | No outcome after a time-out | not built yet: the logic bench's cases (offset beyond range, inverted PRBS, stuck-at-0), each ending in its flag (part 2) | not built yet |
| R3 | Thresholds fitted at the wrong delay | not built yet: the model's training trace with the rescan after centring (part 2); `lane.eye_height_mv` at ss measures the placed eye today | see the results table in README.md |
| R4 | The margin figure ignored the centring | not built yet: `link.margin_ui` and a model test with an off-centre point (part 2) | not built yet |
| R5 | Clockless latch between the two 2:1 stages | the decision latch in `cells/muxtree.spice`; the lane's stimulus ends in 32 alternating bits after two PRBS7 periods (`benches/lane.sh`, pattern `prbs7:0x7F+alt:32`), through both phases at every corner, counted by `lane.bit_errors`; the two-phase design bench `loop_design` (`benches/blocks/loop.sp`) with an alternating pattern whose candidates are split, and its run without the latch (`docs/notes/muxtree-decision-latch.md`) | 0 bit errors at tt, ss and ff, the alternating end included (CI run of commit 4c9b6db; README.md) |
| R6 | The logic ran on the strobe it trains | in part: `dly_line`'s en gates its input and `clkgen`'s rst_b re-aligns the divider (their design benches); `dqs_rx` hysteresis. Not built yet: `ctl_clk`, the async FIFO, `dqs_fail`, the no-strobe cases, the bgr supply ramp (part 2) | see the block figures in docs/blocks.md |
| R7 | Thresholds beyond the DAC's reach | in part: the placement program refuses a threshold beyond code 0 or 63 (`place_fail`, a test in `model/tests`), and vref is trainable (`cells/vref.spice`). Not built yet: clipped clouds and overflowing mapped codes in the host tests, the lane at ff as a trained lane (part 2) | model tests pass (`make test`) |
| R8 | Slicer timed at one common mode | the strongarm's design bench (`benches/blocks/strongarm.sp`) times a 20 mV input over the common modes 0.61, 0.84 and 1.07 V at ss, tt and ff. Not built yet: the loop bench at codes 1 and 62, `make sweep-pvt` (part 2) | see docs/blocks.md |
| R9 | Phase error missing from the margin | in part: the lane places each phase on its own measured clock (the delay table's d0 and d1). Not built yet: the delay bench's phase error at every code, the model's margin with it (part 2) | not built yet |
| R10 | DAC window spent by the bandgap | in part: rdac6's DNL and the mismatch run of S2 (`benches/blocks/rdac6.sp`). Not built yet: the dac bench printing full scale, centring and DNL at each corner, with bgr and dacref in transistors (part 2) | see S2 |
| R11 | One bias counted by two blocks | `bgr` has two outputs, `ibias_dac` and `ibias_dqs`, each 10 uA, one to `dacref` and one to `dqs_rx` (ports in `cells/bgr.spice`, wiring in `cells/rx_lane.spice`); the bgr bench printing them comes with the bgr in transistors (part 2) | ports and wiring in place; bgr behavioural |
| R12 | Stale measures hide the worst case | every code loop in `benches/lane.sh` (vref, DAC and delay tables) starts each result at a sentinel and fails naming the code; the placement program fails naming a code missing from a table or left at NaN (`model/tests`); each block's design bench that loops over codes does the same | model tests pass (`make test`); every table of the lane filled at tt, ss and ff (CI run of commit 4c9b6db) |

## Second review (cases S1 to S4)

Four cases came from a second reading of the plan and the specification, with nothing
simulated. Each is kept here in the project's words, with what was run and where it stands.

**S1. The threshold scan cannot separate h0 from h1.** With a swing of about +-351 mV about vref
and h0 near 208 mV, the clouds whose bit equals the bit before (d[n] = d[n-1]) sit at h0 + h1 -
h2 - h3 or more from vref, beyond the DAC's reach of about 185 mV whenever h1 exceeds about
60 mV; every cloud in reach then has d[n] opposite to d[n-1], and a least-squares fit sees only
h0 - h1. Two pulse responses with the same h0 - h1 fit equally well, yet need thresholds
tens of mV apart, and enough clouds stay in reach for a count of clouds not to raise
`scan_fail`. The rule for the scan and the host, when built: repeat the scan with vref moved
towards each end of its range so that the clouds with d[n] = d[n-1] come into reach, correct
their levels for the shift, and raise `scan_fail` unless the fit has full rank (h0..h3 each
determined). Status: not built yet (the scan and host are part 2); pending row `case-S1`.
The lane's pulse response at tt gives this channel's own figures (codes.txt of the lane run).

**S2. DAC range and step are judged without mismatch.** The locked rows `dac_range` and
`dac_step` have no samples, so a bench would see perfectly matched ladders: an MSB leg 0.2% off
moves the code 31 to 32 step by about 0.064 LSB, from 5.86 to 6.23 mV, past 6 mV; a 3 mV buffer
offset at the -1% full scale leaves 179.7 mV of reach. The project's own configuration holds
the case as two rows with fixed-seed mismatch samples, `dac_step_mismatch` and
`dac_range_mismatch` in `signoff/lane.toml`, which the dac bench will serve (part 2, with bgr and
dacref in transistors). The shortest run that shows it, rdac6 alone at tt with 20 mismatch
samples, is in docs/blocks.md.

**S3. The timing margin omits the delay step's centring error, and the bench tries one
DQ-DQS phase.** At ss a 30 ps step leaves the nearest code up to 15 ps off centre, and the
middle of an even run of passing codes up to a step off; the margin is twice the smaller side,
so the error costs double: from the budget's 0.50 UI eye, 188 ps less 30 is 0.19 UI, below 0.22.
The rule for the link bench and the budget, when built: the timing budget carries a centring
error of one step, and `link.margin_ui` is the worst result after training at several DQ-DQS
arrival phases spread over one delay step (not one fixed phase a corner). Status: not built yet
(the link bench is part 2); pending row `case-S3`.

**S4. No settling time is agreed between the training logic and the references.** vref, the
threshold DACs and calsw settle through high resistances into decoupling (vref's string about
50 kohm into 12.7 pF, each ladder 1 Mohm into 0.5 pF and its own poly), yet nothing bounded the
settling, and no bench stepped a code and then read a decision: a bisection step read a few
words after the change would take the wrong branch without a flag. Run: the `settle` bench
(`benches/blocks/settle.sp`, `signoff sim signoff/lane.toml settle --corner C`) steps each code
and measures the time until the threshold stays within 1/4 LSB: threshold DAC (full scale and
the first bisection steps) 7.2 / 9.9 / 5.0 us, a threshold through a full vref step (dacref and
rdac6 riding on vref) 7.6 / 10.3 / 5.3 us, din and vref after calibration starts 0.47 / 0.51 /
0.40 us (tt / ss / ff, dacref still behavioural; CI run of commit 4c9b6db). The rule for the logic and the model: after
every change of a threshold code, the vref code or cal, the logic waits 16 us, counted on
`ctl_clk`, before it counts words; the model holds the old threshold and moves it with the
settling of these runs; the rows `settle_dac`, `settle_vref_dac` and `settle_cal` of
`signoff/lane.toml` hold the circuits to the 16 us at every corner. Status: the circuits' part
is run; the logic's wait and the model's settling are not built yet (part 2); pending row
`case-S4`.

# strongarm: the trip in the lane's impedances moves 11 to 13 mV over 0.60 to 1.14 V

The design review, V6: the row `slicer_trip_cm` (at most 4 mV at tt, ss and ff, without mismatch)
read 0.05 mV in CI because the strongarm bench drove inp and inn alike from ideal sources, so a
symmetric comparator's trip stayed at zero, while the offset bench, with din and the threshold
behind their real impedances, moved the trip by about 9 mV over the DAC's codes at tt. The bench
now finds the trip with each input behind the impedance it has in the lane, over the architecture's
common mode for the comparator (the architecture, strongarm: 0.60 to 1.14 V), and the row misses
at every corner. The comparator was not resized here.

## The bench

benches/blocks/strongarm.sp keeps its timing, kickback, energy and input capacitance measures on
ideal sources, line for line; their figures are those of the bench before (at tt, run sa_tt
against run sa_base_tt: tdec_ps 186.671, tq_ps 230.409, cin_ff 14.474, kick_fc 10.4236 against
10.4236, clk_ff 12.9972, e_dec_fj 920.121, e_sr_fj 168.312; at ss and ff tq_ps 286.21 and 176.897
ps, kick_fc 10.11 and 10.84 fC, cin_ff 14.17 and 14.78 fF, the figures recorded in docs/blocks.md
for runs fix_sa_C). A parameter switches the comparator's inputs, through 1 mohm or 1 Tohm, from the
ideal sources to the lane's nets:

- inp on din: the DRAM driver (34 ohm and the channel's DC resistance, 8.70 ohm, as the offset
  bench has them) through the real pad_esd, odt (on) and calsw (cal = 0), with the 20 fF and
  30 fF of wire on dq_c and din. At DC the pad sees 22.6 ohm (42.7 ohm of driver against 48 ohm of
  termination); at the kick's time scale it looks into the package's 40 ohm and the board's
  50 ohm lines (benches/channel/channel.spice), 24.5 ohm with the termination: the DC driver
  stands for both.
- The other seven slicers' inputs on din: the three of the comparator's own phase as a copy of its
  own input current, three times over (an F source; exact where the four thresholds are equal, as
  in the offset bench's operation, where every slicer aims at one threshold code); the four of the
  other phase as one more comparator on the complementary clock, its threshold an ideal source at
  the comparator's and its outputs on 12 fF each in place of its srlatch, and a copy of its input
  current three times over. Both clocks are low at the operating point; the other phase's clock is
  VDD less the clock from the middle of the first high phase on, so that its precharge coincides
  with the measured edge, as with the offset bench's ideal complementary clocks.
- inn on th: the real rdac6 at code 32 between ideal rails 187.5 mV (32 LSBs) about the
  threshold, with the slicer's 4 fF of wire. What of the kick passes the ladder's megohm is
  nothing to dacref's outputs, so ideal rails stand for them.

The trip is bisected on the rails (th moves by exactly the rails' shift: the ladder carries no DC
current from the comparator) with din placed at the common mode by the driver: the front end's
map from one operating point with the driver at 0 (din 0.5643, 0.4945 and 0.6436 V at tt, ss and
ff), then one correction, after which din lies at the common mode to the printed digit. Each trial
decides in the second clock period, after a decision at din 100 mV higher (a '1') or lower (a
'0'), as before; after a '1' 10 steps from -+51.2 mV, after a '0' 5 steps within 1.6 mV of the
first trip (10 from -+51.2 mV again if that bracket does not hold it; none of the runs below
needed it), both to 0.1 mV. The trip is din - th at their operating levels, the mean after a '1'
and after a '0'. Each trial alters the sources only (no reset). The trip's common modes are 0.60,
0.72, 0.84, 0.97, 1.07 and 1.14 V (0.61 V is a timing point only now; 1.10 V was dropped: 1.07 and
1.14 V bracket it). The bench also prints how far din and th fall within 100 ps of the deciding
edge (din_dip, th_dip) and where they stand at the edge against their operating levels
(din_pre, th_pre), from the last trial after a '1'.

**The threshold: the real rdac6, not a Thevenin equivalent.** The output impedance of rdac6 at
code 32, by an AC run of the cell alone at each corner (scratch decks build/diag/zout*.sp):

| corner | C at out, 100 GHz | R behind it to the decap | C at 1 kHz | R at DC |
|---|---|---|---|---|
| tt | 197.4 fF | 1.46 kohm | 1.22 pF | 0.996 Mohm |
| ss | 236.8 fF | 1.71 kohm | 1.45 pF | 1.15 Mohm |
| ff | 160.6 fF | 1.23 kohm | 1.01 pF | 0.855 Mohm |

The node holds 197 fF at tt, not the 72 fF of its MIM: the kit's res_high_po model puts half of
each unit's poly capacitance (about 37 fF for a 0.35 x 1000 um unit) at each of its ends, and seven
units (the four strings of the MSB leg's array and the three of the last series array) end on out,
about 125 fF. A Thevenin equivalent measured at tt (197.5 fF, 1460 ohm to 0.5 pF, 996 kohm to the
rails' middle) gave at tt trips 0.17 to 0.27 mV under the cell's (trip_move 12.40 against
12.50 mV, run f_tt_thev), but at ss and ff, where the cell's values move by about 20%, trips up to
3.5 mV off (ss 11.80 against 13.03 mV, at 1.14 V +2.88 against +6.24 mV; ff 12.20 against
11.01 mV, at 1.14 V +2.53 against -0.96 mV; runs f_ss_thev, f_ff_thev). The bench has no corner in hand to
choose an equivalent by, so it carries the cell; the cell doubles the trip's time (below).

**Cost.** Side by side at a load average of about 7 on 8 cores, at tt: 59.6 CPU-s against 28.8 s
for the bench before (runs cpu_new_tt on commit 8409dbd, and cpu_old_tt in an export of commit
e7d0168, build/head). The runs sa_tt, sa_ss and sa_ff took 63.0, 65.1 and 71.2 CPU-s, about
3.3 CPU-minutes for the three corners in CI, 1.8 more than before. With the threshold on an ideal
source the trips alone took 21 s at tt against 47 s (runs f_tt_thstiff, f_tt_all): rdac6's 40
MOSFETs (switches and code inverters, static) and its resistor network cost about half of the run.
A fixed equivalent would have saved that; it is not the lane at ss and ff (above).

## Figures

`signoff sim signoff/lane.toml strongarm --corner C --out build/sa_C` on commit 8409dbd (cells of
commit e7d0168); trip_cmNNN_mv in mV:

| corner | 0.60 V | 0.72 V | 0.84 V | 0.97 V | 1.07 V | 1.14 V | trip_move_mv (row: at most 4) | hyst |
|---|---|---|---|---|---|---|---|---|
| tt | -8.76 | -9.31 | -7.00 | -2.70 | +0.80 | +3.20 | **12.50** | -0.25 to -0.35 |
| ss | -6.31 | -6.80 | -4.34 | 0.00 | +3.65 | +6.24 | **13.03** | -0.35 to -0.55 |
| ff | -11.17 | -11.97 | -9.91 | -5.85 | -2.81 | -0.96 | **11.01** | -0.25 to -0.35 |

din_dip and th_dip (mV) at 0.60 / 0.84 / 1.14 V: tt 4.5 / 11.7 / 19.5 and 5.7 / 16.0 / 30.6; ss
3.9 / 11.4 / 20.4 and 4.5 / 10.9 / 18.4; ff 5.5 / 11.7 / 18.2 and 8.4 / 24.8 / 47.8. The row
misses at every corner, and goes on signoff/pending as `lane:spec:slicer_trip_cm`.

## Cause: kickback into unequal impedances

Each part of the lane's impedances was taken out in turn on scratch copies of the run decks
(build/diag/mkvar3.py on the decks of runs sa_C; trips at the six common modes, mV):

| tt | 0.60 | 0.72 | 0.84 | 0.97 | 1.07 | 1.14 | move |
|---|---|---|---|---|---|---|---|
| the bench (f_tt_all) | -8.76 | -9.31 | -7.00 | -2.70 | +0.80 | +3.20 | 12.50 |
| din and th on ideal sources (f_tt_both) | -0.03 | -0.03 | +0.03 | +0.03 | +0.03 | +0.03 | 0.05 |
| din on an ideal source: th's own kick alone (f_tt_dinstiff) | -6.31 | -9.11 | -11.00 | -12.10 | -12.51 | -12.56 | 6.24 |
| th on an ideal source: din's kick alone (f_tt_thstiff) | -2.43 | -0.23 | +3.88 | +9.28 | +13.23 | +15.73 | 18.15 |
| no copies of the own phase's three (f_tt_noFsd) | -11.11 | -14.81 | -16.00 | -15.40 | -14.51 | -13.81 | 4.89 |
| no other phase (f_tt_noother) | -3.40 | -2.00 | +1.00 | +5.35 | +9.00 | +11.63 | 15.02 |
| the other phase as one comparator, not four (f_tt_noFsb) | -4.81 | -3.96 | -1.15 | +3.15 | +6.75 | +9.30 | 14.11 |

At ss and ff (runs f_C_dinstiff, f_C_thstiff, f_C_noFsd, f_C_noother), moves: th's kick alone
3.90 and 8.19 mV (trips -4.46 to -8.36 and -8.52 to -16.71 mV), din's kick alone 16.40 and
18.35 mV (-1.88 to +14.53 and -2.53 to +15.83 mV), no copies of the own phase 4.24 and 5.69 mV,
no other phase 16.91 and 11.60 mV.

Read from these runs:

- The two inputs' kicks add: th's alone and din's alone sum to the bench's trips within 0.13 mV at
  tt, 0.08 at ss and 0.13 at ff. Each is 6 to 17 mV, of opposite sign; the trim takes out their
  sum at vref, and what moves with the common mode is the difference of their growth.
- th takes one comparator's channel charge on its own node (197 fF at tt, then 1.46 kohm into the
  0.5 pF). Falling during the integration, it favours a '1': the trip goes negative. Its share
  grows up to about 0.84 V and then stays (-11.0 to -12.6 mV at tt from 0.84 to 1.14 V) though th
  keeps falling further (th_dip 16.0 to 30.6 mV): the growth of the kick at the high common mode
  comes after the pair has steered.
- din takes four comparators' channel charge through calsw's series gate and the pad's 22.6 ohm,
  a resistive drop that follows the current while the pair integrates. Falling, it favours a
  '0': the trip goes positive, and keeps growing with the common mode (the charge a comparator
  draws, kick_din_fc, 6.0 fC at 0.61 V to 10.1 fC at 1.07 V at tt, and drawn faster where the
  tail node stands higher before the edge; the note "loop: code-62 decisions that never rise"
  has the tail node's swing).
- The move is the three neighbours' share: without their copies the comparator's own kick on din
  still nearly balances th's, and the trip moves by 4.9, 4.2 and 5.7 mV at tt, ss and ff; their
  kick adds +2.4 mV at 0.60 V and +17.0 mV at 1.14 V at tt.
- The other phase's precharge, at the measured edge, returns its four comparators' charge to din
  and lifts it: -5.4 to -8.4 mV on the trip at tt, nearly constant from 0.72 V up (the trim takes
  it out), 3 mV of the move at the low end. One comparator of the other phase in place of four
  gives 14.1 mV of move.

Not the cause:

- The input pair's static gate currents (and the junctions on th): th's operating level lies 7 to
  33 uV under its rails' middle at every corner and common mode (the bench's log lines), so the
  ladder's megohm moves the trip by at most 0.03 mV.
- The rdac6 output's settling after the first decision: at the deciding edge th stands -1.21 to
  +0.06 mV from its operating level at tt, -0.40 to +2.13 mV at ss and -1.67 to -1.21 mV at ff,
  rising with the common mode (th_pre); it lies inside th's share above and adds 1.3, 2.5 and
  0.5 mV of the move at tt, ss and ff. din stands within 0.3 mV of its level (din_pre), but
  -0.73 and -0.98 mV at 0.60 V at tt and ss.

## The offset bench's trip explained

The offset bench's trip less the ideal DAC's threshold was -8.4, -7.2 and +0.3 mV at codes 2, 32
and 63 at tt (run trim_off_tt0, the note "offset: the trim at the middle of its interval, the codes
about the eye's middle"; vref at code 34, thresholds near 0.676, 0.852 and 1.034 V, the ODT before
commit e7065ba). On this commit's cells the same bench without mismatch
(`signoff sim signoff/lane.toml offset --corner tt --samples 0 -j 1 --out build/off_tt0`, commit
e7d0168; vref at code 41, 0.8805 V, every slicer calibrated to code 32) puts the trips of slicers
0 to 3 at -8.55, -6.02 and +1.20 mV from the ideal DAC's thresholds (0.7076, 0.8834 and 1.0651 V;
slicers 4 to 7 -8.42, -5.90, +1.20), read from the signs of its traces. Its DAC sits within 0.2 mV
of ideal there (vhi 1.071026, vlo 0.696083 V in its offset_op.txt: +0.17, +0.10 and +0.08 mV at
codes 2, 32 and 63), so the comparator's trip against its real threshold is -8.72, -6.12 and
+1.12 mV, a move of 9.84 mV. The new bench at those common modes (run f_tt_offcm): -9.36, -5.65 and
+0.65 mV, a move of 10.01 mV; at trim_off_tt0's: -9.51, -6.65 and -0.46 mV (9.05 mV against 8.7).
Each point lies within 0.7 mV of the offset bench (1.1 mV of trim_off_tt0, whose front end was the
ODT before e7065ba), and the move within 0.2 mV: the offset bench's move is this kickback, the
three neighbours' kick on the shared din growing with the common mode against th's own kick,
which stops growing from about 0.84 V. The rest lies in what the two benches do differently: the
offset bench reads din 5 ps before the edge after a staircase of earlier levels, where this
bench takes the operating levels after one decision at -+100 mV.

## What would mend it (not done here)

The comparator is not resized here (a later issue's work), and cells/ is unchanged. Screened on
scratch copies of the run decks, with ideal elements in place of rdac6 (trips at the six common
modes, runs f_C_rc*):

| th's network | tt | ss | ff |
|---|---|---|---|
| rdac6 as it is | 12.50 mV | 13.03 | 11.01 |
| 72 fF at out in place of the 197 fF, the rest as measured (f_tt_th72) | 6.05 | not run | not run |
| 200 ohm from an ideal source, 60 fF at th (f_tt_rc200) | 5.55 | not run | not run |
| 250 ohm from an ideal source, 50 fF at th (f_tt_rc250) | 3.70 | not run | not run |
| 330 ohm from an ideal source, 37 fF at th (f_tt_rc330) | 5.15 | not run | not run |
| the ladder's 996 kohm into 4 pF, 250 ohm from it to th, 50 fF at th (f_C_rcc250) | 3.80 | 5.15 | 3.90 |

A threshold node that looks like din to its own comparator (a few hundred ohms to a stiff level,
little capacitance at the node) brings the move to about 4 mV at tt and ff, not at ss: that is
rdac6's output network (a decap of some pF behind a resistor in place of the 72 fF and the 0.5 pF
behind 1.5 kohm), which the loop bench would judge first (a still threshold while din falls was
what failed the code-62 rising decisions: the note "loop: code-62 decisions that never rise").
On the comparator's side: a smaller kick per comparator at the high common mode (a cascode
between the pair and fn/fp was screened in the note "strongarm: kickback shifts the slicer's trip
point", at a cost in time at 0.61 V at ss), or each slicer's input behind its own isolation, so
that din does not carry four kicks at once.

**The threshold node's capacitance in the model.** Of the 197 fF at tt, about 125 fF is the kit's
lumped half of each ladder unit's poly at its end. In the drawn ladder that capacitance is spread
along 1000 um of 0.35 um poly (about 930 ohm and 0.037 fF per um): within the 100 ps of the kick
only the first 50 um or so of each string follow, about 14 fF for the seven, so the node the kick
meets may be nearer 90 fF than 197. With 72 fF the move was 6.05 mV at tt (f_tt_th72): every lane
simulation (this bench, the offset, loop and lane benches) carries the lumped figure. Not mended
here (a finding for rdac6: its units split into segments would model it); the drawn slicer's
extraction will tell.

## The StrongARM attempt decks

benches/blocks/gen_strongarm_variants.py now turns both comparator instances (the measured one
and the other phase's) into the attempt's subcircuit, since in the lane every slicer would be the
attempt. Each deck run once at tt on commit 8409dbd
(`signoff sim signoff/lane.toml B --corner tt --out build/B_tt`); their timing, kickback and
energy figures are unchanged from the note "strongarm: StrongARM attempts 2 to 4 fail" where
listed (tq at 0.61 V 330.2, 303.5 and 162.5 ps; kick 21.5, 16.6 and 11.1 fC):

| deck | trips at 0.60 / 0.72 / 0.84 / 0.97 / 1.07 / 1.14 V (mV) | trip_move_mv | CPU-s |
|---|---|---|---|
| strongarm_nwide | -18.01 / -7.36 / +10.80 / +28.90 / +39.40 / +45.35 | 63.36 | 65.9 |
| strongarm_pmos | -22.01 / -15.36 / -9.05 / -3.00 / +0.85 / +3.65 | 25.66 | 60.1 |
| strongarm_boost | +4.24 / +9.69 / +14.00 / +18.15 / +21.25 / +23.60 | 19.36 | 68.9 |

On the deck with the first bisection from -+25.6 mV (commit 1054d46; runs of the same names,
overwritten by those above) attempt 2's trips at 0.97 V and above lay beyond the reach and printed
1e6 with their lines; the reach is -+51.2 mV since commit ca7c1d8.

## Runs

From the worktree's root (cells of commit e7d0168, unchanged here):

- `signoff sim signoff/lane.toml strongarm --corner C --out build/sa_C`, C = tt, ss, ff, commit
  8409dbd; the same figures, to the digit, in runs sa_new3_C (the deck of commit 1054d46, 9 steps
  from -+25.6 mV on the same 0.1 mV grid, run from the working tree before that commit, which
  changed comments only); at tt also sa_new_tt and sa_new2_tt, uncommitted earlier forms (the trip
  at 0.61 and 1.10 V too, 20 trials a common mode, a reset before each in the first: 106 and
  89 CPU-s, trips within 0.05 mV of these, on a grid of 100 mV / 1024 against 102.4 mV / 1024)
- the bench before: `signoff sim signoff/lane.toml strongarm --corner tt --out build/sa_base_tt`
  on commit e7d0168
- CPU side by side: build/cpu_new_tt (commit 8409dbd) and build/head/build/cpu_old_tt (an export
  of commit e7d0168)
- the attempt decks: build/strongarm_nwide_tt, strongarm_pmos_tt, strongarm_boost_tt (commit
  8409dbd)
- the offset bench: build/off_tt0 (commit e7d0168)
- scratch: build/diag/run_diag.sh runs the copies f_C_NAME.sp made by build/diag/mkvar3.py from
  the decks of runs sa_C, with `SPICE_USERINIT_DIR=build/sa_tt/spice ngspice -b`; build/diag/zout*.sp
  the impedance of rdac6

The run folders and scratch decks are not committed.

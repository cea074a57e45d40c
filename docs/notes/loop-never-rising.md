# loop: code-62 decisions that never rise (din's kickback outweighs the threshold's)

## What fails

The loop bench (`benches/blocks/loop_slicers.sp`) at ff, 1.89 V, VDDQ 1.26 V, 105 C (the crossed
point ff_hot of sweep/pvt.toml), run on commit 56a66c9 as sweep/run.sh runs it:
`signoff sim sweep/pvt.toml loop --corner ff_hot --samples 0 -j 1 --out build/loop_ffhot`
(587 CPU-s): failures = 12, loop_ps = 891, the figures of the sweep's record. In the late run
(clk1 81 ps late) bit 22, phase 0's rising decision at code 62, is taken as a 0 (worst
-0.006 mV in its hold window); in the early run bit 21, phase 1's. The wrong history then fails
the five code-62 decisions after each. The same bench at tt,
`signoff sim signoff/lane.toml loop --corner tt --out build/loop_tt` (671 CPU-s), passes:
failures = 0, loop_ps = 660 (c1 475 / 472, c62 490 / 660, late / early), the worst decision
being bit 21 of the early run, 406 ps from clock to q (the other critical decisions 155 to
215 ps).

The decisions that fail or run slow are the rising ones at code 62 (din 20 mV above a threshold
near 1.07 V) of the phase whose edge does not follow the other phase's precharge: in the late run
phase 0, in the early run phase 1.

## Where it was looked at

A probe copy of the ff_hot deck (`build/probe/`, made by `build/probe/mkprobe.py` from the deck
that signoff wrote: the same circuit, one run, stopped at 24.4 ns, the inner nodes of both
code-62 comparators written out; not kept) was read every 10 ps around each edge. The late-run
probes (`ffhot_late*.sp`) and the tt probe ran with ngspice's own start-up, not signoff's (no
`ngbehavior=hsa`, model checks on); their baseline repeats the bench's outcome decision for
decision (bit 22 never rises, bit 21 slow, bit 23 right), but the times of the slow decisions
differ from the bench's by tens of ps. The early-run probes (`ffhot_early*.sp`) ran with
signoff's start-up file, as did every full run below. The figures below are the
probes'; the loop figures of the tests are the full bench's.

Bit 22 at ff_hot, late run (clk0 50 % at 22.364 ns; din - th is din less the code-62 DAC node
of phase 0; fn, fp the first stage's outputs, cs its tail node, la, lb the latch, q the slicer's
output):

| t from the edge | din | th | din - th | fn - fp | cs | other |
|---|---|---|---|---|---|---|
| -20 ps | 1.0913 V | 1.0702 V | +21.2 mV | -1.4 mV | 0.801 V | the bench logged 21.09 mV |
| +20 ps | 1.0676 | 1.0663 | +1.3 | -3.3 | 0.535 | fn, fp at 1.80 V |
| +30 ps | 1.0582 | 1.0643 | -6.2 | +1.2 | 0.432 | |
| +50 ps | 1.0568 | 1.0610 | -4.3 | +24.1 | 0.366 | fn 1.087, fp 1.063 V: fp falls first |
| +70 ps | 1.0566 | 1.0574 | -0.9 | +18.2 | 0.304 | la 0.68, lb 0.70 V |
| +100 ps | 1.0727 | 1.0520 | +20.7 | -0.1 | 0.130 | fn, fp at 0.15 V: the pair no longer steers |
| +130 ps | 1.0939 | 1.0497 | +44.2 | | | la 1.12, lb 1.24 V: lb wins |
| +190 ps | | | | | | outp 0.04 V (reset); outn dips to 0.37 V; q peaks at 0.20 V (160 ps), then 0 |

From the edge to +60 ps din falls by 36 mV and th by 11 mV: the 21 mV before the edge become
-6.1 mV at worst and -3.9 mV on average over +20 to +70 ps, the first stage's integration
(fn and fp fall from 1.80 to 0.34 V between +20 and +80 ps), and fn - fp ends +24 mV, the sign of
a 0. The other phase's precharge (clk1 falls 81 ps after clk0 rises) then lifts din by about
40 mV, too late: the pair's drains are at 0.15 V.

The same edge with din driven by an ideal copy of the source (the probe with `Edin din 0 dsrc 0
1` and calsw's output on 150 fF of its own; diagnostic only): din does not move, th falls
10.5 mV, din - th averages +28.0 mV over the integration, fn - fp ends -151 mV and q rises
151 ps after the clock (bit 21, phase 1: 160 ps). Nothing else was changed, so the first stage,
its tail, the latch and the srlatch decide this input in time at ff and 105 C; what they are
given is the fault.

Every critical decision of that probe, the same measures (window +20 to +70 ps):

| bit | phase, sent | din - th at -20 ps | din fall / th fall to +60 ps | din - th in the window, worst / mean | q at 50 % |
|---|---|---|---|---|---|
| 10, 14 (code 1) | 0, rising | +20.9 mV | 17.3 / 6.5 mV | +7.9 / +11.5 mV | 163 ps |
| 11, 15 (code 1) | 1, rising | +37.9 | 22.2 / 6.5 | +21.5 / +22.6 | 154 ps |
| 8, 12 (code 1) | 0, falling | -19.3 | 16.3 / 6.8 | -31.1 / -27.2 | 157 ps |
| 9, 13 (code 1) | 1, falling | -2.5 | 19.9 / 6.7 | -17.8 / -16.4 | 165 ps |
| 21 (code 62) | 1, rising | +40.0 | 40.4 / 10.7 | +9.3 / +11.8 | 368 ps |
| 22 (code 62) | 0, rising | +21.2 | 36.2 / 11.0 | -6.1 / -3.9 | never |
| 23 (code 62) | 1, falling | -0.5 | 37.6 / 11.2 | -28.3 / -26.2 | 163 ps |

(The bench itself read clock to q 343 ps for bit 21 and 140 ps for bit 23.)

Phase 1's decisions follow phase 0's precharge by 81 ps, which lifts din by 19 mV at the edge
(the clue of `od_min_late_mv`, 0.96 mV on bit 23: 20 mV less 19). That lift is not what fails:
phase 1's falling decisions keep -26 mV through the integration, since din then falls by 38 mV
of its own; and phase 1's rising decisions start from 40 mV and keep +12 mV. The rising decisions
of phase 0 get no lift and lose everything.

At tt the same happens short of a failure: bit 21 of the early run (probe of the tt deck,
`build/probe/tt_early.sp`): din - th +21.2 mV at -20 ps, din falls 27.5 mV and th 6.9 mV, din - th
averages +1.0 mV over the integration (worst -0.5 mV), fn - fp ends only -9.3 mV; the latch sits
with la and lb near 0.9 to 1.0 V for about 150 ps, outp (the losing output) falls to 0.59 V,
under the 0.96 V at which the srlatch's reset assist trips, while outn falls to 0: q rises to
1.09 V at +260 ps, is pulled back to 0.15 V, and settles only when outp recovers (q at 50 % at
495 ps in the probe, clock to q 406 ps in the bench).

The first stage's tail node shows why the kick grows hot and at the high common mode: cs stands
at din less the pair's threshold when the edge comes (0.80 V with din at 1.09 V at ff, 105 C;
0.60 V with din at 1.06 V at tt) and the tail pulls it to about 0.40 V (0.31 V at tt) within
40 ps. The pair's gate charge follows: the four comparators of a phase draw it from din at once
through the pin, the pad and calsw's series gate, while each DAC node takes only its own
comparator's share on 0.5 pF. cs stood 0.29 V under din at ff_hot against 0.46 V at tt: the
pair's lower threshold there (fast and hot; the two were not separated) and the high common mode
of code 62 both raise cs before the edge, so the tail swings it further. din's fall at code 62
is 33 to 40 mV at ff_hot against 16 to 22 mV at code 1, and 24 to 28 mV at tt.

## Cause

din's own kickback. When a phase's clock rises, its four comparators draw their input pair's
channel charge (the tail node falling by about 0.4 V, then the drains falling by 1.9 V) from the
shared din, through 25 ohm, the pad and calsw's series gate; each comparator draws the same
charge from its own DAC node, which holds 0.5 pF. din falls three to four times as far as th (at
code 62: 36 against 11 mV at ff, 105 C; 27.5 against 6.9 mV at tt), so during the first stage's
integration the comparator sees the 20 mV less some 25 mV at ff, 105 C, and less some 20 mV at
tt. Falling decisions gain by it; rising decisions at code 62 lose all of it. Where the pair's
threshold is low (hot, fast) the tail node sits higher before the edge and swings further, and
more so at the high common mode of code 62 (1.07 V, VDDQ 1.26 V).

Weighed and found not to be the cause:
- the other phase's precharge, which lifts din by 19 mV before the edge at ff, 105 C (9 to
  10 mV at ss): it sets `od_min` (0.96 mV on phase 1's falling decisions, which then decide
  right in 140 ps) and rescues phase 1's rising ones; the failing decisions are the ones
  without it;
- the first stage's headroom and tail at the high common mode: with the same comparator and an
  ideal din, the same decision ends fn - fp = -151 mV and q at 151 ps;
- the latch's start: its supply (ts) rises from 0.48 V at the edge to 1.78 V at +80 ps while fn
  and fp fall through 0.5 VDD at +54 ps, after fn - fp has formed; with the ideal din the latch
  resolves in time;
- the DAC node's own kick: 11 mV at code 62, it works for the rising decisions; it is the small
  side of the mismatch;
- the srlatch's set/reset race: a consequence, not the cause. When fn - fp is small the latch
  lingers with la and lb near 1 V, both outputs fall, and the losing output crosses the reset
  assist's 0.96 V trip (outp 0.59 V at tt, 0.63 V on bit 21 at ff, 105 C), pulling q back after
  it had risen. That is what makes the surviving rising decisions take 343 to 406 ps from clock
  to q instead of 150 to 215 ps. It was seen on set decisions only (on the falling bit 23 at
  ff, 105 C the losing outn stayed above 1.23 V); for a reset the losing side drives the weaker
  devices (the set PMOS, 7 um, against the 8 um reset NMOS).

## Tests

Each change on a scratch copy of the cells file that signoff wrote for the ff_hot run
(`build/probe/mkcells.py`; cells/ untouched).

Screening, the probe at ff_hot (late run, ngspice's own start-up; window +20 to +70 ps; din
and th falls at code 62, bit 22):

| change | din / th fall | bit 22 (0, rising) mean, q | bit 21 (1, rising) | bit 23 (1, falling) | code 1, weakest mean |
|---|---|---|---|---|---|
| none | 36.2 / 11.0 mV | -3.9 mV, never | +11.8 mV, 368 ps | -26.2 mV, 163 ps | +11.5 mV (bit 10) |
| din ideal (diagnostic) | 0 / 10.5 | +28.0, 151 ps | +28.0, 160 ps | -11.8, 169 ps | -14.8 (bit 8) |
| 2 fF from clk to inp and to inn in strongarm (neutralisation) | 45.8 / 6.4 | -2.7, 477 ps | +16.0, 156 ps | -22.2, 158 ps | +11.4 |
| lvt dummy channels, 5 um, on inp and inn, source and drain on ts | 29.8 / 5.8 | +7.8, 428 ps | +24.4, 255 ps | -14.2, 169 ps | -8.4 (bit 9) |
| rdac6 decap 8.7 um square (0.15 pF, from 15.8 um, 0.5 pF) | 36.7 / 24.7 | +5.9, 417 ps | +21.3, 151 ps | -16.2, 157 ps | -9.9 (bit 9) |
| rdac6 decap 6 um square (0.072 pF) | 37.4 / 34.7 | +13.0, 289 ps | +28.4, 161 ps | -8.7, 171 ps | -5.2 (bit 9) |

The neutralising capacitors push din up as clk rises (0 to 20 ps) but the pair's charge is drawn
over 0 to 80 ps, so din's fall grows; the dummy channels on ts cut it by a fifth. A smaller DAC
decap lets th fall with din: at 6 um the two falls match at code 62 (37.4 against 34.7 mV) and
at code 1 (17 to 23 against 20.5 to 22.2 mV), since both grow with the same charge. The early
run, probed with signoff's start-up file (`build/probe/ffhot_early*.sp`): bit 21 (phase 1,
rising, code 62) never rises as it stands (mean -3.6 mV, fn - fp +19.8 mV); with the 6 um decap
it averages +11.9 mV and fn - fp -55.7 mV, but q comes at 378 ps (the srlatch race above); with
the 6 um decap and the latch's cross-coupled NMOS (Mc, Md) at 2 um instead of 0.5 um, the same
first stage and q at 152 ps. The 2 um pair pulls the losing latch node down while la and lb
linger near 1 V (lb from 0.94 V at +100 ps to 0.17 V at +180 ps, against 1.04 and 0.90 V with
0.5 um), so the losing output outp stays above the reset assist's trip (lowest 1.34 V, against
0.38 V with 0.5 um) and q is not pulled back.

The 6 um decap alone moves each DAC node's level before the edge (below, costs), since its
deeper dip during the evaluation has to be paid back while the ladder holds the node's time
average. The last screened variant keeps the dip short: a 6 um square MIM (about 72 fF) at out,
and the 15.8 um decap behind 1.5 kohm (an ideal resistor in the test), so th falls with din
through the integration and the charge then passes into the 0.5 pF with a time constant of about
150 ps. In the early-run probe with Mc/Md at 2 um (`ffhot_early_rs1500_6_mc2.sp`): bit 21 mean
+10.9 mV, fn - fp -61.3 mV, q at 153 ps; code-1 weakest mean -6.4 mV (bit 8); each DAC node 20 ps
before its edges within +3.1 / -0.9 mV of its first value over the 19 ns (+4.0 / -1.1 mV as
committed, +19.0 / -9.7 mV with the 6 um decap alone), its dip within a cycle 36 to 50 mV.

Full loop bench, the deck that signoff wrote (the whole bench: both runs, every figure),
rebuilt at each point by `build/fix/mkrun.py` on the scratch cells and run with signoff's
ngspice start-up file (`SPICE_USERINIT_DIR=build/loop_tt/spice`), each in `build/fix/NAME/`
(`ngspice -b run.sp`, one thread). Failures and loop_ps (c62 late / early where it sets the
figure):

| point | as committed | decap 6 um (`dec6_POINT`) | decap 6 um, Mc/Md 2 um (`dec6mc2_POINT`) | 6 um at out, 0.5 pF behind 1.5 kohm, Mc/Md 2 um (`rsmc2_POINT`) |
|---|---|---|---|---|
| ff_hot | 12, 891 (`build/loop_ffhot`) | 0, 611 (512 / 611) | 0, 390 (383 / 384) | 0, 386 (380 / 384) |
| tt | 0, 660 (`build/loop_tt`) | 0, 473 (460 / 472) | 0, 474 (460 / 471) | 0, 475 (460 / 466) |
| ss | 0, 650 (c1 650 / 645; `build/loop_ss`) | | 0, 652 (c1 652 / 649) | 0, 650 (c1 650 / 646) |
| ss_hot_vqhi | 8, 889 (sweep record, commit 3eb106e*) | 0, 621 (615 / 621) | 0, 621 (615 / 621) | 0, 617 (615 / 617) |
| sf_hot | 6, 887 (sweep record*) | | | 0, 512 (c1 512 / 509, c62 508 / 507) |
| ff_hot_lowv_vqhi | 12, 887 (sweep record*) | | | 0, 443 (438 / 443) |
| ff_hot_lowv | 0, 867 (c62; sweep record*) | | | 0, 454 (c1 454, c62 436) |
| tt_lowv_vqhi | 1, 881 (c62; sweep record*) | | | 0, 516 (c62 516, c1 501) |
| ss_cold_vqhi | 0, 785 (c62, c1 620; sweep record*) | | | 0, 679 (c62 679, c1 619) |
| ss_cold | 0, 798 (c1 798 / 759; sweep record, commit 3eb106e*) | | 2, 826 (c1 826 / 738) | 0, 809 (c1 809 / 775) |

\* Commit 3eb106e's bgr and dacref differ from today's; not rerun as committed here (ff_hot read
the same figures on both commits).

Clock to q of the critical decisions (sq_ps, worst): ff_hot 381 ps with the decap alone, 173
and 171 ps with the two full changes; tt 214, 217 and 216 ps (406 as committed); ss 301 and
299 ps against 289 ps as committed; ss_hot_vqhi 253 and 252 ps. Each run took 480 to 700 CPU-s. The
bench's source overdrive (od_src_min) reads 19.65 to 19.98 mV with the changes against 19.96
to 20.03 mV as committed: th moves a little more between the track-and-hold's 15 % and the
edge, past the deck's 0.1 mV guard.

At ss_cold (ss, 1.71 V, VDDQ 1.14 V, -40 C) the 6 um decap with Mc/Md 2 um fails twice: bits 8
and 12 of the early run, phase 0's falling decisions at code 1 (din 16.4 mV under th 20 ps
before the edge), take 503 to 504 ps from clock to q and are still moving in the hold window
(worst 878 and 917 mV against 855 mV); the committed cells' slowest critical decision there
takes 476 ps. Not probed; the likely reading: at the low common mode and cold the first stage
integrates for longer, din recovers through its source during it while a node on 72 fF alone
does not, and th's fall overtakes din's, so the falling decisions lose what the rising ones
gained. The resistor variant, whose node passes its charge on into the 0.5 pF, passes there.

## Proposed fix and its costs

For the project to apply (cells are not changed here), with the benches named below rerun:
- rdac6: at out, a 6 um square MIM (about 72 fF) in place of the decap, and the 15.8 um decap
  (0.5 pF) moved behind a 1.5 kohm resistor from out. Each DAC node then falls with din while its
  comparator integrates (34.5 / 28.8 mV at code 62 in the ff_hot probe, 12.6 to 19.3 / 15.0 to
  15.7 mV at code 1), and the 0.5 pF still holds its level between decisions.
- strongarm: the latch's cross-coupled NMOS Mc and Md from 0.5 to 2 um, so that a latch that
  starts from a small fn - fp leaves its common mode near 1 V before the losing output reaches
  the srlatch's reset assist (the slow rising decisions: ff_hot loop_ps 611 with the 6 um decap
  alone, 390 with the pair).

The 6 um decap alone (no resistor) also removes every failure at ff_hot, tt, ss_hot_vqhi and
ss, but moves the DAC node's level before the edge by up to 19 mV within 19 ns and fails twice
at ss_cold; it is not proposed.

Costs, as measured:
- Loop: ff_hot 891 -> 386 ps, 12 -> 0 failures; tt 660 -> 475 ps; ss 650 -> 650 ps; ss_cold
  798 -> 809 ps (the code-1 section, clock to q 476 -> 488 ps; the point already misses the
  750 ps); ss_hot_vqhi 889 -> 617 ps, 8 -> 0; sf_hot 887 -> 512 ps, 6 -> 0; ff_hot_lowv_vqhi
  887 -> 443 ps, 12 -> 0; ff_hot_lowv 867 -> 454 ps; tt_lowv_vqhi 881 -> 516 ps, 1 -> 0;
  ss_cold_vqhi 785 -> 679 ps (the last six against the sweep's records).
- Kickback and input capacitance: the comparator's are unchanged (strongarm bench on the Mc/Md
  2 um copy against the committed cell: kick_fc 10.11 / 10.42 / 10.84 fC at ss / tt / ff, cin_ff
  14.17 / 14.47 / 14.78 fF, within 0.01 of the committed figures). The DAC node's own kick
  grows: its dip within a cycle 36 to 50 mV at ff_hot (17 to 21 mV as committed).
- Threshold before the edge: within +3.1 / -0.9 mV of its first value over the 19 ns of the
  ff_hot probe (+4.0 / -1.1 mV as committed). The loop bench's end-of-run drift lines, which
  read the nodes at the last time step whatever the phase of the cycle, give +1.6 to +5.0 mV
  (phase 0) and -2.3 to -5.5 mV (phase 1) at ff_hot, tt and ss, against -1.3 to +1.1 mV as
  committed.
- Offset: the comparator's nominal trip is unchanged (offset_cm* 0 to -0.05 mV, hysteresis within
  0.3 mV, strongarm bench). With mismatch, the strongarm bench's 20 samples at ff (the decks of
  `build/sa_ff_mc`, rerun on the changed cell with the same seeds): sigma 6.06 / 6.04 / 7.61 mV at
  0.61 / 0.84 / 1.07 V against 6.08 / 6.10 / 7.92 mV as committed; each sample's trip moved by at
  most 1.5 mV (sigma of the change 0.56 mV at 1.07 V). tt and ss were not run with mismatch. The
  trip in the lane, where the two kicks now nearly cancel, is for the offset bench.
- Energy: 825 -> 834 fJ a decision at ss, 909 -> 918 at tt, 951 -> 960 at ff (e_dec_fj; the wider
  pair loads la and lb); the DAC change adds none from vdd.
- Speed at ss: the comparator alone, 20 mV at 0.61 V, clock to q 279.9 -> 284.7 ps (tq_ps at ss:
  the pending row slicer-tq, 270 ps, missed by 14.7 ps instead of 9.9), decision 224.6 ->
  229.4 ps; tt 225.7 -> 229.4 ps, ff 173.4 -> 176.3 ps. The loop bench at ss: 650 ps both ways.
- DAC: about 72 fF more on the node (the ladder's settling some 14 % longer, not run) and a
  1.5 kohm resistor per slicer; 36 um2 more MIM a slicer.

## Left open

- The other phase's precharge lift is still there: with th falling with din, the falling
  decisions of the phase it precedes are the weakest (ff_hot probes: -8.7 mV on average over the
  integration at code 62 and -5.2 mV at code 1 with the 6 um decap, code 1 -6.4 mV with the
  resistor variant, against -26.2 and -16.4 mV as committed); in the loop bench they decide
  right at every point run with the resistor variant. A slower
  precharge edge or a din buffer (docs/notes/loop-threshold-per-phase.md) would take it off.
- The match of the two falls depends on din's source impedance. The loop bench has no ODT, which
  in the lane lowers the impedance at the pad, and the lane's din sees the channel: the lane bench
  and the offset bench (calibration with din on vref through the shunt gate) have to be rerun
  with the change, and the dac bench for the node's settling and step.
- The crossed points not rerun with the change: ss_rclow, ff_rchigh, ff_cold_vqlo, fs_cold
  (all four pass as committed); nor the slicer_decision bench, whose one slicer on
  100 ohm is not the lane's din (rdac6's comment cites it for the 0.5 pF).
- The resistor was ideal in the tests; the drawn one (a poly resistor of the kit) and its
  parasitics, and the loop bench with mismatch, were not run.

## Runs

From the worktree's root, on commit 56a66c9 (cells as committed unless named):
- `signoff sim sweep/pvt.toml loop --corner ff_hot --samples 0 -j 1 --out build/loop_ffhot`
- `signoff sim signoff/lane.toml loop --corner tt --out build/loop_tt`
- `signoff sim signoff/lane.toml loop --corner ss -j 1 --out build/loop_ss`
- `signoff sim signoff/lane.toml strongarm --corner C -j 1 --out build/sa_C` (C = tt, ss, ff)
- `signoff sim signoff/lane.toml strongarm --corner ff --samples 20 -j 1 --out build/sa_ff_mc`
- probes: `ngspice -b build/probe/NAME.sp` (ffhot_late*, ffhot_early*, tt_early), written by
  `build/probe/mkprobe.py` from those decks; cells variants by `build/probe/mkcells.py`
  (dec6, dec8.7, cn2, dts5, mc2, rs..._6 and their combinations)
- loop with the changes: `build/fix/mkrun.py POINT CELLS build/fix/NAME/run.sp`, then
  `SPICE_USERINIT_DIR=build/loop_tt/spice ngspice -b run.sp` in build/fix/NAME (dec6_ff_hot,
  dec6_tt, dec6_ss_hot_vqhi, dec6mc2_ff_hot, dec6mc2_tt, dec6mc2_ss, dec6mc2_ss_hot_vqhi,
  dec6mc2_ss_cold, rsmc2_ff_hot, rsmc2_tt, rsmc2_ss, rsmc2_ss_cold, rsmc2_ss_hot_vqhi,
  rsmc2_sf_hot, rsmc2_ff_hot_lowv_vqhi, rsmc2_ff_hot_lowv, rsmc2_tt_lowv_vqhi,
  rsmc2_ss_cold_vqhi); build/fix/noinit/ holds the first dec6 runs, made without signoff's start-up
  file (ff_hot 0 failures, loop_ps 636; tt 0, 485), not used for the figures above
- strongarm with Mc/Md 2 um: the decks of build/sa_C on the changed cells, in build/sa_var/mc2_C
  and build/sa_var/mc2_ff_mc/sN (20 samples at ff)

The run folders are not committed.

## Applied

Commit 45ebacd applied the proposed fix with drawn devices: in rdac6 a 6 um square MIM (about
72 fF) on out, and the 15.8 um decap (0.5 pF) behind a res_high_po resistor of 1.41 x 5.2 um
(1.48 kohm at tt) in place of the ideal 1.5 kohm; in strongarm Mc/Md at 2 um (w = 2, its diffusion
areas and perimeters for 2 um). The project's benches were run on those cells, each against the
same bench on the cells before (commit 3b0204f) where no figure of it was recorded. No row failed.

Strongarm bench (the bench of commit 98e096d, which adds trip-only points and prints the same
figures at 0.61, 0.84 and 1.07 V as before; runs fix_sa_C on the fixed cells, pre_sa_C on those of
3b0204f, which repeat the figures recorded in docs/blocks.md):

| figure | tt | ss | ff |
|---|---|---|---|
| tq_cm061 / 084 / 107, clock to q (ps) | 230.4 / 160.2 / 169.6 (225.7 / 156.0 / 166.6) | 286.2 / 203.2 / 207.3 (279.9 / 197.9 / 202.7) | 176.9 / 128.0 / 138.2 (173.4 / 125.1 / 136.5) |
| tdec_cm061 / 084 / 107 (ps) | 186.7 / 118.0 / 124.9 (181.9 / 114.0 / 120.7) | 230.9 / 149.9 / 152.0 (224.6 / 145.0 / 146.6) | 141.9 / 93.8 / 101.3 (138.4 / 90.8 / 98.1) |
| kick_fc, kick_din_fc | 10.42, 10.08 (the same) | 10.11, 9.77 (10.11, 9.77) | 10.84, 10.53 (the same) |
| cin_ff, clk_ff | 14.47, 13.00 (14.47, 12.99) | 14.17, 12.75 (14.17, 12.75) | 14.78, 13.21 (14.78, 13.22) |
| e_dec_cm061 / 084 / 107 (fJ) | 920 / 565 / 546 (909 / 552 / 535) | 837 / 538 / 515 (825 / 526 / 504) | 962 / 596 / 584 (951 / 583 / 575) |
| offset_cm061 / 084 / 107 (mV), hyst | 0 / 0 / 0, within 0.1 (the same) | 0 / 0 / 0, within 0.3 (the same) | -0.05 / 0 / 0, within 0.1 (the same) |

(before the fix in brackets.) tq_ps at ss, the pending row slicer-tq: 286.2 ps against 270, missed
by 16.2 ps (9.9 before); the screening's copy had given 284.7 ps and 834 fJ at ss. The cost is the
latch NMOS: 3.5 to 6.3 ps and 11 to 12 fJ a decision.

The threshold DAC:
- dac at tt (`signoff sim signoff/lane.toml dac --corner tt --samples 0 -j 1`, run fix_dac_tt):
  dac_range 184.369 mV, dac_step 5.8939 mV, the figures of the CI run of commit 8236f9e
  (184.37, 5.894); step_min 5.8263, DNL 0.604%: the resistor is in series with the decap, not in
  the ladder, and moves no level.
- settle (runs fix_settle_C; before: runs a2_settle_C of docs/notes/dac-mismatch-attempts.md,
  whose worst figures are the CI run's): settle_dac 7.51 / 10.28 / 5.24 us at tt / ss / ff
  (7.11 / 9.75 / 4.96), settle_vref_dac 8.94 / 11.95 / 6.05 us (8.51 / 11.59 / 5.95), settle_cal
  1.53 / 1.85 / 1.21 us (the same); each within 16 us. The 72 fF on out lengthens the ladder's
  settling by 5 to 6%.
- rdac6 (runs fix_rdac6_C): settle_us 4.10 / 5.73 / 2.82 us (4.0 / 5.6 / 2.8 in docs/blocks.md);
  range, step and DNL the same.

Offset bench without mismatch (`signoff sim signoff/lane.toml offset_design --corner C --samples 0
-j 1`, runs fix_off_tt, fix_off_ss; before: pre_off_tt, pre_off_ss):

| | calibration codes | residual_mv (code 1 / 31 / 62) | before_mv |
|---|---|---|---|
| tt, fixed | 32 for all eight | 5.639 (5.639 / 4.330 / 0.05) | 7.26 |
| tt, before | 31 | 8.293 (8.293 / 4.579 / 0.04) | 1.649 |
| ss, fixed | 31 | 8.749 (8.749 / 8.042 / 0.105) | 5.112 |
| ss, before | 31 | 8.001 (8.001 / 5.224 / 0.113) | 2.294 |

The slicer bench, one slicer with din on 100 ohm (the calibration switch's series gate) and 30 fF
(`slicer_decision`, runs fix_sd_C; before: pre_sd_C): trip_codeNN_mv, din - th at the trip, the
shift that kickback on th and din makes, at codes 1 / 32 / 62 (th about 0.665 / 0.843 / 1.019 V):

| | tt | ss | ff |
|---|---|---|---|
| fixed | -5.54 / -5.77 / -4.02 mV | -3.74 / -3.96 / -2.66 mV | -7.26 / -7.28 / -4.81 mV |
| before | -2.57 / -0.14 / +3.36 mV | -2.51 / -0.82 / +2.09 mV | -2.04 / +1.27 / +5.19 mV |
| th_kick, code 1 / 32 / 62 | 16.1 / 27.0 / 34.1 mV (12.1 / 14.4 / 16.8) | 14.1 / 21.7 / 27.1 (10.5 / 12.4 / 14.5) | 18.5 / 33.7 / 43.1 (13.8 / 16.5 / 19.3) |
| tq_ps (worst code) | 211.4 (202.7) | 263.6 (255.8) | 163.8 (154.5) |

With din on a stiff source, th on 72 fF now falls further than din while the comparator
integrates, so the slicer trips 2.7 to 7.3 mV low; the shift moves little with the code (1.3 to 2.5 mV
from code 1 to 62, against 4.6 to 7.2 mV before). In calibration din sits on vref through the
shunt, so the trim takes the constant part out: without mismatch the calibration codes moved to 32
at tt, and the offset before trim (before_mv, the trip at code 31 against vref + dac(31)) grew to
7.26 mV at tt and 5.11 mV at ss. The residual after trim, where din comes through the front end
from the driver, fell at tt (8.29 to 5.64 mV) and grew at ss (8.00 to 8.75 mV; code 31 5.22 to
8.04 mV). With mismatch, the row offset_residual's 20 fixed-seed samples (max 12 mV; pending,
not in CI; `signoff sim signoff/lane.toml offset_design --corner C --samples 20 -j 1`, runs
fix_off_tt20 and fix_off_ss20, 1350 and 1242 CPU-s; at ff `-j 2`, run fix_off_ff20, 2967 CPU-s):

| corner | residual_mv | over 12 mV | before_mv | before the fix (runs cut3_C20, commit c5132d6, docs/notes/offset-bench-cut3.md) |
|---|---|---|---|---|
| tt | 7.53 to 10.83, mean 9.22 | 0 of 20 | 10.19 to 24.39 | 8.31 to 13.56, mean 11.08, 7 over; before_mv 7.00 to 17.95 |
| ss | 7.48 to 13.07, mean 10.12 | 5 of 20 | 7.89 to 23.00 | 8.68 to 16, mean 11.95, 11 over; before_mv 7.88 to 17.45 |
| ff | 8.60 to 13.43, mean 10.57 | 4 of 20 | 11.16 to 25.21 | 9.79 to 14.03, mean 12.24, 12 over; before_mv 6.20 to 18.95 |

The samples do not draw the same mismatch as before (every sample's calibration codes differ from
cut3's; likely because the cells now hold more devices, XCo and XRd, though the draws were not
read), so only the spreads compare. The worst code is code 1 in 19 of 20 samples at tt (code 62
in one), 18 of 20 at ss (code 31 in two) and 20 of 20 at ff. The offset before trim, a printed figure with no
limit, grows by the constant shift above; the trim removes it (codes 28 to 35).

The loop and the lane:
- loop at ss (`signoff sim signoff/lane.toml loop --corner ss -j 1`, run fix_loop_ss, 622 CPU-s):
  critical_loop 650 ps (c1 650 / 646, c62 613 / 615, late / early), loop_failures 0; sq_ps 302,
  xbar_ps 153, tree_ps 209; od_min 10.48 / 10.84 mV, od_src_min 19.98 / 19.97 mV. The CI run of
  commit 8236f9e: 649 ps, 0 failed (comparator 290, crossbar 152, tree 208 ps); the screening
  with the ideal resistor: 650 ps. The end-of-run drift lines: +2.9 to +5.9 mV (phase 0) and -4.0
  to -6.4 mV (phase 1).
- loop at tt (`signoff sim signoff/lane.toml loop --corner tt -j 1`, run fix_loop_tt, 708
  CPU-s): 0 failures, loop_ps 477 (c1 477 / 473, c62 458 / 465), sq_ps 219 (the slowest
  critical decision's clock to q; 406 ps as committed before, build/loop_tt, 660 ps loop), xbar_ps
  118, tree_ps 142; drift lines +1.6 to +3.4 mV (phase 0), -2.4 to -4.9 mV (phase 1).
- loop at ff_hot, the point of the failure (`signoff sim sweep/pvt.toml loop --corner ff_hot
  --samples 0 -j 1`, run fix_loop_ffhot, 604 CPU-s): 0 failures, loop_ps 386 (c1 386 / 385, c62
  377 / 383), sq_ps 173, xbar_ps 98, tree_ps 116; od_min 0.80 / 1.08 mV. As committed before: 12
  failures, 891 ps (build/loop_ffhot above); the screening with the ideal resistor: 0, 386 ps.
- loop at ss_cold, where the 6 um decap alone had failed (`signoff sim sweep/pvt.toml loop --corner
  ss_cold --samples 0 -j 1`, run fix_loop_sscold, 878 CPU-s): 0 failures, loop_ps 798 (c1 798 /
  763, c62 782 / 721), sq_ps 493, still over the 750 ps as before the fix (798 ps, c1 798 / 759,
  c62 780 / 721, sq_ps 476: the sweep record of commit 3eb106e; signoff/pending, loop-crossings).
  Its drift lines read +125 to +191 mV: at -40 C the deck's own `op` fails gmin and source
  stepping and ends on ngspice's transient op, with the thresholds at 503.7 / 799.1 mV, while
  the transient's operating point converges (628.2 / 985.1 mV); against that point the drift at
  the end is about +0.7 and +5.3 mV. din's source only starts from those levels before it tracks
  the thresholds (from 2 ns), and both runs decide every bit right; the bench's drift line and
  its first levels are wrong there (a find for benches/blocks/gen_loop.py, which this work does
  not touch; whether the commit before the fix does the same was not run).
- lane at tt (`signoff sim signoff/lane.toml lane --corner tt -j 1`, run fix_lane_tt, cpu_min
  36.16): 0 bit errors in 329 bits, eye_height 295.71 mV, eye_width 0.8411 UI, energy 6.510 pJ,
  model errors 8.13% (height) and 1.25% (width), every row met; trained codes dly 26, vref 40, p0
  dac 44 37 25 19, p1 dac 44 38 25 19. The CI run of commit 8236f9e: 0 of 329, 294.9 mV,
  0.846 UI, 6.46 pJ, 8.5% and 1.1%, 38.5 CPU-minutes.

Read: the fix holds on every bench run, at every corner run, with the drawn resistor; no row
failed. ff_hot decides every bit (12 failures before), tt's slowest critical decision takes
219 ps (406 before), and ss and ss_cold keep their loop figures. Its costs, as measured: the
comparator 3.5 to 6.3 ps slower to q at 0.61 V (slicer-tq at ss now 286.2 ps against 270) and
11 to 12 fJ a decision (the lane's energy 6.46 to 6.51 pJ a bit, tt), the DAC's settling 5 to 6%
longer, and the slicer's trip with din on a stiff source shifted 3 to 7 mV low, nearly the same at
every code, which the trim takes out where calibration and operation see the same shift: the
offset bench without mismatch shows a better residual at tt and a worse one at ss, and with
mismatch a better spread at every corner: offset_residual now holds at tt in all 20 samples,
and misses at ss in 5 of 20 (11 before) and at ff in 4 of 20 (12 before).

Left open after these runs:
- the crossed points other than ff_hot and ss_cold (ss_hot_vqhi, sf_hot, ff_hot_lowv_vqhi,
  ff_hot_lowv, tt_lowv_vqhi, ss_cold_vqhi, screened with the ideal resistor; ss_rclow, ff_rchigh,
  ff_cold_vqlo, fs_cold, not run with the change at all) were not rerun with the drawn resistor,
  nor the lane at ss and ff (CI runs them);
- the comparator's offset sigma with Mc/Md 2 um at tt (20 samples at ss: 7.67 / 6.31 / 7.19 mV
  at 0.61 / 0.84 / 1.07 V, run fix_sa_ss_mc, against 7.83 / 6.33 / 7.19 mV; at ff 6.05 / 6.04 /
  7.69 mV, run fix_sa_ff_mc, against 6.08 / 6.10 / 7.92 mV);
- the other phase's precharge lift (above), which sets od_min (0.80 mV at ff_hot).

Runs of this section, from the worktree's root on commit 98e096d or later (the benches; cells of
commit 45ebacd), each `--out build/NAME`; the runs before the fix ran the same commands in
an export of commit 3b0204f with the strongarm bench of 98e096d (build/pre/, `--out
build/NAME` there):
- strongarm: fix_sa_C (C = tt, ss, ff), fix_sa2_tt and fix_sa2_ff (the same with the row's
  as_printed), fix_sa_ff_mc (`--samples 20 -j 1`), fix_sa_ss_mc (`--samples 20 -j 2`); before:
  pre_sa_C
- dac: fix_dac_tt; settle: fix_settle_C (`--samples 0 -j 1`); rdac6: fix_rdac6_C
- offset_design: fix_off_tt, fix_off_ss (`--samples 0 -j 1`); before: pre_off_tt, pre_off_ss;
  fix_off_tt20, fix_off_ss20 (`--samples 20 -j 1`), fix_off_ff20 (`--samples 20 -j 2`)
- slicer_decision: fix_sd_C; before: pre_sd_C
- loop: fix_loop_ss, fix_loop_tt (signoff/lane.toml), fix_loop_ffhot, fix_loop_sscold
  (sweep/pvt.toml, `--samples 0 -j 1`)
- lane: fix_lane_tt (`-j 1`)

The run folders are not committed.

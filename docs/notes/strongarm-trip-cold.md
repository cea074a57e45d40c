# strongarm: 20 mV at 0.60 V at ss, -40 C is decided after the bench reads it

**What missed.** The architecture's strongarm budget: 20 mV decides correctly over a common mode
of 0.60 to 1.14 V at every crossed corner (T1). The strongarm bench in the final sweep (records
sweep/runs/ss_cold.strongarm.log and ss_cold_vqhi.strongarm.log on commit 79cabab, the merged
cells; the same figures on commit 37d18eb) prints the trip
in the lane's impedances at **+21.97 mV at 0.60 V** at ss_cold and ss_cold_vqhi (ss, VDD 1.71 V,
-40 C), so by its reading a +20 mV input there decides 0. Repeated on commit 5d75ac0 with the
same figures (`signoff sim sweep/pvt.toml strongarm --corner ss_cold --at temp=-40 --samples 0
-j 1 --out build/sa_cold0`: trip_cm060_mv 21.973, hyst -3.2, trip_move_mv 27.036).

## Cause: the decision time, not the trip

Each trip trial decides in the second clock period and is read at 2.4 ns, 508 ps after the
clock's 50 % point (1.892 ns), as the sign of outn - outp, whether or not either output has
fallen. At ss, -40 C, 0.60 V a 20 mV decision takes longer than that.

Splits on scratch copies of the run's deck (build/diag/s_NAME_24 and s_NAME_265, written by
build/diag/mk.py from build/sa_cold0's run.sp, run with SPICE_USERINIT_DIR=build/sa_cold0/spice;
the bench's bisection, 10 steps from -+51.2 mV after a '1' and after a '0'), trip at 0.60 V in mV,
after a '1' / after a '0':

| deck | read at 2.4 ns (the bench's) | read at 2.65 ns (50 ps before precharge) |
|---|---|---|
| the bench's circuit | +20.37 / +23.57 | -3.73 / -3.53 |
| din and th on ideal sources | +24.65 / -7.05 | -0.15 / -0.05 |
| din on an ideal source (th's kick alone) | +22.07 / +25.17 | -3.43 / -3.13 |
| th on an ideal source (din's kick alone) | +22.95 / +25.85 | -0.35 / -0.35 |
| the srlatch replaced by 10 fF on each output | +20.41 / +23.61 | -3.69 / -3.39 |
| no other phase's comparators | +25.01 / +28.71 | -2.89 / -2.49 |
| no copies of the own phase's three | +18.37 / +21.17 | -4.23 / -3.93 |
| no previous decision (cycle 0 at the trial's input) | +22.87 | -3.53 |

Read at 2.65 ns the decision trips at -3.63 mV, of which th's kick makes about -3.3 mV; the other
phase's comparators move it by 0.9 mV, the own phase's copies by 0.45 mV, the srlatch's load and
the previous decision by 0.1 mV. Read at
2.4 ns every deck, the ideal one too, lands near +20 mV after a '1': the comparator's own timing.
On ideal sources the two searches end 31.7 mV apart (+24.65 and -7.05 mV): inputs between them
have not reached the outputs at 2.4 ns, and the sign read there is set by differences of 0.06 to
0.5 mV between two outputs both still at VDD.

Decision time, clock 50 % to the falling output at 50 %, +-20 mV about the common mode as the bench
applies it (din at the common mode, th 20 mV below it for a '1' or above it for a '0'), after a '1'
and after a '0' (scratch decks tcurve and tcurve_id):

| common mode | 0.60 | 0.62 | 0.64 | 0.66 | 0.72 V |
|---|---|---|---|---|---|
| '1', the lane's impedances (ps) | 567.9 / 573.7 | 425.3 / 429.4 | 334.1 / 337.2 | 274.0 / 276.4 | 184.6 / 185.9 |
| '0', the lane's impedances (ps) | 464.1 / 462.7 | 365.6 / 364.5 | 299.7 / 298.8 | 254.1 / 253.3 | 180.8 / 180.5 |
| '1', ideal sources (ps) | 575.3 / 580.3 | 432.9 / 436.4 | 341.5 / 344.2 | 280.8 / 282.9 | 187.6 / 188.9 |
| '0', ideal sources (ps) | 435.0 / 435.2 | 342.9 / 343.0 | 281.7 / 281.7 | 239.6 / 239.6 | 172.0 / 171.9 |

A '1' is slower than a '0' because the deciding gate is din at 0.60 V for a '1' and th at 0.62 V
for a '0'; the bench's tdec_cm061_ps (435.8 ps), +-10 mV about 0.61 V, has its deciding gate at
0.62 V for both signs. From 0.62 V up every 20 mV decision reaches the outputs before the read.

Inside the comparator (ideal sources, +20 mV after a '1', times from the clock's 50 % point): the
lvt pair, in weak inversion at -40 C, pulls fn from 1.75 to 1.48 V in 400 ps (fp to 1.56 V), so the
3.5 um hold devices stay on and hold la and lb between 0.10 and 0.35 V against the latch's PMOS
until about +410 ps; the latch resolves only then (la 0.45 V at +443 ps, 0.91 V at +524 ps). The output inverter's
standard-Vt NMOS starts to pull only as la nears 0.8 V, and la's rise first kicks outn above VDD
through its gate-drain capacitance (1.755 V at +494 ps). In the lane deck at the read: la 0.876 V,
lb 0.007 V (the latch has decided '1'), outn 1.7086 V and outp 1.7076 V, read as a '0'; outn reaches
half VDD at +568 ps.

With the decision read at 2.65 ns, the trips at ss_cold are -3.63 / -5.04 / -2.71 / +1.93 / +6.01
/ +8.90 mV at 0.60 / 0.72 / 0.84 / 0.97 / 1.07 / 1.14 V (scratch deck late6), within 0.03 mV of the
bench's from 0.72 V up; the move is 13.94 mV, not the 27.04 mV the bench prints.

So a +20 mV input at 0.60 V at ss, -40 C decides correctly, but its output falls 568 ps after the
clock (about 630 ps to q), 60 ps after the bench's read. The loop bench at ss, -40 C puts code 1
at 0.641 V (vref code 37), where a '1' takes 334 ps here and the loop meets 750 ps (739 ps,
comparator 430 ps to q: sweep/runs/ss_cold.loop.log, commit 79cabab). At 0.60 V the same loop would
need about 230 ps more from the comparator (568 against 334 ps). Training's scan may take vref as far as keeps the
slicers in the comparator's tested range, down to 0.60 V.

## Tried (none kept)

Screened on scratch copies of the run's cells (build/diag/c_NAME.spice by build/diag/mkvar.sh):
the '1' of 20 mV at 0.60 V at ss, -40 C on ideal sources, the bench's trip at 0.60 V there (lane,
read at 2.4 ns, after a '1' / after a '0'), and the offset sigma over 20 fixed draws of the kit's
mismatch, the same draws for every variant (scratch decks mc_C_NAME_SEED: the run's deck of
build/sa0_ss or build/sa0_ff with MC_MM_SWITCH=1 and seed 1 to 20, ideal sources, the trip after a
'1' read at 2.65 ns). On those draws the committed cell has 7.86 mV at 0.60 V at ss and 7.23 mV at
1.07 V at ff (the 20 samples of runs fix_sa_ss_mc, fix_sa_ff_mc, other draws: 7.67 and 7.69 mV);
the budget is 8 mV.

| change | '1' at 0.60 V, ss -40 C | bench's trip there | sigma ss 0.60 V / ff 1.07 V | sd of the move 0.60 to 1.07 V, ss / ff |
|---|---|---|---|---|
| as committed | 575 ps | +20.37 / +23.57 mV | 7.86 / 7.23 mV | 1.90 / 1.62 mV |
| 1. hold devices Mra/Mrb 3.25 um | 513 ps | +2.17 / +2.57 | 8.25 / 7.47 | 2.25 / 1.88 |
| 1. hold devices 3.0 um | 453 ps | -2.43 / -2.23 | 8.66 / 7.76 | 2.60 / 2.21 |
| 2. hold 2.6 um, latch PMOS 12 um, supply switch 24 um (the ratio kept, fn and fp lighter) | 519 ps | +2.77 / +3.07 | 8.43 / 7.89 | 2.03 / 2.44 |
| 3. tail 1.2 um and hold 3.0 um (a slower collapse at a high common mode for the latch's bias) | 493 ps | +0.87 / +1.27 | 10.27 / 6.74 | 5.05 / 0.92 |
| 4. output inverters' NMOS nfet_01v8_lvt (3.6 um) | 552 ps | +13.07 / +15.17 | not run | not run |

1 to 3 let the latch regenerate earlier against its hold, or the first stage pull fn and fp
further before it does. That is the lever: 10 mV on one latch PMOS moves the trip at 0.60 V at
ss, -40 C by 4.5 mV as committed, 7.5 mV with 3.0 um hold devices and 9.9 mV with a 20 um latch
(scratch decks se_C_NAME_XMa). Each decides 20 mV by the read at ss, -40 C and raises the offset
sigma at 0.60 V at ss over the 8 mV budget (and at ff 1.07 V by 3 to 9 % for 1 and 2). The tail alone slows
the cold decision (1.2 um: 630 ps, the pair's source rising in weak inversion).

4 leaves the decision alone: with the committed cell's figures otherwise (strongarm bench at tt,
ss, ff, runs sa1_C, on the uncommitted change: the same trips to one bisection step, trip_move
12.50 / 13.08 / 11.06 mV against 12.50 / 13.03 / 11.01), 7 to 13 ps faster to q (tq_cm061 at ss
276.3 ps against 286.2), and at ss_cold trip_cm060 +14.12 mV, tq_cm061 484.0 ps (run sa1_cold). But
the losing output dips further: at ff_hot lose_min_cm107 1.169 V against 1.670 V (run sa1_ffhot;
record sweep/runs/ff_hot.strongarm.log, commit 79cabab), 0.21 V above the srlatch's reset assist (0.96 V), and the
loop at ff, 105 C slows from 385 to 499 ps, sq_ps 165 to 272 ps (run loop1_ff; README, commit
85bd656): the slow code-62 decisions of the note "loop: code-62 decisions that never rise" (not
probed). ss 634 ps and ss -40 C 722 ps, 0 failures (run loop1_ss). Not kept.

**Not mended.** A 20 mV decision at 0.60 V at ss, -40 C in time needs a first stage that carries
more current in weak inversion cold without more kick or input capacitance, or a tested range that
keeps the cold slicers at or above about 0.62 V; neither is a resize of this cell. The miss stands
on signoff/pending as strongarm-trip-cold.

## Runs

From the worktree's root on commit 5d75ac0: build/sa_cold0 (above); `signoff sim signoff/lane.toml
strongarm --corner C --out build/sa0_C` (C = tt, ss, ff: 12.504, 13.032, 11.011 mV); with lvt
NMOS in the output inverters (uncommitted): build/sa1_C, `signoff sim sweep/pvt.toml strongarm
--corner P --at temp=T --samples 0 -j 1` (sa1_cold at ss_cold -40, sa1_ffhot at ff_hot 105),
`signoff sim signoff/lane.toml loop --corner ff -j 2 --out build/loop1_ff` and `--corner ss -j 1
--out build/loop1_ss`. Scratch decks in build/diag/, each `ngspice -b NAME.sp` with
SPICE_USERINIT_DIR set to the spice/ folder of the run it was copied from. The run folders and
scratch decks are not committed.

# Channel: a plain lumped ladder was too coarse, and T lines stall without rel=10

## Failure 1: a lumped ladder of affordable size rings

**Failure.** The first ladder cut the 30 cm board into 20 lumped RLGC sections (92 ps each).
Its pulse response carried ripples that the line itself does not have, and its cut-off (near
3.5 GHz) showed in S21. In that first version (other loss and connector values) a ripple
about 1 UI after the main cursor was read as the reflection: reflection_ui 1.02.

Run (`gen_channel.py`'s nodal analysis; victim pulse at the lane's ends against the same line
cut 64 times finer; largest difference as a share of the main cursor):

| ladder | elements (five lines) | loss at 600 MHz | reflection_ui | pulse error |
|---|---|---|---|---|
| 14 board sections, all lumped | 1155 | 8.35 dB | 2.62 | 10.8 % |
| 20 board sections, all lumped | 1581 | 8.17 dB | 2.46 | 7.7 % |
| 60 board sections, all lumped | 4421 | 8.02 dB | 2.52 | 2.1 % |
| 14 board sections, 85 % of each section's delay in a lossless T line (as built) | 1361 | 8.04 dB | 2.49 | 0.88 % |
| finely cut line | | 8.00 dB | 2.47 | |

**Cause.** A lumped LC section delays high frequencies more than low ones (its phase is
2 asin(w tau / 2), not w tau): over 20 sections of 92 ps the error reaches a radian near
1.8 GHz, where the edges of a 1 UI pulse still have content. The error falls only as the
square of the section count.

**Fix.** Each section's pure delay goes into a lossless T line (85 % of it), which has no such
dispersion; the lumped pi that remains carries the loss (R0, three skin R-L cells, two Debye
G-C branches), the coupling (K 0.467 and mutual C on the lumped share) and 15 % of L and C.
The section count is the smallest that keeps the victim's pulse within 1 % of its main cursor
of the finely cut line: 9 + 5 on the board, one section in each package, 0.88 %. (7 + 5 gives
0.98 %, 6 + 4 gives 1.34 %.) `python3 benches/channel/gen_channel.py --report` prints it.

## Failure 2: T lines without rel=10

**Failure.** With the T lines at ngspice's default breakpoint control, a 30 ns transient of the
five lines (`python3 benches/channel/cost_run.py --stop-ns 30`, with `rel=10` taken out of
channel.spice) had not finished after 7 minutes and was stopped. With `rel=10` it takes 5.0 s.

**Cause.** Each T line sets breakpoints where its input's slope changes, delayed by its delay;
100 T lines and the drivers' PWL corners multiply them into time steps far below a
picosecond.

**Fix.** Every T line carries `rel=10`. `tests/channel/test_pulse_fft.py` holds the transient
(time steps of at most 5 ps) to the inverse FFT of the ac sweep: 0.014 % of the main cursor
for the victim, 0.008 % for the far-end crosstalk, against a bound of 0.2 % (the same check at
50 ps steps misses, 0.39 %).

## Size and cost

chan_dq has 825 elements and chan_dqs 536: the five lines 1361, of them 100 T lines (the
count stands in channel.spice's header). One 300 ns transient of the five lines alone, each
driven by the bench DRAM driver (PRBS7 on the victim, PRBS15 on the aggressors, a 600 MHz DQS
pair) into 48 ohm and 250 fF, time steps of at most 5 ps:
`python3 benches/channel/cost_run.py --stop-ns 300 --max-step-ps 5` took 69605 time points and
55.7 s of ngspice transient time (one thread). The same sections without T lines ran a 30 ns
transient in 3.7 s instead of 5.0 s, but miss the 1 % bound by ten times.

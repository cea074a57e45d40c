# dly_line: design bench pitfalls

**Time step.** With a 20 ps limit on the time step the duty-cycle error read 7 ps off at ff and
the delay 18 ps off at code 120, against a 2 ps limit (static-code run, code 120, ff: 2 ps
limit 2029.6 ps and -2.1 ps; 10 ps limit 2035.4 ps and -1.6 ps; 20 ps limit 2053 ps and -8.9
ps). The bench uses 10 ps: adjacent steps and duty cycle within about 0.5 ps, the range about
5 ps long.

**Stepping the code while pulses run.** The bench first stepped the code on out's falling edge.
At ss the path from a tap to out (about 700 ps) is most of a half period, so the tree switched
as the next pulse reached it, and codes 8, 24 and 40 read a merged pulse (-52 ps step, +75 ps
duty). Stepping on the tree's own output (xdut.m40) instead left time, but at ff a step that
moves several tree levels at once (63 to 64) glitched the tree's output: the levels switch at
different instants, and a passing selection picked a tap that was high; the counter counted
the glitch and code 127's pulse went missing. Fix: single-level steps are taken on the fly
after the pulse leaves the tree, and the seven steps that move two or more levels are taken as
the lane takes every code change: en low, the chain drained, then the code (design review,
R6). The lane's logic must do the same: change the code no sooner than the last pulse has left
the chain's far end, about 3 ns after the gate closes at ss (5 ns after en falls covers it).

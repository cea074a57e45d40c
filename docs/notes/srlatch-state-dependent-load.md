# srlatch: a stored state that loaded one comparator output more than the other

**What failed.** The first NAND latch had each input device at the top of its NMOS stack
(q - s_b - n1 - qb - vss). Driven by a StrongARM prototype whose outputs fed the latch directly, a
-20 mV input after a +20 mV decision still pulled outn down (q stayed high) at tt, 0.84 V common
mode: the comparator carried a hysteresis above 20 mV. Run: the strongarm deck of the time (the
decision-time section of benches/blocks/strongarm.sp, alternating +-20 mV) at tt.

**Cause.** With q high and qb low, the input device on the r_b side (drain qb at 0, source on
the stack node held at 0 through the other device) had its channel on and showed its full gate
capacitance to outp, while the one on the s_b side (drain q at vdd, source floating up) was off:
outp carried more load than outn, so the comparator favoured repeating the last decision.

**Fix.** Input devices at the bottom of the stacks (source at vss, so the gate sees a channel with
both ends at 0 in either stored state), and the comparator's outputs driven by inverters, so the
latch's load never reaches the deciding nodes. Result: s_b and r_b load differ by at most 0.07 fF
over both stored states and the three corners, and the comparator's trip moves by at most
0.3 mV with the previous decision (bench resolution 0.1 mV)
(`signoff sim signoff/lane.toml srlatch --corner ss`, load_diff_ff = 0.070;
`signoff sim signoff/lane.toml strongarm --corner ss`, hyst_cm107_mv = -0.293).

dly_line design bench: every code in one transient; delay, steps, duty-cycle error, gating
* A 600 MHz strobe (period T, rising at n T + T/4, through two bench inverters for CMOS edges)
* drives the line; out carries the clock generator's input and its wire.
* Sweep: a bench counter steps the code after each pulse, so that pulse k of the sweep sees
* code k, k = 0..127. It counts the falling edges of the tree's output (xdut.m40), when the
* pulse has left the tree: a step that moves one tree level (the fine bits, and c3 alone) is
* taken there, between pulses, when the taps of both codes are low. The seven steps that move
* two or more levels at once (to codes 16, 32, .., 112) are taken as the lane takes every code
* change (design review, R6): en falls while in is high (the gate must pass that pulse whole,
* then close), the last pulse leaves the chain's far end, the new coarse bits are let through
* (a bench latch, open on `apply`), and en rises while in is high (the gate opens at the next
* low; the first pulse must come out whole). out must stay quiet from the last pulse's fall to
* the first new one's rise. Strobe pulse p(k) = k + 1 + 3 floor(k / 16) carries code k.
* The deck writes in, out and the supply current; benches/blocks/dly_line_post.py counts the
* pulses (the chain starts drained and the gate passes whole pulses only, so out's n-th pulse
* is code n - 1), fails the figures naming any code or event whose edge is missing (design
* review, R12), and prints:
*   range_ps (code 127 less code 0), step_ps and min_step_ps (largest and smallest adjacent
*   step; a monotonic line has min_step_ps above 0), duty_err_ps (largest magnitude over codes
*   of out's high time less in's), gate_width_err_ps (the pulses on either side of each gated
*   step against in's), quiet_max_v (highest level on out in the quiet windows), power_mw
*   (vdd power over the sweep), delay0_ps (code 0), and the delay and duty error of every code.
* Time step at most 10 ps: at 20 ps the duty-cycle error read 7 ps off at ff (one code against
* a 2 ps step).

.param T=1.6666667n


* the line's own supply, measured; the bench parts have theirs
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vss vss 0 0

* strobe
Vsrc src 0 PULSE(0 {vdd} {0.25*T-20p} 40p 40p {0.5*T-40p} {T})
XD1n s1 src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD1p s1 src vdb vdb sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XD2n in s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD2p in s1 vdb vdb sky130_fd_pr__pfet_01v8 w=2.5 l=0.15

* en: low over the seven gated steps and after the last pulse, each edge inside a high half
* of in
Ven en 0 PWL(0 {vdd} {15.50*T} {vdd} {15.50*T+50p} 0 {18.50*T} 0 {18.50*T+50p} {vdd}
+ {34.50*T} {vdd} {34.50*T+50p} 0 {37.50*T} 0 {37.50*T+50p} {vdd}
+ {53.50*T} {vdd} {53.50*T+50p} 0 {56.50*T} 0 {56.50*T+50p} {vdd}
+ {72.50*T} {vdd} {72.50*T+50p} 0 {75.50*T} 0 {75.50*T+50p} {vdd}
+ {91.50*T} {vdd} {91.50*T+50p} 0 {94.50*T} 0 {94.50*T+50p} {vdd}
+ {110.50*T} {vdd} {110.50*T+50p} 0 {113.50*T} 0 {113.50*T+50p} {vdd}
+ {129.50*T} {vdd} {129.50*T+50p} 0 {132.50*T} 0 {132.50*T+50p} {vdd}
+ {148.50*T} {vdd} {148.50*T+50p} 0)
* apply: the coarse bits' latch is shut from before the counter moves them until the last
* pulse has left the chain (2.25 T after its fall at ss), 0.35 T before en rises again
Vapply apply 0 PWL(0 {vdd} {15.65*T} {vdd} {15.65*T+50p} 0 {18.15*T} 0 {18.15*T+50p} {vdd}
+ {34.65*T} {vdd} {34.65*T+50p} 0 {37.15*T} 0 {37.15*T+50p} {vdd}
+ {53.65*T} {vdd} {53.65*T+50p} 0 {56.15*T} 0 {56.15*T+50p} {vdd}
+ {72.65*T} {vdd} {72.65*T+50p} 0 {75.15*T} 0 {75.15*T+50p} {vdd}
+ {91.65*T} {vdd} {91.65*T+50p} 0 {94.15*T} 0 {94.15*T+50p} {vdd}
+ {110.65*T} {vdd} {110.65*T+50p} 0 {113.15*T} 0 {113.15*T+50p} {vdd}
+ {129.65*T} {vdd} {129.65*T+50p} 0 {132.15*T} 0 {132.15*T+50p} {vdd})

* bench counter (XSPICE): seven toggle stages rippling on the falling edge of the tree's
* output; the fine bits reach the line 250 ps later, when the pulse's end has left the fine
* stage, and still long before the next pulse reaches it; the coarse bits pass the latch
Em40 m40c 0 xdut.m40 0 1
Aadc [m40c apply] [dm40 dapply] adcb
.model adcb adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Aclk dm40 dclk dinv
.model dinv d_inverter(rise_delay=1p fall_delay=1p)
Aq0 done dclk NULL NULL q0 q0b tff
Aq1 done q0b NULL NULL q1 q1b tff
Aq2 done q1b NULL NULL q2 q2b tff
Aq3 done q2b NULL NULL q3 q3b tff
Aq4 done q3b NULL NULL q4 q4b tff
Aq5 done q4b NULL NULL q5 q5b tff
Aq6 done q5b NULL NULL q6 q6b tff
Aone [vdb] [done] adcb
.model tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
Af0 q0 f0 dfine
Af1 q1 f1 dfine
Af2 q2 f2 dfine
.model dfine d_buffer(rise_delay=250p fall_delay=250p)
Al3 q3 dapply NULL NULL l3 l3b dlat
Al4 q4 dapply NULL NULL l4 l4b dlat
Al5 q5 dapply NULL NULL l5 l5b dlat
Al6 q6 dapply NULL NULL l6 l6b dlat
.model dlat d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
Adac [f0 f1 f2 l3 l4 l5 l6] [a0 a1 a2 a3 a4 a5 a6] dacb
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
Bc0 c0 0 V = v(a0)*vdd
Bc1 c1 0 V = v(a1)*vdd
Bc2 c2 0 V = v(a2)*vdd
Bc3 c3 0 V = v(a3)*vdd
Bc4 c4 0 V = v(a4)*vdd
Bc5 c5 0 V = v(a5)*vdd
Bc6 c6 0 V = v(a6)*vdd

Xdut in en out c6 c5 c4 c3 c2 c1 c0 vdd vss dly_line
* load: the clock generator's input (about 10 fF with the gates behind it) and the wire to it
* (rx_lane: 10 fF)
Cload out 0 20f

.control
set noaskquit
tran 10p 254.2n 0 10p
set wr_singlescale
set wr_vecnames
wrdata dly_line.txt v(in) v(out) i(Vdd)
.endc
.end

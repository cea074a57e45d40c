* demux4: one phase's 1:4 demultiplexer of the latched decisions, to 150 MHz words.
*
*   A 4-bit shift register on the rising edge of clk (q0 newest): f0 takes d, f1 f0, f2 f1,
*   f3 f2. The output register takes f3..f0 (q3 oldest .. q0 newest) on the rising edge of ld:
*   clk150 retimed on the falling edge of clk, so the words are loaded half a cycle of clk away
*   from the shift, whatever the divider delay and the phase error.
*   In the lane each demux4 runs on its own phase's clock (phase 0 on clk0, phase 1 on clk1) and
*   takes its decision of the cycle before on its rising edge: the decision latch opens on that
*   edge and d moves some 150 ps or more after it (loop_design); d settled before the latch
*   closed, a whole low half (one UI) before the edge (design review, M1). clk150 rises a divider
*   delay (230 to 400 ps over corners) after a rising edge of clk1; for phase 0 that is after a
*   falling edge of clk0 moved by the phase error (3 sigma 81 ps), 149 to 481 ps; for phase 1
*   after a rising edge of its own clock, 230 to 400 ps, half a cycle or more ahead of clk1's next
*   falling edge. Either way the retiming flip-flop takes clk150 one UI or more before its edge
*   and 149 ps or more after the edge before. With clk150 rising after clk1's rising edge of
*   DQS cycle m: phase 1's ld rises at clk1's next falling edge, its shift register's last move
*   was on cycle m's edge, and q1 holds phase 1's decisions of cycles m-4 .. m-1; phase 0's ld
*   rises at the falling edge of clk0 after cycle m+1's rising edge, which shifted in cycle m's
*   decision, and q0 holds phase 0's decisions of cycles m-3 .. m. Phase 1's word is one DQS
*   cycle older; in time order q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0] (deser16, the
*   logic's design).
*   In the lane at tt q1 moved 0.83 ns and q0 1.66 ns after clk150 rose (lane, commit a20f8ac),
*   holding until as long after the next rising edge (6.67 ns later): the logic on clk150's
*   rising edge has 0.8 ns or more of hold and some 5 ns of setup. clk150 stays low for the first few ns (rst_b): no register needs a
*   reset, the first word is right after the first ld.
*   Outputs drive the logic (about 10 fF each).
*   What demux4_design holds it to, at ss (105 C), tt and ff: d moving 40 ps after the rising
*   edge of clk (hold) and 100 ps before it (setup); clk150 rising 149 or 481 ps after a falling
*   edge of clk (phase 0: the divider delay's ends with the phase error's 3 sigma each way) or
*   230 or 400 ps after a rising edge (phase 1); each word right 2 UI after its ld edge and held
*   on its side of vdd/2 until 50 ps before the next (6.7 ns).
*
* Circuit. The device count is kept low for the lane's simulation, 94 devices (the static
* design before had 180; note "xbar and demux4: fewer devices for the lane's simulation"; the
* retiming of clk150 added 10, note "demux4: each phase on its own clock").
* Nine dynamic master-slave flip-flops of clocked inverters (C2MOS: master open while its
* clock is low, slave while it is high), eight devices each. A C2MOS pair cannot race through
* while a clock and its complement overlap: in the overlap after a rising edge both stages
* have only their n sides on, so the master's node can only fall, and a falling node cannot
* make the slave's output fall; after a falling edge the same holds with the p sides. The
* output register's slaves drive q, and each q has a keeper (an inverter and a weak inverter
* back), so that q is static through ld's low half and through the reset, however long.
* The dynamic nodes left hold at most 833 ps (the shift register's and the retiming
* flip-flop's) or 3.3 ns (the output register's masters, while ld is high); the clocked devices
* sit next to the held node, so that a changing input does not share charge with it.
* demux4_design reports how far the outputs move in their hold (hold_mv). One inverter makes the
* complement of clk for its five flip-flops; two make ldb and ld from the retiming flip-flop.
* Load on d: one clocked inverter, 0.65/1.5 (about 3.3 fF in demux4_design). Load on clk: five
* flip-flops' clocked devices and the inverter; on clk150 one clocked inverter, 0.42/0.84.
* Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
* shared by its two devices (half counted on each).
.subckt demux4 d clk clk150 q3 q2 q1 q0 vdd vss

* ---- helpers (used only here)
* inverter
.subckt dm_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends dm_inv
* clocked inverter (C2MOS): y = not a while ck = 1 (ckb = 0), y held while ck = 0; the clocked
* devices next to y, the data devices at the rails
.subckt dm_c2 a ck ckb y vdd vss wn=0.42 wp=0.84
XMn1 y ck n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.29*wn} pd=0.21 ps={wn+0.58}
XMp1 y ckb p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.105*wp} pd={wp+0.58} ps=0.21
XMp2 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.105*wp} as={0.29*wp} pd=0.21 ps={wp+0.58}
.ends dm_c2
* rising-edge flip-flop, q = d at the last rising edge of ck (ckb its complement): master open
* while ck is low (m = not d), slave while ck is high (q = not m); both nodes dynamic
.subckt dm_ff d ck ckb q vdd vss wmn=0.42 wmp=0.84 wsn=0.42 wsp=0.84
* master: minimum unless set, it drives the slave's two gates
Xm d ckb ck m vdd vss dm_c2 wn={wmn} wp={wmp}
* slave: minimum unless set, it drives two small gates (the next master and the output
* register's)
Xs m ck ckb q vdd vss dm_c2 wn={wsn} wp={wsp}
.ends dm_ff

* ---- complement of clk: it drives five flip-flops' clocked devices (about 9 fF with wire);
* 0.65/1.3 for a sharp complement (the C2MOS pair's overlap)
Xck clk clkb vdd vss dm_inv wn=0.65 wp=1.3

* ---- load clock: clk150 retimed on the falling edge of clk (a rising-edge flip-flop on clkb),
* lr = clk150 at the last falling edge of clk. Minimum: it runs at 150 MHz and lr drives one
* inverter's gates. ldb and ld each drive four flip-flops' clocked devices (about 8 fF with
* wire): 0.65/1.3 as clkb
Xl clk150 clkb clk lr vdd vss dm_ff
Xl1 lr ldb vdd vss dm_inv wn=0.65 wp=1.3
Xl2 ldb ld vdd vss dm_inv wn=0.65 wp=1.3

* ---- shift register on clk: fK = d[n-K]
* first master 0.65/1.5: a falling d must raise the master's node through two p devices in
* series; sized when phase 1's decision settled only some 160 ps before the shift at ss (note
* "demux4: the shift register's master missed phase 1's late decision"), kept so that the bench
* still holds d moving 100 ps before the edge; about 3 fF on the decision net
Xf0 d clk clkb f0 vdd vss dm_ff wmn=0.65 wmp=1.5
Xf1 f0 clk clkb f1 vdd vss dm_ff
Xf2 f1 clk clkb f2 vdd vss dm_ff
Xf3 f2 clk clkb f3 vdd vss dm_ff

* ---- output register on ld: qK = fK, driven by its slave while ld is high and held by a keeper
* (an inverter and a weak inverter back) while it is low
* slaves 0.65/1.5: about 10 fF of logic each, and the keeper to overwrite
Xr0 f0 ld ldb q0 vdd vss dm_ff wsn=0.65 wsp=1.5
Xr1 f1 ld ldb q1 vdd vss dm_ff wsn=0.65 wsp=1.5
Xr2 f2 ld ldb q2 vdd vss dm_ff wsn=0.65 wsp=1.5
Xr3 f3 ld ldb q3 vdd vss dm_ff wsn=0.65 wsp=1.5
* keeper inverters: minimum, each drives one weak gate
Xi0 q0 qb0 vdd vss dm_inv
Xi1 q1 qb1 vdd vss dm_inv
Xi2 q2 qb2 vdd vss dm_inv
Xi3 q3 qb3 vdd vss dm_inv
* weak inverters back onto q: 0.42/0.42, 2 um long, so that the slave overwrites q at ff
* (-40 C, where the n device is strongest against the slave's p stack)
Xk0 qb0 q0 vdd vss dm_inv wn=0.42 wp=0.42 l=2
Xk1 qb1 q1 vdd vss dm_inv wn=0.42 wp=0.42 l=2
Xk2 qb2 q2 vdd vss dm_inv wn=0.42 wp=0.42 l=2
Xk3 qb3 q3 vdd vss dm_inv wn=0.42 wp=0.42 l=2
.ends demux4

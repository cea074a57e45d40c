* demux4: one phase's 1:4 demultiplexer of the latched decisions, to 150 MHz words.
*
*   A 4-bit shift register on the rising edge of clk (q0 newest): f0 takes d, f1 f0, f2 f1,
*   f3 f2. On the rising edge of clk150 the output register takes f3..f0: q3 (oldest) .. q0
*   (newest). In the lane both demux4 take clk = clk0: phase 0's takes its decision of the cycle
*   before (its decision latch opens on that edge, and q0 moves some 150 ps or more after it),
*   phase 1's takes the decision that its latch has just closed on (settled some 160 ps before
*   the edge at ss in loop_design). The shift register's flip-flops take d moving 10 ps after
*   the edge at ff, and 80 ps (not 60) before it at ss (demux4_design and its probes): phase 1's
*   decision must settle 80 ps before clk0 rises, a loop of at most about 750 ps at ss.
*   clk150 rises a divider delay after a falling edge of clk0, half a cycle away from the
*   shift, so the output register has half a cycle of setup and of hold.
*   Outputs drive the logic (about 10 fF each).
*
* Circuit. Eight static master-slave flip-flops of tristate inverters (master open while its
* clock is low, slave while it is high, each stage with a clocked keeper), and an inverter on
* each flip-flop's output. One inverter makes the complement of each clock for its four
* flip-flops. All timing here has a half cycle or more of slack, so every device is small.
* Load on d: one tristate inverter, 0.65/1.5 (about 3 fF). Load on clk: four flip-flops,
* about 10 fF with the inverter; on clk150 the same.
* Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
* shared by its two devices (half counted on each).
.subckt demux4 d clk clk150 q3 q2 q1 q0 vdd vss

* ---- helpers (used only here)
* inverter
.subckt dm_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends dm_inv
* tristate inverter: y = not a while en = 1 (enb = 0)
.subckt dm_tinv a en enb y vdd vss wn=0.42 wp=0.84
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 en vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.29*wn} pd=0.21 ps={wn+0.58}
XMp1 y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.105*wp} pd={wp+0.58} ps=0.21
XMp2 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.105*wp} as={0.29*wp} pd=0.21 ps={wp+0.58}
.ends dm_tinv
* rising-edge flip-flop, q = d at the last rising edge of ck (ckb its complement)
.subckt dm_ff d ck ckb q vdd vss wo=0.42
* master, open while ck is low: m = not d. 0.65/1.5: d may settle only some 160 ps before the
* edge (phase 1's decision at ss), and a falling d must raise m through two p devices in series
Xm d ckb ck m vdd vss dm_tinv wn=0.65 wp=1.5
Xmi m mb vdd vss dm_inv wn=0.42 wp=0.84
* master keeper, on while ck is high: minimum, it only holds m
Xmk mb ck ckb m vdd vss dm_tinv wn=0.42 wp=0.42
* slave, open while ck is high: s = not m = d; as the master
Xs m ck ckb s vdd vss dm_tinv wn=0.42 wp=0.84
Xsi s sb vdd vss dm_inv
* slave keeper, on while ck is low: minimum
Xsk sb ckb ck s vdd vss dm_tinv wn=0.42 wp=0.42
* output: q = not sb = d; wo sets its drive (wo n, 2 wo p)
Xo sb q vdd vss dm_inv wn={wo} wp={2*wo}
.ends dm_ff

* ---- clock complements: each drives four flip-flops' clocked devices (about 7 fF)
Xck clk clkb vdd vss dm_inv wn=0.42 wp=0.84
Xc15 clk150 clk150b vdd vss dm_inv wn=0.42 wp=0.84

* ---- shift register on clk: f0 newest. Outputs minimum: each drives the next flip-flop's
* input and an output-register input (two small gates)
Xf0 d clk clkb f0 vdd vss dm_ff wo=0.42
Xf1 f0 clk clkb f1 vdd vss dm_ff wo=0.42
Xf2 f1 clk clkb f2 vdd vss dm_ff wo=0.42
Xf3 f2 clk clkb f3 vdd vss dm_ff wo=0.42

* ---- output register on clk150. Outputs 0.65/1.3: about 10 fF of logic each
Xr0 f0 clk150 clk150b q0 vdd vss dm_ff wo=0.65
Xr1 f1 clk150 clk150b q1 vdd vss dm_ff wo=0.65
Xr2 f2 clk150 clk150b q2 vdd vss dm_ff wo=0.65
Xr3 f3 clk150 clk150b q3 vdd vss dm_ff wo=0.65
.ends demux4

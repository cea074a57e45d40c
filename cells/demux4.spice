* demux4: one phase's 1:4 demultiplexer of the decisions, to 150 MHz words.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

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

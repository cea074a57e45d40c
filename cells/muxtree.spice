* muxtree: one phase's 8:1 selection tree, its decision latch and the retiming of its selects.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt muxtree y7 y6 y5 y4 y3 y2 y1 y0 dm1 clk q vdd vss

* ---- helpers (used only here)
* inverter
.subckt mt_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends mt_inv
* tristate inverter: y = not a while en = 1 (enb = 0)
.subckt mt_tinv a en enb y vdd vss wn=0.42 wp=0.84
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 en vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.29*wn} pd=0.21 ps={wn+0.58}
XMp1 y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.105*wp} pd={wp+0.58} ps=0.21
XMp2 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.105*wp} as={0.29*wp} pd=0.21 ps={wp+0.58}
.ends mt_tinv
* four-input NAND; a (the clock) next to the output
.subckt mt_nand4 a b c d y vdd vss wn=0.42 wp=0.42
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.105*wn} pd=0.21 ps=0.21
XMn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.105*wn} pd=0.21 ps=0.21
XMn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.29*wn} pd=0.21 ps={wn+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
XMpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends mt_nand4
* inverter with a low-threshold n device (on the data path: the n side of the drive)
.subckt mt_invl a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends mt_invl
* transmission gate, a and b joined while en = 1 (enb = 0); low-threshold n device (on the
* data path)
.subckt mt_tgl a b en enb vdd vss wn=0.42 wp=0.42
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends mt_tgl

* ---- the selection: one transmission gate per history into xo, enabled while clk is high by
* g_h = clk and (h = 4 dm1 + 2 dm2 + dm3); all three selects are still before the data come
* clkb drives the keepers and the dm2/dm3 stages (about 10 gates of 0.42): 0.65/1.3
Xck clk clkb vdd vss mt_inv wn=0.65 wp=1.3
* complements of the selects: each drives four NAND4 inputs and, for dm1b, the dm3 master;
* dm1b small, so that dm1 (the other phase's q) stays light
Xd1 dm1 dm1b vdd vss mt_inv wn=0.42 wp=0.84
* g_hb = not (clk and the history's three bits): minimum, they have some 300 ps to open a
* gate before the data come, and no race to close it (see Closing above)
Xh0n clk dm1b dm2b dm3b g0b vdd vss mt_nand4
Xh1n clk dm1b dm2b dm3 g1b vdd vss mt_nand4
Xh2n clk dm1b dm2 dm3b g2b vdd vss mt_nand4
Xh3n clk dm1b dm2 dm3 g3b vdd vss mt_nand4
Xh4n clk dm1 dm2b dm3b g4b vdd vss mt_nand4
Xh5n clk dm1 dm2b dm3 g5b vdd vss mt_nand4
Xh6n clk dm1 dm2 dm3b g6b vdd vss mt_nand4
Xh7n clk dm1 dm2 dm3 g7b vdd vss mt_nand4
* g_h drives one gate of 1 um
Xh0 g0b g0 vdd vss mt_inv wn=0.42 wp=0.84
Xh1 g1b g1 vdd vss mt_inv wn=0.42 wp=0.84
Xh2 g2b g2 vdd vss mt_inv wn=0.42 wp=0.84
Xh3 g3b g3 vdd vss mt_inv wn=0.42 wp=0.84
Xh4 g4b g4 vdd vss mt_inv wn=0.42 wp=0.84
Xh5 g5b g5 vdd vss mt_inv wn=0.42 wp=0.84
Xh6 g6b g6 vdd vss mt_inv wn=0.42 wp=0.84
Xh7 g7b g7 vdd vss mt_inv wn=0.42 wp=0.84

* ---- 8:4 by dm3, 4:2 by dm2, 2:1 by dm1 and the decision latch, in one level:
* xo = y_h while clk is high; kept while clk is low
* 1.2 n / 1.5 p: in series with the xbar's output inverter into xo, which carries eight of
* their diffusions and the inverter below (about 20 fF in all); a wider p slowed the fall
* more than it sped the rise
Xa0 y0 xo g0 g0b vdd vss mt_tgl wn=1.2 wp=1.5
Xa1 y1 xo g1 g1b vdd vss mt_tgl wn=1.2 wp=1.5
Xa2 y2 xo g2 g2b vdd vss mt_tgl wn=1.2 wp=1.5
Xa3 y3 xo g3 g3b vdd vss mt_tgl wn=1.2 wp=1.5
Xa4 y4 xo g4 g4b vdd vss mt_tgl wn=1.2 wp=1.5
Xa5 y5 xo g5 g5b vdd vss mt_tgl wn=1.2 wp=1.5
Xa6 y6 xo g6 g6b vdd vss mt_tgl wn=1.2 wp=1.5
Xa7 y7 xo g7 g7b vdd vss mt_tgl wn=1.2 wp=1.5
* keeper, on only while clk is low: minimum, it only holds xo
Xkp xob clkb clk xo vdd vss mt_tinv wn=0.42 wp=0.42
* xo -> xob -> q: 2/5 (about 10 fF on xo, which the transmission gates charge) drives q's
* inverter (about 15 fF) and the keeper (1.5/3.75 gave a loop 6 ps longer at ss in loop_design);
* p 2.5 x n, the p device being the weak one at ss
Xx xo xob vdd vss mt_invl wn=2 wp=5
* q: about 35 fF (20 fF of wire, the other phase's dm1 gates, this phase's dm2 latch, a demux4
* input, the keeper)
Xq xob q vdd vss mt_invl wn=3.5 wp=8.75

* ---- dm2: q through a latch open while clk is low (own previous decision)
* minimum sizes: off the critical path, and light on q
Xl2 q clkb clk l2b vdd vss mt_tinv wn=0.42 wp=0.42
Xl2k dm2 clk clkb l2b vdd vss mt_tinv wn=0.42 wp=0.42
Xl2i l2b dm2 vdd vss mt_inv wn=0.42 wp=0.84
Xl2b dm2 dm2b vdd vss mt_inv wn=0.42 wp=0.84

* ---- dm3: dm1 through a falling-edge flip-flop (the other phase's earlier decision)
* master, open while clk is high: m3 = dm1 (taken from dm1b, to keep dm1 light)
Xm3 dm1b clk clkb m3 vdd vss mt_tinv wn=0.42 wp=0.42
Xm3k m3b clkb clk m3 vdd vss mt_tinv wn=0.42 wp=0.42
Xm3i m3 m3b vdd vss mt_inv wn=0.42 wp=0.84
* slave, open while clk is low: s3 = not m3, dm3 = m3
Xs3 m3 clkb clk s3 vdd vss mt_tinv wn=0.42 wp=0.42
Xs3k dm3 clk clkb s3 vdd vss mt_tinv wn=0.42 wp=0.42
Xs3i s3 dm3 vdd vss mt_inv wn=0.42 wp=0.84
Xs3b dm3 dm3b vdd vss mt_inv wn=0.42 wp=0.84
.ends muxtree

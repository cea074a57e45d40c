* clkgen: slicer clocks clk0 and clk1 and the word clock clk150 from the delayed strobe.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt clkgen in rst_b clk0 clk1 clk150 vdd vss

* ---- leaf cells used only here (sizes set at each instance, in um)
.subckt cg_inv a y vdd vss wn=0.42 wp=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cg_inv
* transmission gate, on while g is high (gb low)
.subckt cg_tg a b g gb vdd vss wn=0.42 wp=0.84
XN a g b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP a gb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cg_tg
* positive-edge flip-flop on ck (ckb its complement), transmission-gate master and slave,
* asynchronous reset while rb is low (r = not rb): q = 0, qb = 1. Minimum sizes: it runs at
* 150 MHz and loads the clocks lightly, each clock one NMOS and one PMOS gate per gate pair.
.subckt cg_dff d ck ckb rb r q qb vdd vss
* master, transparent while ck is low
XTM d m1 ckb ck vdd vss cg_tg wn=0.42 wp=0.42
* m2 = not m1, forced high in reset (so the slave then passes a 0 to q)
XMN1 m2 m1 mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 mn rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 m2 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master keeper, closed while ck is high
XMF m2 m3 vdd vss cg_inv wn=0.42 wp=0.42
XTMF m3 m1 ck ckb vdd vss cg_tg wn=0.42 wp=0.42
* slave, transparent while ck is high: qb follows m2
XTS m2 qb ck ckb vdd vss cg_tg wn=0.42 wp=0.42
* q = not qb, forced low in reset
XSP1 sp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSP2 q r sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN2 q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave keeper, closed while ck is low
XSF q s3 vdd vss cg_inv wn=0.42 wp=0.42
XTSF s3 qb ckb ck vdd vss cg_tg wn=0.42 wp=0.42
.ends cg_dff

* ---- clk0 path: four inverters tapered by about three, the last sized for the 120 fF load
* (20-80% edges of 54 ps at ss against 60)
* XA1: its NMOS (0.66) against the gate XB1 sets the phase error (clk1's rise comes from in's
* fall through XB1's NMOS, clk0's from in's rise through XA1's NMOS): about 0 at tt, within
* 2.5 ps at ss and ff; 0.6 read -4 ps, 0.8 +15 ps
XA1 in x1 vdd vss cg_inv wn=0.66 wp=1.5
XA2 x1 x2 vdd vss cg_inv wn=1.0 wp=2.5
XA3 x2 x3 vdd vss cg_inv wn=3.6 wp=9.0
XA4 x3 clk0 vdd vss cg_inv wn=11 wp=27.5
* ---- clk1 path: an always-on gate in place of the first inverter (minimum NMOS; PMOS 1.5 for a
* rise like the fall), then the same three
XB1 in y0 vdd vss vdd vss cg_tg wn=0.42 wp=1.5
XB2 y0 y1 vdd vss cg_inv wn=1.0 wp=2.5
XB3 y1 y2 vdd vss cg_inv wn=3.6 wp=9.0
XB4 y2 clk1 vdd vss cg_inv wn=11 wp=27.5
* ---- cross-coupled pairs between the paths' opposite nodes. At the first level weak (about a
* fifth of XA1): as strong as XA1 the pair fought the input and the phase error read -67 ps at
* ss; further on stronger (about half of the node's driver), pulling the skew in to 6 ps
XK1A x1 y0 vdd vss cg_inv wn=0.42 wp=0.6
XK1B y0 x1 vdd vss cg_inv wn=0.42 wp=0.6
XK2A x2 y1 vdd vss cg_inv wn=0.5 wp=1.25
XK2B y1 x2 vdd vss cg_inv wn=0.5 wp=1.25
XK3A x3 y2 vdd vss cg_inv wn=1.5 wp=3.75
XK3B y2 x3 vdd vss cg_inv wn=1.5 wp=3.75

* ---- divide by 4: Johnson counter A <= not B, B <= A, on clk1's rising edge
* reset polarity (minimum size, static)
XR rst_b rst vdd vss cg_inv wn=0.42 wp=0.42
XFA bqb clk1 clk0 rst_b rst aq aqb vdd vss cg_dff
XFB aq clk1 clk0 rst_b rst bq bqb vdd vss cg_dff
* output buffer: clk150 drives the two demultiplexers and 20 fF of wire
XO1 aq aob vdd vss cg_inv wn=0.42 wp=1.0
XO2 aob clk150 vdd vss cg_inv wn=1.0 wp=2.5
.ends clkgen

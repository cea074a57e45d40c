* xbar: the static tap-assignment crossbar of one phase.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt xbar s3 s2 s1 s0 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 y7 y6 y5 y4 y3 y2 y1 y0 vdd vss

* ---- helpers (used only here)
* inverter
.subckt xb_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_inv
* inverter with a low-threshold n device (on the data path: the n side of the drive)
.subckt xb_invl a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_invl
* transmission gate, a and b joined while en = 1 (enb = 0); low-threshold n device (on the
* data path)
.subckt xb_tgl a b en enb vdd vss wn=0.42 wp=0.42
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_tgl
* tristate inverter, y = not a while en = 1 (enb = 0): the data devices next to y, the static
* select devices (wsn, wsp) at the rails; low-threshold n devices (on the data path)
.subckt xb_tinvl a en enb y vdd vss wn=0.42 wp=0.84 wsn=0.84 wsp=1.68
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 en vss vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.105*wsn} as={0.29*wsn} pd=0.21 ps={wsn+0.58}
XMp1 y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.105*wp} pd={wp+0.58} ps=0.21
XMp2 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={0.105*wsp} as={0.29*wsp} pd=0.21 ps={wsp+0.58}
.ends xb_tinvl

* one history's selection: y = s_k, k = 2 a1 + a0, from sb_k = not s_k
.subckt xb_sel sb3 sb2 sb1 sb0 a1 a0 y vdd vss
* complements of the static assignment bits: minimum
Xi1 a1 a1b vdd vss xb_inv wn=0.42 wp=0.42
Xi0 a0 a0b vdd vss xb_inv wn=0.42 wp=0.42
* level 1, by a0: m0 = a0 ? sb1 : sb0, m1 = a0 ? sb3 : sb2. 1.0 n / 1.0 p: each sb carries eight
* of them, so their diffusion is a large part of its load, and a wider gate buys little against
* the m node that it drives (two diffusions and one tristate's data gates); 1.5/1.2 before
Xt0 sb0 m0 a0b a0 vdd vss xb_tgl wn=1.0 wp=1.0
Xt1 sb1 m0 a0 a0b vdd vss xb_tgl wn=1.0 wp=1.0
Xt2 sb2 m1 a0b a0 vdd vss xb_tgl wn=1.0 wp=1.0
Xt3 sb3 m1 a0 a0b vdd vss xb_tgl wn=1.0 wp=1.0
* level 2, by a1, and the output: y = not m0 while a1 = 0, not m1 while a1 = 1. Data 1.5/3.4:
* y drives a muxtree transmission gate and, through it, the muxtree's xo (about 20 fF), but the
* data gates are the m node's load and each sb carries four to eight m nodes, so wider data
* devices slow the first stage more than they speed this one (2/4.5 before). Select 12/30,
* static, so wide that the stack costs little more than one device; the cost is the inner
* diffusion, which a disabled tristate whose data device is on hangs on y
Xo0 m0 a1b a1 y vdd vss xb_tinvl wn=1.5 wp=3.4 wsn=12 wsp=30
Xo1 m1 a1 a1b y vdd vss xb_tinvl wn=1.5 wp=3.4 wsn=12 wsp=30
.ends xb_sel

* ---- the slicers' outputs, inverted once for all histories
* 5/12.5: about 23 fF on s, 31 fF with the wire against the 25 fF that the SR latch was sized
* for, which its clock-to-q barely feels; this stage carries the crossbar's branching
* (eight gates' diffusion and the m nodes of four to eight histories), so its drive buys the
* most. At the gate width before (3.5/8.75 or 4.5/7.75) the rest of the sizes could not take
* the crossbar below about 160 ps at ss (note "xbar: widths on the data path")
Xs0 s0 sb0 vdd vss xb_invl wn=5 wp=12.5
Xs1 s1 sb1 vdd vss xb_invl wn=5 wp=12.5
Xs2 s2 sb2 vdd vss xb_invl wn=5 wp=12.5
Xs3 s3 sb3 vdd vss xb_invl wn=5 wp=12.5

* ---- the eight histories
X0 sb3 sb2 sb1 sb0 a1 a0 y0 vdd vss xb_sel
X1 sb3 sb2 sb1 sb0 a3 a2 y1 vdd vss xb_sel
X2 sb3 sb2 sb1 sb0 a5 a4 y2 vdd vss xb_sel
X3 sb3 sb2 sb1 sb0 a7 a6 y3 vdd vss xb_sel
X4 sb3 sb2 sb1 sb0 a9 a8 y4 vdd vss xb_sel
X5 sb3 sb2 sb1 sb0 a11 a10 y5 vdd vss xb_sel
X6 sb3 sb2 sb1 sb0 a13 a12 y6 vdd vss xb_sel
X7 sb3 sb2 sb1 sb0 a15 a14 y7 vdd vss xb_sel
.ends xbar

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
* two-input NAND, minimum (static: it decodes the assignment)
.subckt xb_nand2 a b y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
.ends xb_nand2
* transmission gate, a and b joined while en = 1 (enb = 0); low-threshold n device (on the
* data path)
.subckt xb_tgl a b en enb vdd vss wn=0.42 wp=0.42
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_tgl

* one history's selection: y = s_k, k = 2 a1 + a0, from sb_k = not s_k
.subckt xb_sel sb3 sb2 sb1 sb0 a1 a0 y vdd vss
* decode of the static assignment into four one-hot enables and their complements: minimum
Xi1 a1 a1b vdd vss xb_inv wn=0.42 wp=0.42
Xi0 a0 a0b vdd vss xb_inv wn=0.42 wp=0.42
Xd0 a1b a0b e0b vdd vss xb_nand2
Xd1 a1b a0 e1b vdd vss xb_nand2
Xd2 a1 a0b e2b vdd vss xb_nand2
Xd3 a1 a0 e3b vdd vss xb_nand2
Xe0 e0b e0 vdd vss xb_inv wn=0.42 wp=0.42
Xe1 e1b e1 vdd vss xb_inv wn=0.42 wp=0.42
Xe2 e2b e2 vdd vss xb_inv wn=0.42 wp=0.42
Xe3 e3b e3 vdd vss xb_inv wn=0.42 wp=0.42
* one level of gates, only the assigned slicer's on: each sb carries the m node of the histories
* that use it and no other (the two-level selection before hung four to eight m nodes, each with a
* tristate's data gates, on it). 1.9 n / 0.8 p: the n device carries the falling m (rising y, the
* code-1 edge), the p device the rising m; eight of these diffusions sit on each sb
Xt0 sb0 m e0 e0b vdd vss xb_tgl wn=1.9 wp=0.8
Xt1 sb1 m e1 e1b vdd vss xb_tgl wn=1.9 wp=0.8
Xt2 sb2 m e2 e2b vdd vss xb_tgl wn=1.9 wp=0.8
Xt3 sb3 m e3 e3b vdd vss xb_tgl wn=1.9 wp=0.8
* the output: y drives a muxtree transmission gate and, through it, the muxtree's xo (about 20 fF).
* 1.6/4.5: its gates are the m node's load, which the shared input inverter drives through
* the on gate, so a wider output slows the stage before it more than it speeds this one
Xo m y vdd vss xb_invl wn=1.6 wp=4.5
.ends xb_sel

* ---- the slicers' outputs, inverted once for all histories
* 6.2/10: the SR latch sees this gate and its wire only, a little less than with the two-level
* selection's 5/12.5 (the latch was sized for about 25 fF with the wire); it drives eight gate
* diffusions and the m nodes of the histories that use its slicer. A wider input is faster here
* but moves the time into the latch (note "xbar: one level of gates, on only for the assigned slicer")
Xs0 s0 sb0 vdd vss xb_invl wn=6.2 wp=10
Xs1 s1 sb1 vdd vss xb_invl wn=6.2 wp=10
Xs2 s2 sb2 vdd vss xb_invl wn=6.2 wp=10
Xs3 s3 sb3 vdd vss xb_invl wn=6.2 wp=10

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

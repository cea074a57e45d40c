* xbar: the static tap-assignment crossbar of one phase.
*
*   y_h = s_k with k = 2 a[2h+1] + a[2h], for each history h = 4 d[n-1] + 2 d[n-2] + d[n-3].
*   s3..s0 are the phase's four slicers' q (SR-latch outputs, each changing once per cycle some
*   310 ps after the clock edge at ss); a15..a0 is the assignment, which changes only in training.
*   Budget: 70 ps at ss from s to y.
*
* Load on each s: one inverter, 3/7.5 um (about 14 fF; the SR latch is sized for about 25 fF
* with its 8 fF of wire). Each y drives one muxtree transmission gate and, through it while that
* history is selected, the muxtree's xo node (about 20 fF).
*
* Circuit. Each slicer's q enters one inverter, shared by the eight histories (the only load
* that the SR latch sees). Each history's 4:1 selection is one level of transmission gates
* from the four inverted slicer outputs sb_k into z, one-hot enabled by the static decode of
* a[2h+1], a[2h], then an output inverter: two gain stages from s to y with one gate between,
* and no select moving on the path. A gate that is off costs sb its diffusion only, so sb's load
* is eight diffusions and the histories that it serves. The data-path n devices are
* low-threshold (nfet_01v8_lvt), for the drive at ss.
* Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
* shared by its two devices (half counted on each).
.subckt xbar s3 s2 s1 s0 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 y7 y6 y5 y4 y3 y2 y1 y0 vdd vss

* ---- helpers (used only here)
* inverter
.subckt xb_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={wn+0.58} ps={wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_inv
* two-input NAND
.subckt xb_nand2 a b y vdd vss wn=0.42 wp=0.42
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.105*wn} pd={wn+0.58} ps=0.21
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.105*wn} as={0.29*wn} pd=0.21 ps={wn+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={wp+0.58} ps={wp+0.58}
.ends xb_nand2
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

* one history's selection: y = s_k, k = 2 a1 + a0, from sb_k = not s_k: one-hot transmission
* gates into z, y = not z
.subckt xb_sel sb3 sb2 sb1 sb0 a1 a0 y vdd vss
* assignment decode, static, so minimum sizes: e_kb = not (a = k), e_k = not e_kb
Xi1 a1 a1b vdd vss xb_inv wn=0.42 wp=0.42
Xi0 a0 a0b vdd vss xb_inv wn=0.42 wp=0.42
Xn0 a1b a0b e0b vdd vss xb_nand2 wn=0.42 wp=0.42
Xn1 a1b a0 e1b vdd vss xb_nand2 wn=0.42 wp=0.42
Xn2 a1 a0b e2b vdd vss xb_nand2 wn=0.42 wp=0.42
Xn3 a1 a0 e3b vdd vss xb_nand2 wn=0.42 wp=0.42
Xe0 e0b e0 vdd vss xb_inv wn=0.42 wp=0.42
Xe1 e1b e1 vdd vss xb_inv wn=0.42 wp=0.42
Xe2 e2b e2 vdd vss xb_inv wn=0.42 wp=0.42
Xe3 e3b e3 vdd vss xb_inv wn=0.42 wp=0.42
* 1.2 n / 1.2 p: in series with the shared inverter into z (the output inverter, about 9 fF,
* and four diffusions); each sb carries eight of them, so their diffusion is a large part of
* its load, and a wider p cost more there than it gave
Xt0 sb0 z e0 e0b vdd vss xb_tgl wn=1.2 wp=1.2
Xt1 sb1 z e1 e1b vdd vss xb_tgl wn=1.2 wp=1.2
Xt2 sb2 z e2 e2b vdd vss xb_tgl wn=1.2 wp=1.2
Xt3 sb3 z e3 e3b vdd vss xb_tgl wn=1.2 wp=1.2
* output: drives a muxtree transmission gate and, through it, the muxtree's xo (about 20 fF);
* p 2.5 x n, the p device being the weak one at ss
Xo z y vdd vss xb_invl wn=2 wp=5
.ends xb_sel

* ---- the slicers' outputs, inverted once for all histories
* 3/7.5: about 14 fF on s; drives eight gates' diffusion and the z nodes of the histories that
* it serves (about 35 fF in use); larger sizes gained little at ss
Xs0 s0 sb0 vdd vss xb_invl wn=3 wp=7.5
Xs1 s1 sb1 vdd vss xb_invl wn=3 wp=7.5
Xs2 s2 sb2 vdd vss xb_invl wn=3 wp=7.5
Xs3 s3 sb3 vdd vss xb_invl wn=3 wp=7.5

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

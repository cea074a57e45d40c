* xbar: the static tap-assignment crossbar of one phase.
*
*   y_h = s_k with k = 2 a[2h+1] + a[2h], for each history h = 4 d[n-1] + 2 d[n-2] + d[n-3].
*   s3..s0 are the phase's four slicers' q (SR-latch outputs, each changing once per cycle some
*   310 ps after the clock edge at ss); a15..a0 is the assignment, which changes only in training.
*   Budget: 70 ps at ss from s to y. Not met: 158 ps at ss in xbar_design (the one-level design
*   before it: 125 ps); the loop that carries it, loop_design, is 701 ps at ss against the
*   row's 750 (note "xbar and demux4: fewer devices for the lane's simulation").
*
* Load on each s: one inverter, 3.5/8.75 um (15.3 fF at ss, 17.1 at ff in xbar_design; the SR
* latch is sized for about 25 fF with its 8 fF of wire). Each y drives one muxtree transmission
* gate and, through it while that history is selected, the muxtree's xo node (about 20 fF).
*
* Circuit. The device count is kept low for the lane's simulation: 20 devices a history, 168 in
* all (the one-level design had 312). Each slicer's q enters one inverter, shared by the eight
* histories (the only load that the SR latch sees). Each history selects in two levels, both
* straight from its own assignment bits, so that no decode is needed, only their complements:
* a[2h] picks within each pair of inverted slicer outputs by transmission gates (m0 from sb1,
* sb0; m1 from sb3, sb2), and a[2h+1] enables one of two tristate inverters from m0 and m1 onto
* y. On the data path: two gain stages from s to y with one gate between, as before, the
* second stage now with a static select device in series; the select devices are wide, as
* their gates never move. A gate that is on carries sb onto its m node whether or not a[2h+1]
* takes it, so each sb drives, besides eight diffusions, the m nodes of the histories whose
* a[2h] matches its slicer. The data-path n devices are low-threshold (nfet_01v8_lvt), for the
* drive at ss.
* Diffusions: end diffusions contacted, 0.29 um long; the inner node of a stack 0.21 um long,
* shared by its two devices (half counted on each).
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
* level 1, by a0: m0 = a0 ? sb1 : sb0, m1 = a0 ? sb3 : sb2. 1.5 n / 1.2 p: each sb carries eight
* of them and the m nodes that they pass, so their diffusion is a large part of its load; the
* n side wider, for the falling m that makes the rising y (the slower edge, through the p
* stack): 1.2/1.2 gave a loop 6 ps longer at ss in loop_design
Xt0 sb0 m0 a0b a0 vdd vss xb_tgl wn=1.5 wp=1.2
Xt1 sb1 m0 a0 a0b vdd vss xb_tgl wn=1.5 wp=1.2
Xt2 sb2 m1 a0b a0 vdd vss xb_tgl wn=1.5 wp=1.2
Xt3 sb3 m1 a0 a0b vdd vss xb_tgl wn=1.5 wp=1.2
* level 2, by a1, and the output: y = not m0 while a1 = 0, not m1 while a1 = 1. Data 2/4.5: y
* drives a muxtree transmission gate and, through it, the muxtree's xo (about 20 fF); select
* 6/20, static, so wide that the stack costs little more than one device (4/10 gave a loop
* 27 ps longer at ss in loop_design)
Xo0 m0 a1b a1 y vdd vss xb_tinvl wn=2 wp=4.5 wsn=6 wsp=20
Xo1 m1 a1 a1b y vdd vss xb_tinvl wn=2 wp=4.5 wsn=6 wsp=20
.ends xb_sel

* ---- the slicers' outputs, inverted once for all histories
* 3.5/8.75: about 15 fF on s; drives eight gates' diffusion and the m nodes of the histories
* that it serves (3/7.5 gave a loop 15 ps longer at ss in loop_design)
Xs0 s0 sb0 vdd vss xb_invl wn=3.5 wp=8.75
Xs1 s1 sb1 vdd vss xb_invl wn=3.5 wp=8.75
Xs2 s2 sb2 vdd vss xb_invl wn=3.5 wp=8.75
Xs3 s3 sb3 vdd vss xb_invl wn=3.5 wp=8.75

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

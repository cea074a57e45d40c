* rdac6: the slicer's 6-bit threshold DAC, a voltage-mode R-2R ladder between vhi and vlo.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt rdac6 c5 c4 c3 c2 c1 c0 vhi vlo out vdd vss

* ---- resistor cells (used only here)
* base cell
.subckt rdac6_u a b vss
XR a b vss sky130_fd_pr__res_high_po w=0.35 l=1000
.ends rdac6_u
* n in series (inside the arrays)
.subckt rdac6_s2 a b vss
X1 a m1 vss rdac6_u
X2 m1 b vss rdac6_u
.ends rdac6_s2
.subckt rdac6_s3 a b vss
X1 a m1 vss rdac6_u
X2 m1 m2 vss rdac6_u
X3 m2 b vss rdac6_u
.ends rdac6_s3
.subckt rdac6_s4 a b vss
X1 a m1 vss rdac6_u
X2 m1 m2 vss rdac6_u
X3 m2 m3 vss rdac6_u
X4 m3 b vss rdac6_u
.ends rdac6_s4
* n x n arrays: one unit R, mismatch sigma / n
.subckt rdac6_a2 a b vss
X1 a b vss rdac6_s2
X2 a b vss rdac6_s2
.ends rdac6_a2
.subckt rdac6_a3 a b vss
X1 a b vss rdac6_s3
X2 a b vss rdac6_s3
X3 a b vss rdac6_s3
.ends rdac6_a3
.subckt rdac6_a4 a b vss
X1 a b vss rdac6_s4
X2 a b vss rdac6_s4
X3 a b vss rdac6_s4
X4 a b vss rdac6_s4
.ends rdac6_a4

* ---- leg switch: two equal transmission gates, sw to vhi when c = 1, to vlo when c = 0.
* lvt devices, NMOS 6 um and PMOS 12 um (lvt PMOS needs l >= 0.35): 0.12 to 1.0 kohm from 0.49 to
* 1.17 V over the corners (standard-Vt gates of this size reach 2 kohm near 0.9 V at ss)
.subckt rdac6_sw sw c cb vhi vlo vdd vss
XNh sw c vhi vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XPh sw cb vhi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XNl sw cb vlo vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XPl sw c vlo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends rdac6_sw

* ---- code inverters for the gates' complements: static, minimum size
XI5p c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5n c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4p c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4n c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- switches; the terminating leg's copy is always on, to vlo
XS5 s5 c5 c5b vhi vlo vdd vss rdac6_sw
XS4 s4 c4 c4b vhi vlo vdd vss rdac6_sw
XS3 s3 c3 c3b vhi vlo vdd vss rdac6_sw
XS2 s2 c2 c2b vhi vlo vdd vss rdac6_sw
XS1 s1 c1 c1b vhi vlo vdd vss rdac6_sw
XS0 s0 c0 c0b vhi vlo vdd vss rdac6_sw
XST st vss vdd vhi vlo vdd vss rdac6_sw

* ---- 2R legs, two units each
XL5a out l5 vss rdac6_a4
XL5b l5 s5 vss rdac6_a4
XL4a n4 l4 vss rdac6_a3
XL4b l4 s4 vss rdac6_a3
XL3a n3 l3 vss rdac6_a2
XL3b l3 s3 vss rdac6_a2
XL2a n2 l2 vss rdac6_u
XL2b l2 s2 vss rdac6_u
XL1a n1 l1 vss rdac6_u
XL1b l1 s1 vss rdac6_u
XL0a n0 l0 vss rdac6_u
XL0b l0 s0 vss rdac6_u
XLTa n0 lt vss rdac6_u
XLTb lt st vss rdac6_u

* ---- series R
XR4 n4 out vss rdac6_a3
XR3 n3 n4 vss rdac6_a2
XR2 n2 n3 vss rdac6_u
XR1 n1 n2 vss rdac6_u
XR0 n0 n1 vss rdac6_u

* ---- out's own cap, 72 fF MIM (6 um square): small, so that out falls with din while its comparator
* ---- integrates (both take the input pair's charge: docs/notes/loop-never-rising.md)
XCo out vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* ---- hold decap: 0.5 pF MIM (15.8 um square, drawn over the ladder) behind 1.5 kohm (high-po,
* ---- 1.41/5.2 um, 1.48 kohm at tt): it takes the kick back in about 150 ps and holds out's level
* ---- between decisions; the ladder's own poly adds about 3 pF to substrate, spread along it
XRd out od vss sky130_fd_pr__res_high_po w=1.41 l=5.2
XCd od vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends rdac6

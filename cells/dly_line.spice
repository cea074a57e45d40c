* dly_line: the DQS delay line: 16 coarse taps and a switched-load fine stage.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt dly_line in en out c6 c5 c4 c3 c2 c1 c0 vdd vss

* ---- leaf cells used only here (sizes set at each instance, in um)
.subckt dl_inv a y vdd vss wn=0.42 wp=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dl_inv
* transmission gate, on while g is high (gb low)
.subckt dl_tg a b g gb vdd vss wn=0.42 wp=0.84
XN a g b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP a gb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dl_tg
* 2:1 inverting mux: each input has its own inverter, always driven, and a transmission gate
* onto y (a while s is high, b while s is low; s, sb static). No node of a branch ever floats,
* so a newly selected branch carries no stale charge into its first edge; and each input sees
* one inverter's gates whatever the code.
.subckt dl_mux a b s sb y vdd vss wn=0.5 wp=1.5 wtn=0.5 wtp=1.0
XIA a ia vdd vss dl_inv wn={wn} wp={wp}
XIB b ib vdd vss dl_inv wn={wn} wp={wp}
XTA ia y s sb vdd vss dl_tg wn={wtn} wp={wtp}
XTB ib y sb s vdd vss dl_tg wn={wtn} wp={wtp}
.ends dl_mux
* one coarse stage: two equal inverters a -> m -> y; y feeds the next stage and one branch of
* the tree's first level; m carries a copy of that branch's inverter, itself loaded by a
* second-level input as the real one is when selected, so m and y see equal loads
.subckt dl_stage a y vdd vss
* chain inverters: minimum NMOS (power); the length sets the stage delay, 100 ps at ff (1.40 ns
* over 15.9 stages with margin); PMOS three times wider for about equal rise and fall
X1 a m vdd vss dl_inv wn=0.42 wp=1.26 l=0.2
X2 m y vdd vss dl_inv wn=0.42 wp=1.26 l=0.2
* copy of a first-level input inverter (dl_mux sizes) and its load
XD m dm vdd vss dl_inv wn=0.5 wp=1.5
XDL dm dz vdd vss dl_inv wn=0.5 wp=1.5
.ends dl_stage
* fine load unit: a transmission gate onto an NMOS and a PMOS gate capacitor (together about flat
* over the swing, so rising and falling edges meet the same load)
.subckt dl_fload n g gb vdd vss wn=0.42 wp=0.42 wc=1 lc=0.3
XSN n g cn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XSP n gb cn vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XCN vss cn vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XCP vdd cn vdd vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc}
.ends dl_fload

* ---- clean gate: latch en while in is low, then g = in AND en_l
* in's complement clocks the latch (minimum size: it only times the latch)
XGI in inb vdd vss dl_inv wn=0.42 wp=1.0
* latch input gate, transparent while in is low (minimum size: static data)
XGT en x inb in vdd vss dl_tg wn=0.42 wp=0.42
* latch keeper: xb = not x, and a clocked inverter back onto x while in is high (minimum sizes)
XGK x xb vdd vss dl_inv wn=0.42 wp=0.42
XGKP1 kp xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGKP2 x inb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGKN2 x in kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGKN1 kn xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND of in and the latched enable (series NMOS at twice the width for a fall like the rise)
XGN1 gb in gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN2 gn x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGP1 gb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XGP2 gb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* back to true polarity through an equal NAND (second input held high): the pair's rise-fall
* differences cancel, where an inverter here would leave the NAND's own
XGM1 g gb gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM2 gm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM3 g gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XGM4 g vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* ---- lead-in stage (t0 is driven like every other tap), 15 coarse stages, end stage
XS0 g t0 vdd vss dl_stage
XS1 t0 t1 vdd vss dl_stage
XS2 t1 t2 vdd vss dl_stage
XS3 t2 t3 vdd vss dl_stage
XS4 t3 t4 vdd vss dl_stage
XS5 t4 t5 vdd vss dl_stage
XS6 t5 t6 vdd vss dl_stage
XS7 t6 t7 vdd vss dl_stage
XS8 t7 t8 vdd vss dl_stage
XS9 t8 t9 vdd vss dl_stage
XS10 t9 t10 vdd vss dl_stage
XS11 t10 t11 vdd vss dl_stage
XS12 t11 t12 vdd vss dl_stage
XS13 t12 t13 vdd vss dl_stage
XS14 t13 t14 vdd vss dl_stage
XS15 t14 t15 vdd vss dl_stage
* the last tap sees a next stage like the others
XS16 t15 tend vdd vss dl_stage

* ---- code lines: each bit buffered twice inside, so both polarities (k<n>b, k<n>) come from
* equal internal drivers whatever drives the port; strong (2/5), as the first level's select
* lines take the coupled charge of 32 toggling branches, and a select that bounces shifts edges
XB0 c0 k0b vdd vss dl_inv wn=2 wp=5
XT0 k0b k0 vdd vss dl_inv wn=2 wp=5
XB1 c1 k1b vdd vss dl_inv wn=2 wp=5
XT1 k1b k1 vdd vss dl_inv wn=2 wp=5
XB2 c2 k2b vdd vss dl_inv wn=2 wp=5
XT2 k2b k2 vdd vss dl_inv wn=2 wp=5
XB3 c3 k3b vdd vss dl_inv wn=2 wp=5
XT3 k3b k3 vdd vss dl_inv wn=2 wp=5
XB4 c4 k4b vdd vss dl_inv wn=2 wp=5
XT4 k4b k4 vdd vss dl_inv wn=2 wp=5
XB5 c5 k5b vdd vss dl_inv wn=2 wp=5
XT5 k5b k5 vdd vss dl_inv wn=2 wp=5
XB6 c6 k6b vdd vss dl_inv wn=2 wp=5
XT6 k6b k6 vdd vss dl_inv wn=2 wp=5

* ---- 16:1 tree of inverting 2:1 muxes (four levels: non-inverting); the even input passes
* while the level's code bit is low. A tap sees one inverter's gates whatever the code, so the
* chain's loads, and with them the coarse steps, do not move with the code. All levels one size
* (dl_mux defaults: 0.5/1.5 inverters, small against the chain node; 0.5/1.0 gates), so each
* level drives what the next one is, and the four cancel in pairs.
* level 1 (c3): taps 2i (c3 low) and 2i+1 (c3 high)
XL10 t0 t1 k3b k3 m10 vdd vss dl_mux
XL11 t2 t3 k3b k3 m11 vdd vss dl_mux
XL12 t4 t5 k3b k3 m12 vdd vss dl_mux
XL13 t6 t7 k3b k3 m13 vdd vss dl_mux
XL14 t8 t9 k3b k3 m14 vdd vss dl_mux
XL15 t10 t11 k3b k3 m15 vdd vss dl_mux
XL16 t12 t13 k3b k3 m16 vdd vss dl_mux
XL17 t14 t15 k3b k3 m17 vdd vss dl_mux
* level 2 (c4)
XL20 m10 m11 k4b k4 m20 vdd vss dl_mux
XL21 m12 m13 k4b k4 m21 vdd vss dl_mux
XL22 m14 m15 k4b k4 m22 vdd vss dl_mux
XL23 m16 m17 k4b k4 m23 vdd vss dl_mux
* level 3 (c5)
XL30 m20 m21 k5b k5 m30 vdd vss dl_mux
XL31 m22 m23 k5b k5 m31 vdd vss dl_mux
* level 4 (c6)
XL40 m30 m31 k6b k6 m40 vdd vss dl_mux

* ---- fine stage: two equal inverters m40 -> fa -> fb, each of fa and fb loaded by 1, 2 and 4
* units switched in by c0, c1, c2. fa falls while fb rises and the other way round, so both
* edges meet the same added delay; fb's reader (XO1) equals fa's (XF2), so the slower edges at
* fa and fb shift their readers alike and cancel.
* XF1, XF2: their strength sets the fine step against the unit load; 0.72/2.15 makes eight steps
* one coarse stage (17 ps at tt, 23 ps at ss, 13 ps at ff)
XF1 m40 fa vdd vss dl_inv wn=0.72 wp=2.15
XF2 fa fb vdd vss dl_inv wn=0.72 wp=2.15
* unit: 0.42 um switches onto 0.42 x 0.15 um NMOS and PMOS gate capacitors, the smallest the kit
* draws; 2 and 4 units scale both (same RC in every bit)
XFA0 fa k0 k0b vdd vss dl_fload wn=0.42 wp=0.42 wc=0.42 lc=0.15
XFA1 fa k1 k1b vdd vss dl_fload wn=0.84 wp=0.84 wc=0.84 lc=0.15
XFA2 fa k2 k2b vdd vss dl_fload wn=1.68 wp=1.68 wc=1.68 lc=0.15
XFB0 fb k0 k0b vdd vss dl_fload wn=0.42 wp=0.42 wc=0.42 lc=0.15
XFB1 fb k1 k1b vdd vss dl_fload wn=0.84 wp=0.84 wc=0.84 lc=0.15
XFB2 fb k2 k2b vdd vss dl_fload wn=1.68 wp=1.68 wc=1.68 lc=0.15

* ---- output buffer: XO1 as XF2 (so fb is loaded as fa), XO2 1.85 times larger, each at a
* fan-out of about 2 (out drives the clock generator's input and its wire, about 18 fF), so
* these two cancel too. XO2's PMOS (4.45 where 4.0 would match its NMOS as the other stages do)
* quickens out's rise by about 2 ps: the residue of the whole path, -4 ps at the middle of the
* corners, is centred on zero.
* Inversions from a tap: four levels, XF1, XF2, XO1, XO2: non-inverting.
XO1 fb ob vdd vss dl_inv wn=0.72 wp=2.15
XO2 ob out vdd vss dl_inv wn=1.32 wp=4.45
.ends dly_line

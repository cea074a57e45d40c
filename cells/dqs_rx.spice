* dqs_rx: the strobe receiver, differential to CMOS, with hysteresis.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt dqs_rx inp inn en out vdd vss ibias_dqs

* ---- leaf cells used only here (sizes set at each instance, in um)
.subckt rx_inv a y vdd vss wn=0.42 wp=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rx_inv
* NAND2 (b next to the output)
.subckt rx_nand a b y vdd vss wn=0.84 wp=1.26
XN1 y b n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN2 n a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP1 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rx_nand

* ---- bias: the bandgap's 10 uA into a diode; long channels for accurate mirrors
XMB ibias_dqs ibias_dqs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* preamplifier tail: 40 times the diode (400 uA)
XMT0 t0 ibias_dqs vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=79.3 ps=89.2
* comparator tail: 20 times (200 uA)
XMT tail ibias_dqs vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=3.5 as=4.1 pd=25 ps=29

* ---- preamplifier: low-threshold NMOS pair on poly resistors. The pair sets the receiver's
* offset, and an offset moves both crossings of a slow small strobe apart (at +-0.15 V and
* 600 MHz, 1 mV is 3.5 ps of duty cycle): 48/0.5 each, offset sigma about 1.7 mV, about 200 fF
* on a pin. Loads 2.4 kOhm (high-resistance poly, 0.69 um wide, heads included) at 400 uA:
* gain about 8, output common mode about 1.1 V (the comparator's input range).
XM1 a1 inp t0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=4.2 as=5.6 pd=31 ps=41
XM2 a2 inn t0 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=4.2 as=5.6 pd=31 ps=41
XR1 vdd a2 vss sky130_fd_pr__res_high_po w=0.69 l=4.0
XR2 vdd a1 vss sky130_fd_pr__res_high_po w=0.69 l=4.0
* hysteresis: a cross-coupled pair on the resistors with its own 150 uA (15 times the diode);
* its loop gain above 1 makes the stage bistable, flipping at about +-20 mV at the pins, while
* the input pair, at nearly three times its current, sets the edges
XMH1 a1 a2 th vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 a2 a1 th vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTH th ibias_dqs vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31 ps=41
* ---- comparator: low-threshold NMOS pair (its offset is divided by the preamplifier's gain) on
* PMOS diode loads, no feedback; a2 is high while inp > inn. Diodes and their mirrors 8/0.5:
* a mirror's mismatch moves the output stage's crossing, and at 2/0.15 (Vt sigma about 25 mV)
* it dominated; larger still, the diode nodes slow and the gain is lost again
XM1C d1 a2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.5 as=2.9 pd=12 ps=23
XM2C d2 a1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.5 as=2.9 pd=12 ps=23
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- output stages: mirrors of the diodes (1:1, 200 uA); NMOS mirrors 4/0.5 for the same reason
* o+: up through XM7 (the inp side), down through XM8 -> XM9 -> XM10 (the inn side)
XM7 op d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 np d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM9 np np vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 op np vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* o-: the same with the sides swapped
XM11 om d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM12 nm d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM13 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 om nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- to CMOS: an inverter on each output (small: o+ and o- are slow, current-driven nodes),
* and a cross-coupled pair across the two (a pair on o+ and o- themselves added their own
* minimum-size mismatch to those slow nodes: 21 ps of duty-cycle sigma against 14 without)
XIP op pb vdd vss rx_inv wn=0.6 wp=1.5
XIM om mb vdd vss rx_inv wn=0.6 wp=1.5
XKC pb mb vdd vss rx_inv wn=0.42 wp=1.0
XKD mb pb vdd vss rx_inv wn=0.42 wp=1.0
* ---- en gate: out = en and (inp > inn); mb is high while inp > inn: NAND(mb, en), then an
* equal NAND (second input high) as the inverter, so the pair's rise-fall differences cancel
XG1 en mb g vdd vss rx_nand
XG2 vdd g gt vdd vss rx_nand
* output buffer: out drives the delay line's gate and 10 fF of wire
XO1 gt ob vdd vss rx_inv wn=0.6 wp=1.5
XO2 ob out vdd vss rx_inv wn=1.2 wp=3.0
.ends dqs_rx

* srlatch: the slicer's set-reset latch, holding the comparator's verdict through precharge.
* NAND latch, q = !(s_b & qb), qb = !(r_b & q). In the slicer s_b = outn and r_b = outp of the
* strongarm (both precharged high): outn falling (din > th) sets q high, outp falling resets it,
* both high holds. q drives about 25 fF (eight crossbar inputs and wire); qb is unloaded.
* Budget (architecture): 70 ps at ss from the strongarm output at 50% to q at 50%; equal loads on
* s_b and r_b (the comparator's offset).
*
* The NAND pair is the latch: each NAND has its input device at the bottom of the NMOS stack, so
* the input's gate sees a channel with both ends at 0 in either stored state (with the input device
* on top, the gate capacitance followed the stored state and fed the comparator a history-dependent
* offset: docs/notes/srlatch-state-dependent-load.md). A plain NAND latch resets q through two
* stages (qb rises, then the stack pulls q down); here each input also drives a skewed inverter
* whose NMOS pulls the opposite output down directly (r_b low pulls q low, s_b low pulls qb low), so
* set and reset both reach q in about one stage. In every allowed input state the function is the
* NAND latch's; the assists are off while both inputs are high (hold), as the NAND pull-downs are.
* Each input sees the same devices (P, NAND NMOS, skewed inverter): equal loads on outp and outn.
.subckt srlatch s_b r_b q qb vdd vss
* ---- q side
* set: 7 um pulls q (25 fF plus about 9 fF of its own) up: 45.7 ps at ss from s_b at 50% (bench srlatch)
XP1 q s_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* keeper: holds q high through precharge; minimum, since the reset assist overpowers it
XP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND stack: holds q low through precharge (the reset assist does the fast pull-down); the input
* device at the bottom (state-independent gate load), small to keep the load on s_b low
XN2 q qb n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 n1 s_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* reset assist: inverter rr = !r_b skewed high (5/0.6, trips at 0.96 V at every corner) so the pull-down
* starts early in r_b's fall; its NMOS, 8 um, pulls q (34 fF) down: 49.0 ps at ss from r_b at 50%
XIr1 rr r_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XIr2 rr r_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNq q rr vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* ---- qb side: the same devices, so that s_b and r_b carry equal loads
XP3 qb r_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XP4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 qb q n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 n2 r_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XIs1 ss s_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XIs2 ss s_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNqb qb ss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends srlatch

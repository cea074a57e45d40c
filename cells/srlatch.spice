* srlatch: the slicer's set-reset latch, holding the comparator's verdict through precharge.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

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

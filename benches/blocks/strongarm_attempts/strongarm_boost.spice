* strongarm_boost: StrongARM attempt 4 (docs/notes/strongarm-attempts.md), kept as a record; not
* the library's comparator. Same ports and behaviour as cells/strongarm.spice: clk low, both outputs
* precharged to vdd; clk high, for v(inp) > v(inn) outn falls and outp stays at vdd.
*
* A single-stage StrongARM (input pair, cross-coupled latch, precharge) whose tail is boosted below
* vss. In the loop at ss, -40 C the code-1 decisions sit at a 0.63 V common mode, where the lvt
* NMOS pair is in weak inversion and a StrongARM, whose whole decision runs through its pair, never
* decides within the period (attempt 2's cell, scratch timing deck at ss, -40 C, 0.50 and 0.61 V).
* Here the tail switch Mt closes onto node nb, and as clk rises the cell's own inverter pulls the
* bottom plate of Cb from vdd to 0, which takes nb, and through Mt the pair's sources, some 0.3 to
* 0.5 V below vss: the pair then has its common mode plus that drop of gate drive. The hold device Mh, on while clk is low, returns nb to vss in the
* precharge; with its gate at 0 it clamps nb at about minus its own threshold, so the drop is
* largest where thresholds are highest (slow, cold) and smallest fast and hot.
* Cost: while nb is below vss, Mt's gate to source and the pair's drain to source reach
* vdd + |nb| (up to about 2.3 V) for part of each period, over the 1.8 V devices' operating range;
* not weighed by any bench here.
* Outcome: in the loop bench it passes at ss -40 C (686 ps, no failed decision), but its code-62
* rising decisions never rise at ss 105 C and at ff 105 C (12 failures each): the shared din's
* kickback, larger and earlier than the double-tail's. Offset sigma 8.14 mV at 1.07 V at tt, over
* 8 mV. Not the library's comparator.
* Bench: benches/blocks/strongarm_boost.sp (bench strongarm_boost). Figures in the comments marked
* 'screen' are from the screening deck (the strongarm bench's timing part, 20 mV, clk 50% to q 50%
* through the srlatch, at ss -40 C unless said; docs/notes/strongarm-attempts.md names the runs).
* Every device has its drain/source area and perimeter for a contacted diffusion 0.29 um wide.
.subckt strongarm_boost clk inp inn outp outn vdd vss
* ---- bst = not clk: drives Cb's bottom plate and Mh's gate; skewed (NMOS 4.2 um against PMOS
* ---- 2 um, the double-tail's clock inverter) so that the boost follows clk's rise closely
XIc1 bst clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIc2 bst clk vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56
* boost capacitor, MIM 4 um square (about 32 fF, 40 fF at cap high): nb falls 0.28 to 0.47 V below
* vss at ss -40 C, 0.14 to 0.41 V at ff 105 C (1.07 to 0.50 V common mode; screen, 30 fF). Half as
* much (15 fF) gave 282 ps at 0.50 V at ss 105 C against 180 ps; twice as much (60 fF) 8 ps less,
* with a quarter more kickback (14.3 against 11.6 fC at 1.07 V at ss)
XCb nb bst sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* hold device, 1 um: returns nb to vss within the precharge; during the decision its gate is at 0,
* so it clamps nb at about minus its threshold (with 60 fF, nb reached -0.50 V at 0.50 V both at
* ss -40 C and at ff 105 C; screen)
XMh nb bst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed foot, minimum: a path from nb to vss once the boost's charge is spent, so that the decided
* state is held statically to the end of the period; it also trims the boost where it is least
* needed (with a 5 um long one the kick rose from 11.2 to 12.9 fC at 1.07 V at ss -40 C; screen)
XMf nb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail switch, 4 um: isolates the pair's sources while clk is low (no current through the
* precharge); on, it carries nb's drop to cs (1.5 um: 7 ps slower at 0.50 V at ss -40 C; screen)
XMt cs clk nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, lvt, 10 um in 5 um fingers, as the double-tail's: its input capacitance and its
* 6.3 mV of pair Vt sigma (4.5 mV each at 1.5 um2)
XM1 p inp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 q inn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* latch NMOS, lvt 1 um: conducts as soon as p/q fall one lvt threshold; light on x/y (attempt 2's)
XM3 x y p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 y x q vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch PMOS, 0.5 um: holds the losing side at vdd, light on x/y (attempt 2's)
XM5 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x/y precharge, 0.6 um, and p/q precharge, minimum: back to vdd within the half period at ss
XS1 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS3 p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 q clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters keep the srlatch's load off x/y. First: skewed high (P 3 um, N 0.42 um) so that
* it switches early in x's fall (attempt 2's)
XA1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second: as the library comparator's output inverters (N 3.6 um drives the srlatch input fast)
XA3 outn xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XA4 outn xb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XB3 outp yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XB4 outp yb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
.ends strongarm_boost

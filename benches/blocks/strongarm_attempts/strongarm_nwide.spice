* strongarm_nwide: StrongARM attempt 2 (docs/notes/strongarm-attempts.md), kept as a record; not
* the library's comparator. Same ports and behaviour as cells/strongarm.spice: clk low, both outputs
* precharged to vdd; clk high, for v(inp) > v(inn) outn falls and outp stays at vdd.
*
* A single-stage StrongARM (input pair, cross-coupled latch, precharge) with the lvt NMOS pair made
* as wide as the 30 fF input limit allows (attempt 1 had 9 um under the old 15 fF limit). At a
* 0.61 V common mode at ss the pair is in weak inversion (3.4 uA/um at Vgs 0.6 V; dc sweep at ss,
* 105 C, Vds 0.9 V, one 5 um finger), so its current scales with its width: about twice attempt
* 1's. At ff the same 20 um take 33.8 fF, over the limit (bench at ff). The pair must discharge
* p/q by a threshold and then x/y by a PMOS threshold before the latch regenerates; the wider pair
* brings its own drain capacitance to p/q, and x/y, the latch and the output stage do not scale.
* Bench: benches/blocks/strongarm_nwide.sp (bench strongarm_nwide). Figures in the comments marked
* 'sweep' are from the sizing sweep: the bench's timing part at ss, 20 mV at a 0.61 V common mode,
* time from clk at 50% to q at 50%, other devices as here unless said.
* Every device has its drain/source area and perimeter for a contacted diffusion 0.29 um wide.
.subckt strongarm_nwide clk inp inn outp outn vdd vss
* tail, 12 um: cs stays within 17 mV of vss during the decision at 0.61 V at ss (the weak-inversion
* pair loses a factor e of current per 46 mV of source rise); wider adds to the clock's load
XMt cs clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* input pair, lvt, 20 um in 5 um fingers: 28.4 / 29.0 / 33.8 fF into inp at the worst bias at ss /
* tt / ff (sized at ss); over the 30 fF limit at ff, where a pair of about 17.5 um would keep to it
* and be slower at ss: kept at 20 um as the bound on what a wider pair gives. 3 um2 each: about
* 3.2 mV Vt sigma (4.5 mV at 1.5 um2 in the library comparator, scaled by area)
XM1 p inp cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 q inn cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* latch NMOS, lvt 1 um: turns on as soon as p/q fall one lvt threshold below vdd; wider adds
* capacitance to x/y and p/q (sweep, first sizing with a 1 um latch PMOS and a 2/0.5 um first
* inverter: 1, 2 and 4 um gave 430, 448 and 495 ps)
XM3 x y p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 y x q vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch PMOS, 0.5 um: light x/y; it only holds the losing side at vdd (sweep, first sizing with a
* 2 um latch NMOS: 0.5, 1 and 2 um gave 437, 448 and 468 ps)
XM5 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x/y precharge, 0.6 um: back to vdd within the half period at ss
XS1 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* p/q precharge, minimum: without it p/q stay low after a decision and the outputs are not
* precharged at 0.84 and 1.07 V (sweep: 341 ps at 0.61 V, but no decision found at 1.07 V)
XS3 p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 q clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters keep the srlatch's load off x/y. First: skewed high (P 3 um, N 0.42 um) so that
* it switches early in x's fall (sweep: P 3, 1.5 and 1 um gave 403, 421 and 445 ps)
XA1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second: as the library comparator's output inverters (N 3.6 um drives the srlatch input fast)
XA3 outn xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XA4 outn xb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XB3 outp yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XB4 outp yb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
.ends strongarm_nwide

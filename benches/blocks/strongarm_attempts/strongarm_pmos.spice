* strongarm_pmos: StrongARM attempt 3 (docs/notes/strongarm-attempts.md), kept as a record; not
* the library's comparator. Same ports and behaviour as cells/strongarm.spice: clk low, both outputs
* precharged to vdd; clk high, for v(inp) > v(inn) outn falls and outp stays at vdd.
*
* A single-stage StrongARM turned over: lvt PMOS input pair from a PMOS tail, cross-coupled latch,
* and reset devices that hold the inner nodes at 0 while clk is low. At a 0.61 V common mode at ss
* the PMOS pair has 1.1 V of gate drive (strong inversion, 33 to 42 uA/um at 1.0 to 1.1 V); its
* worst case moves to 1.07 V, where it has 0.64 V less the tail's drop (7.4 uA/um at 0.6 V and
* 12 uA/um at 0.7 V, at L = 0.35 um, the lvt PMOS's least length, against 3.4 uA/um for the lvt
* NMOS at 0.6 V; dc sweep at ss, 105 C, |Vds| 0.9 V, one 5 um finger). For inp > inn the pair
* device on inn conducts more, pb and then xb rise first, and outn = not(xb) falls: one inverter.
* Bench: benches/blocks/strongarm_pmos.sp (bench strongarm_pmos). Figures in the comments marked
* 'sweep' are from the sizing sweep: the bench's timing part at ss, 20 mV, time from clk at 50% to
* q at 50%, with a 9 um pair and other devices as here unless said.
* Every device has its drain/source area and perimeter for a contacted diffusion 0.29 um wide.
.subckt strongarm_pmos clk inp inn outp outn vdd vss
* ---- clkb turns the tail on and the resets off: skewed (NMOS 4.2 um against PMOS 2 um) to fall
* ---- about 30 ps after clk rises at ss
XIc1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIc2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56
* tail, 24 um: cs stays within 22 mV of vdd during the decision at 1.07 V at ss, where the pair runs
* near threshold (sweep: 36 um changed the time at 1.07 V by under 1 ps, energy 349 to 398 fJ)
XMt cs clkb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* input pair, lvt PMOS at its least length 0.35 um, 10 um in 5 um fingers: 28.5 / 28.9 / 29.3 fF
* into inp at the worst bias at ss / tt / ff, under 30 fF (sweep: 11 um, 31.2 fF at ss)
XM1 pa inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 pb inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* latch PMOS, 2 um at 0.15 um (standard Vt): carries the pair's current into xa/xb once pa/pb rise
* a threshold (sweep: an lvt PMOS at 0.35 um gave 403 / 495 ps at 0.61 / 1.07 V against 384 / 492;
* 4 um gave 354 / 509 ps: faster at 0.61 V, slower at 1.07 V, the worse common mode)
XM3 xa xb pa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 xb xa pb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch NMOS, lvt 1 um: engages early in the rise of xa/xb (sweep with a 4 um latch PMOS: 1 and 2 um
* gave 509 and 529 ps at 1.07 V)
XM5 xa xb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 xb xa vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets, minimum: xa, xb, pa, pb to 0 while clk is low
XR1 xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 pa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 pb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output inverters, as the library comparator's: outn = not(xb), outp = not(xa)
XOn1 outn xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XOn2 outn xb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XOp1 outp xa vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XOp2 outp xa vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
.ends strongarm_pmos

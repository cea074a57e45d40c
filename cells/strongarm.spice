* strongarm: the slicer's clocked comparator.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt strongarm clk inp inn outp outn vdd vss
* ---- clkb switches the latch's supply on: skewed (NMOS 4.2 um against PMOS 2 um) so that it falls
* ---- about 15 ps after clk rises; the PMOS recharges it within the precharge
XIc1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIc2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56
* ---- stage 1: integrator
* tail, 2.2 um: at a 0.61 V common mode (60 uA) it drops a few mV, where the pair in weak inversion
* loses a factor e per 46 mV of source rise; at 1.07 V it saturates and slows the collapse of fn/fp
XMt cs clk vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* input pair, lvt: W = 10 um at minimum length is the most that keeps the input under 15 fF in the
* decided state (channel on, drain at 0); 1.5 um2 gives 4.5 mV Vt sigma each, 6.3 mV for the pair;
* 5 um fingers (narrow fingers lose current at 0.6 V)
XM1 fn inp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 fp inn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* fn/fp precharge: 0.6 um recharges fn, fp (and cs through the pair) within the half period at ss
* (outputs within 2 mV of vdd before the next edge); smaller keeps fn/fp light
XS1 fn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS2 fp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ---- stage 2: latch
* supply switch on clkb: 32 um keeps ts near vdd under the hold current
XMt2 ts clkb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* cross-coupled PMOS: the regenerating pull-up; 16 um, wide against its own Vt mismatch (its current
* imbalance is set against the hold devices' conductance)
XMa la lb ts vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMb lb la ts vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* cross-coupled NMOS: 2 um pulls the losing side down while la/lb linger near 1 V after a small
* fn - fp, before the losing output reaches the srlatch's reset assist (0.5 um let it: slow and
* never-rising code-62 decisions, docs/notes/loop-never-rising.md); +9 fJ a decision
XMc la lb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd lb la vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold/release devices, gates on fn/fp: 3.5 um holds la/lb low against the latch while fn/fp are
* high; weaker ones release earlier (faster at 0.61 V) but let the latch's mismatch through
XMra la fn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMrb lb fp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ---- output inverters: NMOS 3.6 um pulls the srlatch input (10 fF, 2 fF of wire) down fast;
* ---- PMOS 2.2 um restores it within the precharge and keeps the losing output near vdd
XOn1 outn la vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XOn2 outn la vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XOp1 outp lb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XOp2 outp lb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
.ends strongarm

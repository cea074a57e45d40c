* strongarm: the slicer's clocked comparator.
* clk low: both outputs precharged to vdd. clk high: for v(inp) > v(inn) outn falls to 0 and outp
* stays at vdd, and the other way round; the outputs hold until clk falls. In the slicer inp = din
* (the DQ input, shared by eight slicers) and inn = th (the threshold DAC's output).
* Budget (architecture, R8, L3, M2): over an input common mode of 0.61 to 1.07 V, a 20 mV input
* resolves through the srlatch in at most 270 ps at ss (clk 50% rising to q at 50%); offset sigma at
* most 8 mV; input capacitance at most 30 fF. Measured (strongarm bench at ss): 279.9 ps at 0.61 V,
* 10 ps over (signoff/pending, slicer-tq); 14.2 fF of input. Two StrongARM attempts at 30 fF took
* 408.8 and 386.8 ps there (docs/notes/strongarm-attempts.md).
*
* Topology: a two-stage (double-tail) dynamic comparator with an nfet_01v8_lvt input pair, the
* block keeping the StrongARM's name, ports and behaviour. At a 0.61 V common mode at ss the lvt
* pair carries about 3.5 uA/um; a single-stage StrongARM, whose input pair must also discharge its
* latch and load, needed 410 to 530 ps there with a pair that keeps to 15 fF
* (docs/notes/strongarm-low-common-mode.md). Here the pair only discharges its own drain nodes fn
* and fp (stage 1, an integrator), and a latch with its own supply (stage 2, la and lb) regenerates.
* - Stage 2: la and lb are held at 0 by Mra/Mrb while fn/fp are high; once clkb switches the latch's
*   supply on, the side whose fn falls first is released first and rises, and the cross-coupled
*   pair regenerates. For inp > inn: fn falls first, la rises, outn = not(la) falls.
* - The latch's PMOS pull against the hold devices from the start of the evaluation; their mismatch
*   biases the latch before the input is sensed (most at 1.07 V, where fn and fp fall within
*   30 ps, and at 0.61 V at ss). The hold devices are strong (3.5 um) and the latch wide (16 um)
*   so that this bias stays small against the input's effect: the price is the current while la
*   and lb are held (909 fJ per decision at 0.61 V at tt, against 383 fJ with the first sizing:
*   0.9 um hold devices, 5.2 um latch; docs/notes/strongarm-high-cm-offset.md).
* - Output inverters give the precharged-high outputs and drive the srlatch.
* Every device has its drain/source area and perimeter for a contacted diffusion 0.29 um wide
* (nf = 2 or 4: shared drain stripes inside).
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
* cross-coupled NMOS: small, so la/lb carry little capacitance; completes the losing side's fall
XMc la lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd lb la vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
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

* calsw: the slicers' input switch. Series gate pad -> din, on while cal is low (cal_b high);
* shunt gate vref -> din, on while cal is high (slicer offset calibration, inputs on VREF).
* Budget: series gate at most 100 ohm at ss over pad levels 0.45 to 1.26 V; din carries eight
* slicer inputs (about 8 x 15 fF) and 30 fF of wire: bandwidth well above 600 MHz and little
* capacitance of its own at the pad. cal and cal_b are core logic levels (0 / vdd).
* Both gates are native NMOS (nfet_03v3_nvt, threshold near 0 V): with its gate at vdd a native
* device conducts evenly over the whole pad swing, where a 1.8 V NMOS dies above about 1 V and
* a PMOS (well on vdd, as the cell has no vddq) below about 0.8 V at ss. By the conductances of
* the switches bench, a transmission gate of lvt devices would need about 300 fF of gate for the
* same worst-case resistance, against 85 fF here (docs/notes/calsw-series-gate.md).
* Off, each gate sits at 0 V with both terminals at 0.45 V or more.
* Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C):
*   series gate, worst over pad levels 0.45 to 1.26 V (at 1.26 V): ss 84, tt 55, ff 34 ohm;
*   bandwidth into 150 fF, worst level: ss 9.6, tt 14.7, ff 24 GHz; its own capacitance at the
*   pad at 600 MHz, 0.85 V, din held: 53 fF on, 26 fF off (ss); 272 fF with din's 150 fF load.
*   shunt gate at 0.58 / 0.82 VDDQ: ss 536 / 745 ohm; off, 0.04 nA out of vref (ss).
*   series gate off with the pad at 0.45 V and din at 0.82 VDDQ: 340 nA at ss (0.25 mV across
*   the shunt in calibration).
.subckt calsw pad vref cal cal_b din vdd vss
* series gate: 56 um, 4 fingers of 14 um at the shortest length (0.5 um): about 85 ohm at ss
* at the pad's top level, where the body effect is worst (15% under the budget, for mismatch and
* wiring). The pad is on the two inner drain strips (the smaller side): ad = 2 x 14 x 0.29,
* pd = 2 x 2 x (14 + 0.29); din on the other three.
XMS pad cal_b din vss sky130_fd_pr__nfet_03v3_nvt w=56 l=0.5 nf=4
+ ad=8.12 as=12.18 pd=57.16 ps=85.74
* shunt gate: 10 um (5 um fingers) at 0.7 um: about 0.55 to 0.75 kohm from vref (0.58 to 0.82
* VDDQ) to din at ss, so the slicers' kickback on din recovers within about 0.1 ns in calibration.
* 0.7 um, not 0.5: off, with din as low as 0.45 V, a 10 um native at 0.5 um leaks 52 nA out of
* vref at ss (about 3 mV on vref's 56 kohm); at 0.7 um, 0.03 nA. It loads din only, never the pad.
XMH din cal vref vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends calsw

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
* Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C; tt and
* ss with the 80 um shunt, ff from the 10 um shunt's run, which the series figures do not depend on):
*   series gate, worst over pad levels 0.45 to 1.26 V (at 1.26 V): ss 84, tt 55, ff 34 ohm;
*   bandwidth into 150 fF, worst level: ss 8.4, tt 13.0 GHz (9.6, 14.7 with the 10 um shunt, whose
*   off capacitance on din was 27 fF less); its own capacitance at the pad at 600 MHz, 0.85 V, din
*   held: 53 fF on, 26 fF off (ss); 299 fF with din's 150 fF load (272 with the 10 um shunt);
*   the whole DQ front end at 600 MHz, 0.85 V: 647 fF at ss, 612 fF at tt (619, 586 before).
*   shunt gate at 0.58 / 0.70 / 0.82 VDDQ: ss 67 / 77 / 92 ohm, tt 46 / 54 / 65 ohm (M5; 536 / 620 /
*   745 ohm at ss with the 10 um shunt); off, 0.27 nA out of vref at ss (15 uV on its 56 kohm).
*   series gate off with the pad at 0.45 V and din at 0.82 VDDQ: 340 nA at ss (0.03 mV across
*   the shunt in calibration).
* Settling after cal rises (benches/blocks/settle.sp, cal_us: din and vref within 1/4 LSB):
*   1.50 us at tt, 1.84 us at ss (0.47, 0.51 us with the 10 um shunt; the row's limit is 16 us):
*   the wider shunt's channel charge lands on vref's decap.
.subckt calsw pad vref cal cal_b din vdd vss
* series gate: 56 um, 4 fingers of 14 um at the shortest length (0.5 um): about 85 ohm at ss
* at the pad's top level, where the body effect is worst (15% under the budget, for mismatch and
* wiring). The pad is on the two inner drain strips (the smaller side): ad = 2 x 14 x 0.29,
* pd = 2 x 2 x (14 + 0.29); din on the other three.
XMS pad cal_b din vss sky130_fd_pr__nfet_03v3_nvt w=56 l=0.5 nf=4
+ ad=8.12 as=12.18 pd=57.16 ps=85.74
* shunt gate: 80 um (8 fingers of 10 um) at 0.7 um: 67 to 92 ohm from vref (0.58 to 0.82 VDDQ)
* to din at ss (frontend bench), so that din hangs on about as low an impedance in calibration as in
* operation (84 ohm and the pad) and the slicers' kickback on din is the same in both (M5).
* 0.7 um, not 0.5: off, with din as low as 0.45 V, a 40 um native at 0.5 um leaks 236 nA out of
* vref at ss (13 mV on vref's 56 kohm; a sweep of the device alone, not kept); at 0.7 um, 80 um
* leak 0.27 nA (15 uV, frontend bench). Its price is din's
* load while off, about 25 fF of gate overlap and 15 fF of junction (din on the four inner drain
* strips, the smaller side: ad = 4 x 10 x 0.29, pd = 4 x 2 x (10 + 0.29)); it never loads the pad.
XMH din cal vref vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.7 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends calsw

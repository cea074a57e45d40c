* calsw: the slicers' input switch: series gate pad to din, shunt gate vref to din.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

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

* odt: on-die termination of one receiver pin to vddq, 48 ohm at tt (legs, their poly heads
* and the switch together), on while en_b is low. Untrimmed: it follows the res_high_po corners
* (325 ohm/sq, -15% to +14%) and temperature (the plan expects about 57 ohm at ss, 40 at ff).
* The enable switch sits on the vddq side, so its source stays at vddq (|vgs| = vddq with en_b
* at 0 V) and its drain capacitance is bypassed by its own channel while on. en_b is a core
* logic level (0 / vdd): at vdd the switch is off, its gate about 0.6 V above vddq.
* In the lane the vddq port is the ODT's own supply, so that its DC current can be left out.
* Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C),
* incremental resistance at 0.85 V (range over pad levels 0.45 to 1.26 V):
*   tt 48.0 (46.7 to 50.1), ss 55.6 (54.4 to 57.3), ff 41.0 (39.5 to 43.6) ohm;
*   capacitance at the pad, 600 MHz, 0.85 V: 46 fF on, 387 fF off (tt).
.subckt odt pad en_b vddq vss
* Enable switch: 1000 um, about 7 ohm at |vgs| = 1.2 V (15% of the 48 ohm): the legs keep the
* termination linear over the pad's swing. 80 fingers of 12.5 um; drains are the 40 shared
* inner strips, 0.29 um long: ad = 40 x 12.5 x 0.29, pd = 40 x 2 x (12.5 + 0.29).
XMEN x en_b vddq vddq sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=80
+ ad=145 as=149 pd=1023 ps=1049
* Legs: 8 x res_high_po 5.73 um wide (0.32 mA/um at the 14.6 mA of a low level, under the poly's
* current limit); each leg 325 ohm with its head (59 ohm) and body (261 ohm: 4.35 um long).
XR1 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR2 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR3 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR4 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR5 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR6 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR7 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XR8 x pad vss sky130_fd_pr__res_high_po w=5.73 l=4.35
.ends odt

* odt: on-die termination of one receiver pin to vddq, on while en_b is low.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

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

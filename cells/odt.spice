* odt: on-die termination of one receiver pin to vddq, on while en_b is low.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt odt pad en_b vddq vss
* Enable switch, two PMOS in parallel, gates on en_b, sources on vddq (|vgs| = vddq when on).
* Standard-vt 1600 um: its resistance falls with temperature (near-threshold drive), against the
* legs' rise, but it is weak at ss, -40 C with vddq at 1.14 V (design review T4).
* 128 fingers of 12.5 um; drains the 64 inner strips, 0.29 um long.
XMEN x en_b vddq vddq sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=128
+ ad=232 as=235.6 pd=1637 ps=1663
* Low-vt 800 um at its shortest length: carries the termination at ss, -40 C, 1.14 V, where the
* standard one is nearly off (about 6 ohm of switch there). 64 fingers of 12.5 um.
XMENL x en_b vddq vddq sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=64
+ ad=116 as=119.6 pd=818.6 ps=844.1
* Legs: 8 branches of 3 res_high_po in series, 5.73 um wide (0.32 mA/um at the 14.6 mA of a low
* level, under the poly's current limit), 0.85 um long: each about 59 ohm of head and 62 of body.
* Three short legs in series carry three heads a branch, and the heads (+-12.5% over the res
* corners, no temperature coefficient) spread less than the body (-15% to +14%, +514 ppm/K): the
* legs alone then span 1.35 times over the corners and temperatures, against 1.41 for one long leg,
* which leaves the switch room within 40 to 57 ohm.
XR1a x r1a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR1c r1b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR2a x r2a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR2b r2a r2b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR2c r2b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR3a x r3a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR3b r3a r3b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR3c r3b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR4a x r4a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR4b r4a r4b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR4c r4b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR5a x r5a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR5b r5a r5b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR5c r5b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR6a x r6a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR6b r6a r6b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR6c r6b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR7a x r7a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR7b r7a r7b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR7c r7b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR8a x r8a vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR8b r8a r8b vss sky130_fd_pr__res_high_po w=5.73 l=0.85
XR8c r8b pad vss sky130_fd_pr__res_high_po w=5.73 l=0.85
.ends odt

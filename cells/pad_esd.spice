* pad_esd: the bond pad of one receiver pin with its dual ESD diodes.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt pad_esd pad core vddq vss
* 6 stripes of 0.55 x 21.25 um: 70 um^2 (107 um^2 of junction in the model), 265 um of edge
XDDN vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=70 perim=261.6
* the same in the vddq n-well: the same edge as DDN for the same HBM current
XDUP pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=70 perim=261.6
* Pad metal: a 60 x 60 um met4+met5 pad (met4 to substrate 8.4 aF/um^2 and 37 aF/um:
* 30 fF + 9 fF) and a 10 x 40 um met4 strap to the diodes and the core (7 fF): 46 fF, estimated.
Cpad_metal pad vss 46f
* core is the pad through that strap: 4 squares of met4 at 0.047 ohm/sq, 0.2 ohm, estimated
* (the kit's metal resistors are not in the models that the project loads). No other resistor.
Rstrap_core pad core 0.2
.ends pad_esd

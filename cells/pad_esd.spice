* pad_esd: the bond pad of one receiver pin (DQ, DQS_t or DQS_c) with its dual ESD diodes.
* Budget: 250 fF at the pad in all (pad metal and diodes), at tt and the pad's mid level
* (0.85 V); no series resistor on DQ: core is the pad, joined through the pad's metal strap.
* Protection: sized for HBM 2 kV, 1.33 A peak: each diode has about 265 um of junction edge
* (about 5 mA/um at the HBM peak). The positive zap runs pad -> DUP -> vddq and on through
* the I/O ring's vddq-vss rail clamp, which is not part of this cell.
*   DDN: N+ in p-substrate, pad to vss (conducts when the pad falls below vss).
*   DUP: P+ in the n-well on vddq, pad to vddq (conducts when the pad rises above vddq).
* The kit's diode subcircuits take area (um^2) and perim (um); their capacitance moves with
* the pad level (both junctions are reverse biased between vss and vddq) and with the corner.
* Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C):
*   capacitance at 0.85 V: tt 250 fF, ss 283 fF, ff 217 fF; over 0.45 to 1.26 V: tt 250 to
*   257, ss 283 to 298, ff 217 to 221 fF (pad metal held at its estimate at every corner).
*   Drop at 1.33 A, as the kit's diode models give it: tt +1.05 / -0.97 V.
.subckt pad_esd pad core vddq vss
* 6 stripes of 0.84 x 21.25 um: 107 um^2, 265 um of edge, the HBM current spread along the edge
XDDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=107.1 perim=265.1
* 6 stripes of 0.84 x 21.25 um in the vddq n-well, the same edge as DDN for the same HBM current
XDUP pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=107.1 perim=265.1
* Pad metal: a 60 x 60 um met4+met5 pad (met4 to substrate 8.4 aF/um^2 and 37 aF/um:
* 30 fF + 9 fF) and a 10 x 40 um met4 strap to the diodes and the core (7 fF): 46 fF, estimated.
Cpad_metal pad vss 46f
* core is the pad through that strap: 4 squares of met4 at 0.047 ohm/sq, 0.2 ohm, estimated
* (the kit's metal resistors are not in the models that the project loads). No other resistor.
Rstrap_core pad core 0.2
.ends pad_esd

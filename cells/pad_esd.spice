* pad_esd: the bond pad of one receiver pin (DQ, DQS_t or DQS_c) with its dual ESD diodes.
* Budget: 250 fF at the pad in all (pad metal and diodes), at tt and the pad's mid level
* (0.85 V); no series resistor on DQ: core is the pad, joined through the pad's metal strap.
* Protection: sized for HBM 2 kV, 1.33 A peak: each diode has about 265 um of junction edge
* (about 5 mA/um at the HBM peak). The positive zap runs pad -> DUP -> vddq and on through
* the I/O ring's vddq-vss rail clamp, which is not part of this cell.
*   DDN: N+ in p-substrate, pad to vss (conducts when the pad falls below vss).
*   DUP: P+ in the n-well on vddq, pad to vddq (conducts when the pad rises above vddq).
* The diodes are the kit's ESD diodes (diode_pw2nd_05v5_esd, diode_pd2nw_05v5_esd): the junction
* models of the plain diodes with area x 1.54, and 1.11 ohm of series resistance in place of the
* plain diodes' rs, which at these sizes is a few picoohm and stalls every transient in which
* the pad moves (docs/notes/pad_esd-diode-rs.md). Each takes area (um^2) and perim (um); the
* capacitance moves with the pad level (both junctions are reverse biased between vss and vddq)
* and with the corner.
* Measured (benches/blocks/frontend.sp, signoff sim signoff/lane.toml frontend --corner C):
*   capacitance at 0.85 V: tt 251 fF, ss 284 fF, ff 218 fF; over 0.45 to 1.26 V: tt 251 to
*   258, ss 283 to 299, ff 218 to 222 fF (pad metal held at its estimate at every corner).
*   Drop at 1.33 A, as the kit's ESD diode models give it: tt +2.53 / -2.45 V.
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

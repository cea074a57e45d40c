* bgr: bandgap reference: vbg 1.2 V and two 10 uA bias outputs.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt bgr vdd vss vbg ibias_dac ibias_dqs

* ---- PMOS mirror on g, unit 5 uA. w=32 (4 fingers of 8), l=8: W/L 4 keeps the overdrive near
* 0.3 V, so the amplifier's tail (a unit) keeps saturation with its inputs at 0.87 V (ss, -40 C,
* vdd 1.71 V); the length gives output resistance (vbg's branch sits at 1.2 V, the core's at
* 0.8 V) and the area matching: M3's current against M2's carries the PTAT drop on R3 (about
* 0.44 V) into vbg, M1's against M2's moves dVbe. At w=16 l=4 vbg spread 10.8 mV sigma over the
* bgr bench's 20 samples at tt, at w=32 l=8 (every device on g) 8.1 mV (second review, S2;
* docs/notes/dac-mismatch-attempts.md)
XM1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
XM2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
XM3 vbg g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
* outputs: two units each (10 uA); drains at the consumer's NMOS diode, 0.6 to 0.9 V
XM4 ibias_dac g vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8
XM5 ibias_dqs g vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8

* ---- bipolar devices (the kit's vertical PNP, 0.68 um emitter; collector and base on vss).
* Q1 two devices at 2.5 uA each, under a tenth of the model's high-injection knee (ikf 33 uA),
* so dVbe stays near (kT/q) ln 24; Q2 48 devices (area ratio 24, common-centroid around Q1 in
* layout): ratio 24 rather than 8 gives dVbe 88 mV in place of 58 at tt, so the amplifier's
* offset reaches vbg times 6 in place of 8.5
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2
XQ2 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=48 mult=48
* Q3 as Q1 (two devices at 2.5 uA), so Vbe3 tracks Vbe1
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2

* ---- resistors: high-resistance poly (its temperature coefficient is modelled), 1 um wide for
* matching. R1 17.5 kOhm: dVbe (88 mV at tt) / 5 uA. R3 87 kOhm, R3/R1 = 5.0: sets vbg flat
* over temperature near 1.20 V (tuned on the bgr bench at tt, ss, ff and at -40 and 105 C)
XR1 b e2 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR3 vbg e3 vss sky130_fd_pr__res_high_po w=1 l=267.3

* ---- amplifier: holds a = b. A PMOS pair (inputs at Vbe, 0.6 to 0.87 V) on an NMOS mirror,
* then an NMOS (XMCS) whose current into the PMOS diode XMD sets g. XMCS has the mirror's size
* and current (2.5 uA), so its gate sits at the mirror's voltage at every corner and the stage
* has no systematic offset (an offset at the inputs reaches vbg times 1 + R3/R1 = 6).
* Feedback: b rising lowers o, XMCS's current and the mirror's current (negative through b,
* whose node resistance, R1 plus Q2, exceeds a's).
* tail: one unit (5 uA)
XMT t g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
* pair: low-threshold PMOS, w=128 l=4 (16 fingers) in weak inversion (headroom under the tail:
* at ss, -40 C the tail kept 0.12 V with w=64, the edge of saturation; the wider pair needs about
* 20 mV less). Gate area for offset: its offset reaches vbg about 6 to 9 times (w=32 l=2 gave
* 24.7 mV sigma on vbg with ratio 8; w=64 l=4 8.1 mV with the mirror above, w=128 l=4 6.6 mV,
* 0.55%). The standard-Vt PMOS, with half the lvt's threshold mismatch, leaves the tail 36 mV at
* tt; a pair of w=128 l=8 put about 8 pF on a and b and the loop rang
XMPa da a t vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16
XMPb o b t vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16
* NMOS mirror load, w=4 l=16: long and in strong inversion, so its own threshold mismatch reaches
* the inputs divided by the pair's larger transconductance (w=2 l=4 here gave vbg 13.5 mV sigma
* at tt, w=4 l=16 10.8 mV; bgr bench, --samples 20)
XMNa da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16
XMNb o da vss vss sky130_fd_pr__nfet_01v8 w=4 l=16
* second stage: same size and current as the load, into the half-unit diode at g
XMCS g o vss vss sky130_fd_pr__nfet_01v8 w=4 l=16
XMD g g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
* compensation: the dominant pole at o, 7.2 pF MIM (60 x 60 um; the pair's gate on a and b needs
* it). A 5% supply step in 10 ns moves vbg by at most 11.0 mV (10.4 / 11.0 / 10.9 mV at tt / ss /
* ff) and rings for about 5 us at tt; a 10% step down, 18.8 / 25.4 / 14.5 mV. Before the second
* review's S2 sizing (mirror w=16 l=4, pair w=64 l=4) the same steps gave 6.4 / 6.3 / 7.0 mV and
* 10.7 / 13.9 / 8.6 mV, settled within about 1 us at tt: the price of the matching (scratch
* transients, not a committed bench; twice the capacitor took the 5% step at tt to 8.4 mV and
* left ss and the 10% step as they were)
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* ---- start-up: senses the core's current, not a voltage. A quarter-unit copy (XMS4, 1.25 uA at
* tt) into an NMOS diode, mirrored by XMS2 against a weak pull-up (XMS1, 0.37 to 0.80 uA over ss,
* tt, ff at -40 and 105 C): while the copy is below the pull-up (the core under 30 to 70% of its
* current), s is high and XMS3 pulls g down; running, s sits at 0.04 to 0.07 V. (Sensing vbg
* instead left the core off at ss, -40 C: a few nA already lift vbg to one cold Vbe, above an
* NMOS threshold, with the amplifier's tail still off: docs/notes/bgr-startup-sense.md.)
XMS4 sn g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8
XMS5 sn sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMS2 s sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
* weak pull-up: l=20 keeps its current under the running core's copy
XMS1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
* kick: pulls g down, so the mirror conducts, until the core runs
XMS3 g s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends bgr

* bgr: the bandgap reference, vbg = 1.2 V for dacref's amplifier input (a gate, no load), and two
* 10 uA bias currents sourced from vdd into each consumer's diode-connected NMOS: ibias_dac into
* dacref, ibias_dqs into dqs_rx (design review, R11: one output a consumer).
*
* Structure: a PTAT core (an amplifier holds the emitter of Q1 and the top of R1 over Q2, 24
* times Q1's area, at one voltage, so R1 carries dVbe = (kT/q) ln 24 and every branch of the PMOS
* mirror carries I = dVbe / R1, 5 uA at tt); an output branch Q3 + R3 fed by a copy of I, so
* vbg = Vbe3 + (R3/R1) dVbe, a Vbe plus its PTAT complement (no divider: vbg is the node itself);
* two outputs of two mirror units each (10 uA at tt); a start-up circuit.
* What sets the figures:
*   vbg: the ratio R3/R1 (one resistor type, so the sheet resistance and its temperature
*     coefficient cancel) and the kit's pnp_05v5 model, whose Vbe plus PTAT sum is flat at about
*     1.20 V. The kit's combined library moves the device's saturation current with the
*     p-diffusion sheet (x0.86 at ss, x1.19 at ff), less than its per-corner files (x0.76,
*     x1.28): those would add about +4 mV (ss) and -1.5 mV (ff) to vbg, estimated from the
*     model's equations, not simulated (docs/notes/bgr-pnp-corners.md).
*   ibias_dac, ibias_dqs: PTAT over a poly resistor, 2 dVbe / R1. The resistor's corner spread
*     (high at ss, low at ff) runs the same way as the corners' temperatures (105 C at ss, -40 C
*     at ff), which move the PTAT term the same way: at tt 10.0 uA, ss 10.8, ff 9.2 (bgr bench).
*     At fixed process the currents follow temperature (PTAT over R): about 7 uA at ss, -40 C
*     and 14 uA at ff, 105 C, which the consumers see.
* Supply current 44.2 uA at tt (20 uA of it the two outputs), 80 uW.
* Mismatch: the amplifier's input offset reaches vbg times 1 + R3/R1 = 6, the mirror's current
* ratios through the PTAT drop on R3; with the kit's mismatch models vbg spreads 6.8 mV sigma
* (0.57%), -1.29 to +1.05%, at tt over 20 fixed-seed samples (bgr bench, --samples 20; 10.8 mV,
* 0.9%, before the mirror and pair were enlarged for the second review's S2): untrimmed, it does
* not hold +-1% in every sample (docs/notes/bgr-mismatch.md, docs/notes/dac-mismatch-attempts.md).
* Benches: benches/blocks/bgr.sp (levels, currents, supply), benches/blocks/bgr_ramp.sp (start-up
* on a supply ramp from 0 V, 10 us and 1 ms, design review R6).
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

* bgr: bandgap reference: vbg 1.2 V and two 10 uA bias outputs.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt bgr vdd vss vbg ibias_dac ibias_dqs

* ---- PMOS mirror on g, unit 5 uA. w=32 (4 fingers of 8), l=8: W/L 4 keeps the overdrive near
* 0.3 V, so the amplifier's tail (a unit) keeps saturation with its inputs at 0.88 V (ss, -40 C,
* vdd 1.71 V: Vsd 0.138 V against a Vdsat of 0.127 V, 0.150 V with M1 one unit); the length gives output resistance (vbg's branch sits at 1.2 V, the core's at
* 0.8 V) and the area matching: M3's current against M2's carries the PTAT drop on R3 (about
* 0.44 V) into vbg, M1's against M2's moves dVbe. At w=16 l=4 vbg spread 10.8 mV sigma over the
* bgr bench's 20 samples at tt, at w=32 l=8 (every device on g) 8.1 mV (second review, S2;
* docs/notes/dac-mismatch-attempts.md)
* M1 two units (10 uA into Q1): the density ratio Q1 : Q2 is 48, dVbe 109 mV at tt in place of
* 88, so R3/R1 falls from 5.0 to 4.1 and the pair's offset reaches vbg 4.4 times in place of 5.4
* (vbg 5.9 mV sigma over the bgr bench's 20 samples at tt, 6.8 with one unit); and Q1 nearer the
* knee adds its convex term to dVbe, which lifts vbg at 105 C against 27 C: at sf, 105 C
* -0.81% in place of -1.01% (docs/notes/bgr-vbg-hot.md)
XM1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8
XM2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
XM3 vbg g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4
* outputs: two units each (10 uA); drains at the consumer's NMOS diode, 0.6 to 0.9 V
XM4 ibias_dac g vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8
XM5 ibias_dqs g vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8

* ---- bipolar devices (the kit's vertical PNP, 0.68 um emitter; collector and base on vss).
* Q1 two devices at 5 uA each, about a seventh of the model's high-injection knee at 27 C (ikf
* 33 uA, falling to 24 uA at 105 C), so dVbe holds (kT/q) ln 48 and a convex part of about 6 mV
* at tt; Q2 48 devices (area ratio 24, common-centroid around Q1 in layout): the area ratio 24
* rather than 8 gave dVbe 88 mV in place of 58 at tt with M1 one unit
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2
XQ2 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=48 mult=48
* Q3 two devices at 2.5 uA each (M3 one unit)
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2

* ---- resistors: high-resistance poly (its temperature coefficient is modelled), 1 um wide for
* matching. R1 21.7 kOhm: dVbe (109 mV at tt) / 5 uA. R3 87 kOhm, R3/R1 = 4.1: vbg 1.2000 V at
* tt, as before M1 took two units (so the DAC's full scale stays), and within -0.81 to +0.61%
* over tt, ss, ff and the twelve crossed points (bgr bench; docs/notes/bgr-vbg-hot.md)
XR1 b e2 vss sky130_fd_pr__res_high_po w=1 l=65.73
XR3 vbg e3 vss sky130_fd_pr__res_high_po w=1 l=267.3

* ---- amplifier: holds a = b. A PMOS pair (inputs at Vbe, 0.6 to 0.87 V) on an NMOS mirror,
* then an NMOS (XMCS) whose current into the PMOS diode XMD sets g. XMCS has the mirror's size
* and current (2.5 uA), so its gate sits at the mirror's voltage at every corner and the stage
* has no systematic offset (an offset at the inputs reaches vbg 4.4 times: 1 mV at XMPb's gate
* moved vbg by 4.4 mV, scratch op at tt).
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
* compensation: the dominant pole at o, 10.4 pF MIM (72 x 72 um; the pair's gate on a and b needs
* it). A 5% supply step in 10 ns moves vbg by at most 11.1 mV (9.5 / 11.1 / 9.8 mV at tt / ss /
* ff) and settles within 0.5 mV in about 4.3 us at tt; a 10% step down, 18.8 / 25.7 / 16.5 mV.
* With M1 two units the 7.2 pF of before (60 x 60) gave 12.9 / 12.4 / 13.2 mV and 21.9 / 25.7 /
* 22.5 mV, with one unit 10.4 / 11.0 / 10.9 and 18.8 / 25.4 / 14.5 mV; before the second review's
* S2 sizing (mirror w=16 l=4, pair w=64 l=4) 6.4 / 6.3 / 7.0 and 10.7 / 13.9 / 8.6 mV, settled
* within about 1 us at tt: the price of the matching (scratch transients, not a committed bench:
* docs/notes/bgr-vbg-hot.md)
XCc o vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72

* ---- start-up: senses the core's current, not a voltage. A half-unit copy (XMS4, 2.5 uA at tt)
* into an NMOS diode, mirrored by XMS2 against a weak pull-up (XMS1, 0.37 to 0.80 uA over tt, ss,
* ff and the crossed points): while the copy is below the pull-up (the core under 10 to 47% of its
* current), s is high and XMS3 pulls g down; running, s sits at 0.02 to 0.06 V. A quarter-unit
* copy let go at up to 93% (ff, -40 C, res high: 0.85 uA against 0.80), so the core crept to its
* end value (38 to 46 us on the fast ramp) and the kick pulled g again above vdd 1.91 V there
* (docs/notes/bgr-startup-balance.md). (Sensing vbg instead left the core off at ss, -40 C: a few
* nA already lift vbg to one cold Vbe, above an NMOS threshold, with the amplifier's tail still
* off: docs/notes/bgr-startup-sense.md.)
XMS4 sn g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
XMS5 sn sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMS2 s sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
* weak pull-up: l=20 keeps its current under the running core's copy
XMS1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
* kick: pulls g down, so the mirror conducts, until the core runs
XMS3 g s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends bgr

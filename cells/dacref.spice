* dacref: the threshold DACs' rails vhi and vlo, riding on vref.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt dacref vbg ibias_dac vref vhi vlo vdd vss

* ---- amplifier cells (used only here). inp is the non-inverting input.
* N-input: lvt NMOS pair 80/8 at 2 uA each (weak to moderate inversion, so the tail fits under a
* 0.66 V input), lvt PMOS mirror load 16/16 (about 0.76 V of Vsg at 2 uA at tt; the standard-Vt PMOS
* needs about 1.2 V there, which left B1 no headroom, docs/notes/dacref-buffer-headroom.md), lvt
* PMOS output stage 24/4 against a 10 uA NMOS sink, sized so that its gate sits near the load
* diode's level at 10 uA, which nulls the systematic offset (dac bench at tt, no mismatch: each
* amplifier's inputs within 0.11 mV of each other).
* Offset under the kit's mismatch (second review, S2): with a pair of 40/4 at 0.5 uA and loads of
* 2/8 the four amplifiers' input offsets spread 1.0 to 1.5 mV sigma over the dac bench's 20
* samples at tt, the loads' share the larger in the NMOS-input cells (the kit's lvt PMOS has
* 10.9 mV um of threshold mismatch against 3.4 for the standard NMOS). A load's threshold
* mismatch reaches the input times gm_load / gm_pair, which falls as the load's length and the
* current grow: loads 16/16 at 2 uA, pairs 80/8, and four times the current give 0.29 to 0.55 mV
* sigma (AL's the largest; docs/notes/dac-mismatch-attempts.md). The larger devices' capacitance
* is met by four times the Miller capacitor, which keeps the unity-gain frequency (gm_pair / Cc,
* estimated from the currents, not simulated) near where it was:
* 7.2 pF (MIM 60 x 60 um) with about 10 kohm of poly in series against the right-half-plane zero;
* the step response is judged by the settle bench.
.subckt dacref_otan inp inn out nb vdd vss
XM1 d1 inn t vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM2 x inp t vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XM4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* tail 4 uA: 4/10 of the bias diode
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage: PMOS common source, NMOS sink 10 uA (equal to the bias diode)
XM6 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
XM7 out nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* compensation
XRz x cz vss sky130_fd_pr__res_high_po w=0.69 l=20
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends dacref_otan

* The same with a standard-Vt NMOS pair (its source sits lower under the same input, which keeps
* the pair saturated under a 1.2 V input at ss): B1 and AH.
.subckt dacref_otans inp inn out nb vdd vss
XM1 d1 inn t vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM2 x inp t vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XM4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* tail 4 uA: 4/10 of the bias diode
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage: PMOS common source, NMOS sink 10 uA (equal to the bias diode)
XM6 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
XM7 out nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* compensation
XRz x cz vss sky130_fd_pr__res_high_po w=0.69 l=20
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends dacref_otans

* P-input: lvt PMOS pair 120/8 at 2 uA each (body on its source; the standard-Vt PMOS, with half
* the threshold mismatch, left the tail 0.11 V at tt, in triode), NMOS mirror load 16/16, NMOS
* output stage 22/4 against a 10 uA PMOS source, sized as in the N-input cell; the same
* compensation. Its offset, 0.53 mV sigma at tt over the 20 samples, is the pair's mostly.
.subckt dacref_otap inp inn out pb vdd vss
XM1 d1 inn t t sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
XM2 x inp t t sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XM4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* tail 4 uA: 4/10 of the PMOS bias diode
XM5 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage: NMOS common source, PMOS source 10 uA
XM6 out x vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=2 ad=3.19 as=6.38 pd=23.16 ps=46.32
XM7 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRz x cz vss sky130_fd_pr__res_high_po w=0.69 l=20
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends dacref_otap

* ---- ratio resistors: one type, w = 2 um, one orientation. R1 = 4 x 670 um (426 kohm), R2h
* ---- 424.88 um (67.7 kohm), R2l 411.77 um (65.6 kohm): lengths solved with the kit's head
* ---- resistance (one head a device) so that R2h / R1 = 0.158708 and R2l / R1 = 0.153825.
* ---- Area sets the ratio's mismatch: R2 is 850 um2 (about 0.12% sigma), R1 5360 um2.
.subckt dacref_r1 a b vss
XR1 a m1 vss sky130_fd_pr__res_high_po w=2 l=670
XR2 m1 m2 vss sky130_fd_pr__res_high_po w=2 l=670
XR3 m2 m3 vss sky130_fd_pr__res_high_po w=2 l=670
XR4 m3 b vss sky130_fd_pr__res_high_po w=2 l=670
.ends dacref_r1

* ---- bias: the bandgap's 10 uA into a diode, long channel for accurate mirrors
XMB ibias_dac ibias_dac vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* PMOS bias for AL: 10 uA into a PMOS diode
XMBN pb ibias_dac vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- buffers
XB1 vbg vbg_b vbg_b ibias_dac vdd vss dacref_otans
XB2 vref vref_b vref_b ibias_dac vdd vss dacref_otan

* ---- AH: vhi = vref_b + (R2h / R1) vbg_b
XRH1p vbg_b ph vss dacref_r1
XRH2p ph vref_b vss sky130_fd_pr__res_high_po w=2 l=424.88
XRH1n vss nh vss dacref_r1
XRH2n nh vhi vss sky130_fd_pr__res_high_po w=2 l=424.88
XAH ph nh vhi ibias_dac vdd vss dacref_otans

* ---- AL: vlo = vref_b - (R2l / R1) vbg_b
XRL1p vss pl vss dacref_r1
XRL2p pl vref_b vss sky130_fd_pr__res_high_po w=2 l=411.77
XRL1n vbg_b nl vss dacref_r1
XRL2n nl vlo vss sky130_fd_pr__res_high_po w=2 l=411.77
XAL pl nl vlo pb vdd vss dacref_otap
.ends dacref

settle: how long a threshold stays wrong after the logic changes a code (second review, case S4)
* The training logic reads decisions after each change of a threshold code, of the vref code and
* of cal; this bench gives each change its worst-case settling time, so that the logic waits at
* least that long before it counts words (the rule in docs/review.md, case S4). Each case has its
* own instances; every change is at 1 us with 1 ns edges.
*   dac_us      rdac6 between dacref's rails on vref at code 34: the worst of 0 -> 63, 63 -> 0
*               (full scale) and 32 -> 16, 16 -> 24 (the first steps of a bisection); time until
*               out stays within 1/4 LSB (1.465 mV) of its final level
*   vref_dac_us vref code 34 -> 0 and 34 -> 63 with dacref and an rdac6 at code 62 riding on it:
*               time until the threshold (rdac6 out) stays within 1/4 LSB of its final level
*   cal_us      cal rises with the pad at VDDQ (no DRAM drive, ODT on): din, loaded by eight
*               comparators' inputs and 30 fF of wire, moves to vref through calsw's shunt and
*               kicks vref (12.7 pF, about 50 kohm); time until both din - vref_final and vref
*               stay within 1/4 LSB
* The final level of each case is its value at the end of the run (60 us, more than four times
* the longest settling seen); each measure starts as a sentinel (R12) and a case that finds
* nothing stops the run with an ngspice error naming it.
* Each dacref has a bandgap of its own, as in rx_lane (one bgr, one dacref on its ibias_dac): the
* dacref's bias diode takes the whole of one bandgap output (until commit 258dbfb three dacrefs
* shared one output, so each ran on a third of its bias: 2.35 uA at ss -40 C against 7.06).
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* ---- vref at code 34 (100010), static, for the DAC cases
V05 v05 0 {vdd}
V0x v0x 0 0
V01 v01 0 {vdd}
xvr0 vddq v05 v0x v0x v0x v01 v0x 0 vr0 vref
xbgr0 vdd 0 vbg0 ib0 ibq0 bgr
Rbd0 ibq0 0 60k
xdr0 vbg0 ib0 vr0 hi0 lo0 vdd 0 dacref

* case a: 0 -> 63
Va vaup 0 pwl(0 0 1u 0 1.001u {vdd})
xda vaup vaup vaup vaup vaup vaup hi0 lo0 oa vdd 0 rdac6
* case b: 63 -> 0
Vb vbdn 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xdb vbdn vbdn vbdn vbdn vbdn vbdn hi0 lo0 ob vdd 0 rdac6
* case c: 32 (100000) -> 16 (010000)
Vc5 c5 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vc4 c4 0 pwl(0 0 1u 0 1.001u {vdd})
xdc c5 c4 v0x v0x v0x v0x hi0 lo0 oc vdd 0 rdac6
* case d: 16 (010000) -> 24 (011000)
Vd3 d3 0 pwl(0 0 1u 0 1.001u {vdd})
xdd v0x v05 d3 v0x v0x v0x hi0 lo0 od vdd 0 rdac6

* ---- vref code steps under a threshold DAC at code 62 (111110)
* case e: vref 34 -> 0; case f: vref 34 -> 63
Ve5 e5 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Ve1 e1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xvre vddq e5 v0x v0x v0x e1 v0x 0 vre vref
xbgre vdd 0 vbge ibe ibqe bgr
Rbde ibqe 0 60k
xdre vbge ibe vre hie loe vdd 0 dacref
xde v05 v05 v05 v05 v05 v0x hie loe oe vdd 0 rdac6
Vf4 f4 0 pwl(0 0 1u 0 1.001u {vdd})
Vf3 f3 0 pwl(0 0 1u 0 1.001u {vdd})
Vf2 f2 0 pwl(0 0 1u 0 1.001u {vdd})
Vf0 f0 0 pwl(0 0 1u 0 1.001u {vdd})
xvrf vddq v05 f4 f3 f2 v01 f0 0 vrf vref
xbgrf vdd 0 vbgf ibf ibqf bgr
Rbdf ibqf 0 60k
xdrf vbgf ibf vrf hif lof vdd 0 dacref
xdf v05 v05 v05 v05 v05 v0x hif lof of vdd 0 rdac6

* ---- case g: calibration entry. The pad sits at VDDQ through the ODT (no DRAM drive).
xvrg vddq v05 v0x v0x v0x v01 v0x 0 vrg vref
xpad pad pad_c vddq 0 pad_esd
xodt pad_c 0 vddq 0 odt
Vcal cal 0 pwl(0 0 1u 0 1.001u {vdd})
Vcalb cal_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xcal pad_c vrg cal cal_b din vdd 0 calsw
Cw_din din 0 30f
* eight comparators' inputs on din (clock low: reset), thresholds on their own source
Vth th 0 {0.7075*vddq}
xs0 0 din th s0p s0n vdd 0 strongarm
xs1 0 din th s1p s1n vdd 0 strongarm
xs2 0 din th s2p s2n vdd 0 strongarm
xs3 0 din th s3p s3n vdd 0 strongarm
xs4 0 din th s4p s4n vdd 0 strongarm
xs5 0 din th s5p s5n vdd 0 strongarm
xs6 0 din th s6p s6n vdd 0 strongarm
xs7 0 din th s7p s7n vdd 0 strongarm

.control
tran 2n 60u 0 50n
let q = 1.465e-3
let n = length(time) - 1
let fa = v(oa)[n]
let fb = v(ob)[n]
let fc = v(oc)[n]
let fd = v(od)[n]
let fe = v(oe)[n]
let ff = v(of)[n]
let fg = v(vrg)[n]
* a settling time per case: the last time the error crosses 1/4 LSB, less the 1 us of the change
let ta = -1
let tb = -1
let tc = -1
let td = -1
let te = -1
let tf = -1
let tg = -1
let tgv = -1
let err = abs(v(oa) - fa)
meas tran ta when err=q cross=last
let err = abs(v(ob) - fb)
meas tran tb when err=q cross=last
let err = abs(v(oc) - fc)
meas tran tc when err=q cross=last
let err = abs(v(od) - fd)
meas tran td when err=q cross=last
let err = abs(v(oe) - fe)
meas tran te when err=q cross=last
let err = abs(v(of) - ff)
meas tran tf when err=q cross=last
let err = abs(v(din) - fg)
meas tran tg when err=q cross=last
let err = abs(v(vrg) - fg)
meas tran tgv when err=q cross=last
if ta < 0
  let fail = settle_no_time_case_a
end
if tb < 0
  let fail = settle_no_time_case_b
end
if tc < 0
  let fail = settle_no_time_case_c
end
if td < 0
  let fail = settle_no_time_case_d
end
if te < 0
  let fail = settle_no_time_case_e
end
if tf < 0
  let fail = settle_no_time_case_f
end
if tg < 0
  let fail = settle_no_time_case_g_din
end
if tgv < 0
  let fail = settle_no_time_case_g_vref
end
* the worst case of each group
let tdac = ta
if tb > tdac
  let tdac = tb
end
if tc > tdac
  let tdac = tc
end
if td > tdac
  let tdac = td
end
let tvd = te
if tf > tvd
  let tvd = tf
end
let tcal = tg
if tgv > tcal
  let tcal = tgv
end
let dac_us = (tdac - 1u)*1e6
let vref_dac_us = (tvd - 1u)*1e6
let cal_us = (tcal - 1u)*1e6
let dac_fs_up_us = (ta - 1u)*1e6
let dac_fs_dn_us = (tb - 1u)*1e6
let dac_32_16_us = (tc - 1u)*1e6
let dac_16_24_us = (td - 1u)*1e6
print dac_fs_up_us dac_fs_dn_us dac_32_16_us dac_16_24_us
print dac_us vref_dac_us cal_us
.endc
.end

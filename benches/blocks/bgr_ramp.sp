bgr_ramp: start-up of the bandgap on a supply ramp from 0 V (design review, R6)
* Two copies of bgr, each loaded as in the lane (each output into a diode-connected NMOS like its
* consumer's, vbg on 20 fF of gate and wire), on their own supplies:
*   Vdd  ramps from 0 V to the corner's vdd in 10 us (a fast ramp)
*   Vdds ramps from 0 V to the corner's vdd in 1 ms (a slow ramp: the start-up must not release
*        the core before it sustains itself while the supply creeps up)
* One transient of 1.1 ms, at most 50 ns a step.
* "Started": at the end, vbg within 5% of 1.2 V and both currents within 5 to 20 uA (the corner
* and temperature move them between 7 and 14.3 uA). The times are each waveform's last exit from
* its band around its own end value (vbg 1%, the currents 10%), from the start of the ramp.
* Figures:
*   vbg_us, ibias_dac_us, ibias_dqs_us   the fast ramp's times
*   start_us      the latest of the three, or 1000 if the fast copy never started (over any bound)
*   start_slow_us the same for the slow ramp (its supply is final at 1000 us), or 2000
*   started, started_slow   1 or 0
*   vbg_end_v, ibias_end_ua the fast copy's vbg and ibias_dqs at the end
Vdd vdd 0 PWL(0 0 10u {vdd})
Xbgr vdd 0 vbg idac idqs bgr
Vmdac idac ldac 0
Vmdqs idqs ldqs 0
XLdac ldac ldac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XLdqs ldqs ldqs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Cvbg vbg 0 20f
Vdds vdds 0 PWL(0 0 1m {vdd})
Xbgrs vdds 0 vbgs idacs idqss bgr
Vmdacs idacs ldacs 0
Vmdqss idqss ldqss 0
XLdacs ldacs ldacs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XLdqss ldqss ldqss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Cvbgs vbgs 0 20f
.save v(vbg) v(vbgs) i(vmdac) i(vmdqs) i(vmdacs) i(vmdqss)
.control
tran 20n 1.1m 0 50n
let n = length(time) - 1
* ---- fast ramp
let vbg_end_v = v(vbg)[n]
let ia = i(vmdac)[n]
let iq = i(vmdqs)[n]
let ibias_end_ua = iq*1e6
let vbg_us = vecmax((abs(v(vbg)/vbg_end_v - 1) gt 0.01)*time)*1e6
let ibias_dac_us = vecmax((abs(i(vmdac)/ia - 1) gt 0.1)*time)*1e6
let ibias_dqs_us = vecmax((abs(i(vmdqs)/iq - 1) gt 0.1)*time)*1e6
let started = (abs(vbg_end_v - 1.2) lt 0.06) and (ia gt 5u) and (ia lt 20u) and (iq gt 5u) and (iq lt 20u)
let start_us = max(vbg_us, max(ibias_dac_us, ibias_dqs_us))
if started < 0.5
  echo "bgr_ramp: the fast-ramp copy did not start"
  let start_us = 1000
end
* ---- slow ramp
let vs_end = v(vbgs)[n]
let ias = i(vmdacs)[n]
let iqs = i(vmdqss)[n]
let vbgs_us = vecmax((abs(v(vbgs)/vs_end - 1) gt 0.01)*time)*1e6
let idacs_us = vecmax((abs(i(vmdacs)/ias - 1) gt 0.1)*time)*1e6
let idqss_us = vecmax((abs(i(vmdqss)/iqs - 1) gt 0.1)*time)*1e6
let started_slow = (abs(vs_end - 1.2) lt 0.06) and (ias gt 5u) and (ias lt 20u) and (iqs gt 5u) and (iqs lt 20u)
let start_slow_us = max(vbgs_us, max(idacs_us, idqss_us))
if started_slow < 0.5
  echo "bgr_ramp: the slow-ramp copy did not start"
  let start_slow_us = 2000
end
print vbg_us ibias_dac_us ibias_dqs_us start_us started vbg_end_v ibias_end_ua
print start_slow_us started_slow
.endc
.end

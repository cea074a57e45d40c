bgr: vbg, the two bias currents and the supply current at the corner
* Each output is sourced into a diode-connected NMOS like its consumer's (dqs_rx's bias diode,
* nfet 2/1; dacref's is taken the same), through a 0 V source that reads the current
* (design review, R11). vbg feeds a gate only: no load.
* Figures:
*   vbg_v, vbg_err_pct        vbg, and its error against 1.2 V
*   ibias_dac_ua, ibias_dqs_ua each output's current; ibias_min_ua, ibias_max_ua the lower, higher
*   idd_ua, power_uw          supply current (the two outputs included) and power
*   vbg_line_mv               vbg's largest less smallest over vdd within +-5% of the corner's
*   ibias_line_pct            the same for ibias_dqs, in % of its value at the corner's vdd
*                             (the sweep's middle point)
Vdd vdd 0 {vdd}
Xbgr vdd 0 vbg idac idqs bgr
Vmdac idac ldac 0
Vmdqs idqs ldqs 0
XLdac ldac ldac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XLdqs ldqs ldqs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
op
let vbg_v = v(vbg)
let vbg_err_pct = 100*(v(vbg) - 1.2)/1.2
let ibias_dac_ua = i(vmdac)*1e6
let ibias_dqs_ua = i(vmdqs)*1e6
let ibias_min_ua = min(ibias_dac_ua, ibias_dqs_ua)
let ibias_max_ua = max(ibias_dac_ua, ibias_dqs_ua)
let idd_ua = -i(vdd)*1e6
let power_uw = idd_ua*v(vdd)
print vbg_v vbg_err_pct ibias_dac_ua ibias_dqs_ua ibias_min_ua ibias_max_ua idd_ua power_uw
* ---- vdd within +-5%
let vl = 0.95*v(vdd)
let vh = 1.05*v(vdd)
let vs = 0.01*v(vdd)
dc vdd $&vl $&vh $&vs
let vbg_line_mv = (vecmax(v(vbg)) - vecmin(v(vbg)))*1000
let ibias_line_pct = 100*(vecmax(i(vmdqs)) - vecmin(i(vmdqs)))/i(vmdqs)[5]
print vbg_line_mv ibias_line_pct
.endc
.end

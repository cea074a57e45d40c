dac: the threshold DAC over its 64 codes, on the lane's references (rows dac_range, dac_step)
* bgr, vref, dacref and the eight rdac6 ladders wired as in cells/rx_lane.spice (vhi and vlo shared
* by the eight ladders, with the lane's wire loads). Ladder 0 is swept over its 64 codes and
* ladders 1 to 7 follow it (mode 1, "all"): the eight ladders' current from vhi then changes
* together (up to 2.8 uA), the worse load for dacref. With mode 0 ("one") they sit at code 32;
* at tt that gave a smaller largest step and DNL (5.857 mV, 0.38%, against 5.899 mV, 0.83% with
* "all", dacref before its output devices were resized; docs/notes/dacref-dc-sweep.md), so the
* rows' run uses "all" alone.
* vref at its reset code 34: all 64 codes, each an operating point: one dc sweep of a code
* source 0..63, bench sources (B) turning it into the six code bits at 0 / vdd. vref at its lowest
* and highest codes (0, 63): codes 0, 31, 32 and 63 only (two short dc sweeps), for the reach
* and the centring where dacref's outputs are nearest the supplies.
* Before each code is read its value is a sentinel; a code that has no point, or whose point is
* not that code, stops the run with an ngspice error naming the case and the code (design review,
* R12).
* Figures (each the worst over the cases):
*   range_mv        min(vref - v(code 0), v(code 63) - vref)              (row dac_range, min 180)
*   step_mv         largest adjacent step, vref code 34                   (row dac_step, max 6)
*   step_min_mv     smallest adjacent step, vref code 34
*   lsb_mv          (v63 - v0) / 63, the end-point LSB, vref code 34
*   full_scale_mv   (v63 - v0) x 64 / 63: 64 end-point LSB (the case of largest |fs_err_pct|)
*   fs_err_pct      full_scale_mv against 64 x 5.86 mV x 1.2 / 1.2 (vbg nominal), signed, the
*                   case of largest magnitude
*   centring_mv     (v31 + v32) / 2 - vref, signed, the case of largest magnitude
*   dnl_pct         largest |step / lsb - 1| in % of the end-point LSB, vref code 34
*   i_dacref_ua     dacref's current from vdd (its own source), largest over the codes; the 10 uA
*                   of ibias_dac is the bandgap's and not in it
*   vbg_v           the bandgap voltage
* Per case: range_vrNN_mv, fs_err_vrNN_pct, centring_vrNN_mv, vref_vrNN_v; at code 34 also
* step_vr34_mv, dnl_vr34_pct.
* The sweep needs ngspice's gmin stepping at every code (about 2 s a code at tt; the note above).
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
* dacref's own supply, so that its current is read alone
Vvdd_r vdd_r 0 {vdd}

* ---- references, as in rx_lane
xbgr vdd 0 vbg ibias_dac ibias_dqs bgr
* ibias_dqs feeds the DQS receiver in the lane; here a diode-connected device sinks it
XMd ibias_dqs ibias_dqs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xvref vddq vr5 vr4 vr3 vr2 vr1 vr0 0 vref vref
xdacref vbg ibias_dac vref vhi vlo vdd_r 0 dacref
Cw_vref vref 0 20f
Cw_vhi vhi 0 40f
Cw_vlo vlo 0 40f
* vref code: bits from selector sources at 0 / 1 (altered in the loop), 34 (100010) to start
Vs5 s5 0 1
Vs4 s4 0 0
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 1
Vs0 s0 0 0
Bvr5 vr5 0 V = {vdd}*v(s5)
Bvr4 vr4 0 V = {vdd}*v(s4)
Bvr3 vr3 0 V = {vdd}*v(s3)
Bvr2 vr2 0 V = {vdd}*v(s2)
Bvr1 vr1 0 V = {vdd}*v(s1)
Bvr0 vr0 0 V = {vdd}*v(s0)

* ---- code of ladder 0, from the swept code source
Vcode code 0 0
Bc0 c0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
* ---- code of ladders 1 to 7: ladder 0's code (mode = 1, load all) or 32 (mode = 0, load one)
Vmode mode 0 1
Bk0 k0 0 V = v(mode) > 0.5 ? v(c0) : 0
Bk1 k1 0 V = v(mode) > 0.5 ? v(c1) : 0
Bk2 k2 0 V = v(mode) > 0.5 ? v(c2) : 0
Bk3 k3 0 V = v(mode) > 0.5 ? v(c3) : 0
Bk4 k4 0 V = v(mode) > 0.5 ? v(c4) : 0
Bk5 k5 0 V = v(mode) > 0.5 ? v(c5) : {vdd}

* ---- the eight ladders on vhi and vlo, each with its slicer's 4 fF of wire at the output
xd0 c5 c4 c3 c2 c1 c0 vhi vlo th0 vdd 0 rdac6
xd1 k5 k4 k3 k2 k1 k0 vhi vlo th1 vdd 0 rdac6
xd2 k5 k4 k3 k2 k1 k0 vhi vlo th2 vdd 0 rdac6
xd3 k5 k4 k3 k2 k1 k0 vhi vlo th3 vdd 0 rdac6
xd4 k5 k4 k3 k2 k1 k0 vhi vlo th4 vdd 0 rdac6
xd5 k5 k4 k3 k2 k1 k0 vhi vlo th5 vdd 0 rdac6
xd6 k5 k4 k3 k2 k1 k0 vhi vlo th6 vdd 0 rdac6
xd7 k5 k4 k3 k2 k1 k0 vhi vlo th7 vdd 0 rdac6
Cw_th0 th0 0 4f
Cw_th1 th1 0 4f
Cw_th2 th2 0 4f
Cw_th3 th3 0 4f
Cw_th4 th4 0 4f
Cw_th5 th5 0 4f
Cw_th6 th6 0 4f
Cw_th7 th7 0 4f

.control
* accumulators are variables (set), which a plot's destruction leaves alone
set range_mv = 1e9
set step_mv = -1e9
set step_min_mv = 1e9
set dnl_pct = -1
set fs_err_pct = 0
set full_scale_mv = 0
set centring_mv = 0
set i_dacref_ua = -1e9
set lsb_mv = -1
set vbg_v = -1
alter vmode dc = 1
* ---------------- vref code 34: all 64 codes
alter vs5 dc = 1
alter vs4 dc = 0
alter vs1 dc = 1
alter vs0 dc = 0
dc vcode 0 63 1
let npts = length(v(th0))
let vo = vector(64)
let k = 0
while k < 64
  * sentinel, replaced only by this code's own point
  let lvl = -1
  if k < npts
    if abs(v(code)[k] - k) < 0.01
      let lvl = v(th0)[k]
    end
  end
  if lvl < 0
    echo "dac: no operating point at vref code 34, code $&k"
    let fail = dac_no_point_vr34_code_$&k
  end
  let vo[k] = lvl
  let k = k + 1
end
let vr_v = v(vref)[0]
* vref must not move with the DAC code: its spread over the sweep is printed
let vref_var_uv = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))
let rng = 1000*min(vr_v - vo[0], vo[63] - vr_v)
let lsb = 1000*(vo[63] - vo[0])/63
let smax = -1e9
let smin = 1e9
let k = 1
while k < 64
  let st = 1000*(vo[k] - vo[k-1])
  if st > smax
    let smax = st
  end
  if st < smin
    let smin = st
  end
  let k = k + 1
end
let dnl = 100*max(smax/lsb - 1, 1 - smin/lsb)
let fs = lsb*64
let fse = 100*(fs/(64*5.86) - 1)
let cen = 1000*((vo[31] + vo[32])/2 - vr_v)
let idr = -1e6*vecmin(i(vvdd_r))
let vb = v(vbg)[0]
echo "vref_vr34_v = $&vr_v"
echo "vref_var_vr34_uv = $&vref_var_uv"
echo "range_vr34_mv = $&rng"
echo "step_vr34_mv = $&smax"
echo "fs_err_vr34_pct = $&fse"
echo "centring_vr34_mv = $&cen"
echo "dnl_vr34_pct = $&dnl"
set range_mv = $&rng
set step_mv = $&smax
set step_min_mv = $&smin
set dnl_pct = $&dnl
set fs_err_pct = $&fse
set full_scale_mv = $&fs
set centring_mv = $&cen
set i_dacref_ua = $&idr
set lsb_mv = $&lsb
set vbg_v = $&vb
destroy all
* ---------------- vref codes 0 and 63: codes 0, 31, 32, 63
foreach vr 00 63
  if $vr = 00
    alter vs5 dc = 0
    alter vs4 dc = 0
    alter vs3 dc = 0
    alter vs2 dc = 0
    alter vs1 dc = 0
    alter vs0 dc = 0
  end
  if $vr = 63
    alter vs5 dc = 1
    alter vs4 dc = 1
    alter vs3 dc = 1
    alter vs2 dc = 1
    alter vs1 dc = 1
    alter vs0 dc = 1
  end
  * sentinels, replaced only by each code's own point (variables: each dc makes a new plot)
  set v00 = -1
  set v63 = -1
  set v31 = -1
  set v32 = -1
  dc vcode 0 63 63
  if length(v(th0)) = 2
    if abs(v(code)[0]) < 0.01
      let x = v(th0)[0]
      set v00 = $&x
    end
    if abs(v(code)[1] - 63) < 0.01
      let x = v(th0)[1]
      set v63 = $&x
    end
  end
  let x = v(vref)[0]
  set vrv = $&x
  let x = -1e6*vecmin(i(vvdd_r))
  set i1 = $&x
  dc vcode 31 32 1
  if length(v(th0)) = 2
    if abs(v(code)[0] - 31) < 0.01
      let x = v(th0)[0]
      set v31 = $&x
    end
    if abs(v(code)[1] - 32) < 0.01
      let x = v(th0)[1]
      set v32 = $&x
    end
  end
  if $v00 < 0 | $v63 < 0 | $v31 < 0 | $v32 < 0
    echo "dac: no operating point at vref code $vr for code 0, 31, 32 or 63"
    let fail = dac_no_point_vr{$vr}
  end
  let vr_v = $vrv
  let v00 = $v00
  let v63 = $v63
  let v31 = $v31
  let v32 = $v32
  let i1 = $i1
  let rng = 1000*min(vr_v - v00, v63 - vr_v)
  let fs = 1000*(v63 - v00)*64/63
  let fse = 100*(fs/(64*5.86) - 1)
  let cen = 1000*((v31 + v32)/2 - vr_v)
  let idr = max(i1, -1e6*vecmin(i(vvdd_r)))
  echo "vref_vr{$vr}_v = $&vr_v"
  echo "range_vr{$vr}_mv = $&rng"
  echo "fs_err_vr{$vr}_pct = $&fse"
  echo "centring_vr{$vr}_mv = $&cen"
  if rng < $range_mv
    set range_mv = $&rng
  end
  if abs(fse) > abs($fs_err_pct)
    set fs_err_pct = $&fse
    set full_scale_mv = $&fs
  end
  if abs(cen) > abs($centring_mv)
    set centring_mv = $&cen
  end
  if idr > $i_dacref_ua
    set i_dacref_ua = $&idr
  end
  destroy all
end
echo "range_mv = $range_mv"
echo "step_mv = $step_mv"
echo "step_min_mv = $step_min_mv"
echo "lsb_mv = $lsb_mv"
echo "full_scale_mv = $full_scale_mv"
echo "fs_err_pct = $fs_err_pct"
echo "centring_mv = $centring_mv"
echo "dnl_pct = $dnl_pct"
echo "i_dacref_ua = $i_dacref_ua"
echo "vbg_v = $vbg_v"
.endc
.end

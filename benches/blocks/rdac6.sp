rdac6: transfer of the threshold DAC over all 64 codes, with ideal vhi and vlo
* vhi = vref + 32.5 LSB and vlo = vref - 31.5 LSB, LSB 5.86 mV (dacref's nominal outputs), at
* vref = 0.70, 0.84 and 0.98 V (vrefNNN). Each code is one operating point (a two-point dc sweep of an unconnected source).
* Figures:
*   range_mv        min over vref of min(vref - v(code 0), v(code 63) - vref)
*   step_mv         largest adjacent step over all codes and vref; step_min_mv the smallest
*   dnl_pct         largest |step / (full scale / 63) - 1| in % of an LSB (end-point LSB)
*   fs_err_pct      (v(63) - v(0)) against 63 nominal LSB, worst, in %
*   i_vhi_ua        largest current the ladder draws from vhi over the codes (i_vlo_ua: into vlo)
*   settle_us       vref = 0.84 V, code 31 to 32 (every bit switches): time from the code change
*                   until out stays within 0.1 LSB of its final value
*   per vref: range_vrefNNN_mv, step_vrefNNN_mv, dnl_vrefNNN_pct
* A measure that finds nothing (sentinel left) fails the figures (1e6, or -1e6 for range_mv) and a
* line names the code and vref.
.param vref=0.84 lsb=5.86e-3 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 step=0 tstep=0.1u
Vdd vdd 0 {vdd}
Vhi vhi 0 {vref + 32.5*lsb}
Vlo vlo 0 {vref - 31.5*lsb}
* code bits; with step = 1 the code goes from 31 to 32 at tstep (settling run), 1 ns edges
B5 c5 0 V = vdd*(b5 + step*(min(max((time-tstep)/1n, 0), 1) - b5))
B4 c4 0 V = vdd*(b4 - step*b4*min(max((time-tstep)/1n, 0), 1))
B3 c3 0 V = vdd*(b3 - step*b3*min(max((time-tstep)/1n, 0), 1))
B2 c2 0 V = vdd*(b2 - step*b2*min(max((time-tstep)/1n, 0), 1))
B1 c1 0 V = vdd*(b1 - step*b1*min(max((time-tstep)/1n, 0), 1))
B0 c0 0 V = vdd*(b0 - step*b0*min(max((time-tstep)/1n, 0), 1))
Vsweep dummy 0 0
Rdummy dummy 0 1k
xdac c5 c4 c3 c2 c1 c0 vhi vlo out vdd 0 rdac6

.control
set big = 1e6
set range_all = 1e6
set step_all = 0
set stepmin_all = 1e6
set dnl_all = 0
set fs_all = 0
set ih_all = 0
set il_all = 0
set miss = 0
foreach lab 070 084 098
  if $lab = 070
    set vr = 0.70
  end
  if $lab = 084
    set vr = 0.84
  end
  if $lab = 098
    set vr = 0.98
  end
  alterparam vref = $vr
  set stepmax = 0
  set stepmin = 1e6
  set vprev = 0
  set v0 = 0
  set v63 = 0
  set code = 0
  while $code < 64
    let c = $code
    let bb5 = floor(c/32)
    let bb4 = floor(c/16) - 2*floor(c/32)
    let bb3 = floor(c/8) - 2*floor(c/16)
    let bb2 = floor(c/4) - 2*floor(c/8)
    let bb1 = floor(c/2) - 2*floor(c/4)
    let bb0 = c - 2*floor(c/2)
    alterparam b5 = $&bb5
    alterparam b4 = $&bb4
    alterparam b3 = $&bb3
    alterparam b2 = $&bb2
    alterparam b1 = $&bb1
    alterparam b0 = $&bb0
    reset
    dc vsweep 0 1e-3 1e-3
    let vo = -1
    let ih = -1
    let il = -1
    meas dc vo find v(out) at=0
    meas dc ih find i(vhi) at=0
    meas dc il find i(vlo) at=0
    if vo = -1 | ih = -1 | il = -1
      echo "rdac6: code $code at vref $vr: a measure found nothing"
      set miss = 1
      let vo = 0
      let ih = 0
      let il = 0
    end
    * i(vhi) is negative when the ladder draws current from vhi
    let x = max($ih_all, -1e6*ih)
    set ih_all = $&x
    let x = max($il_all, 1e6*il)
    set il_all = $&x
    if $code = 0
      set v0 = $&vo
    else
      let st = 1e3*(vo - $vprev)
      let x = max($stepmax, st)
      set stepmax = $&x
      let x = min($stepmin, st)
      set stepmin = $&x
    end
    if $code = 63
      set v63 = $&vo
    end
    set vprev = $&vo
    destroy all
    let nc = $code + 1
    set code = $&nc
  end
  let rng = 1e3*min($vr - $v0, $v63 - $vr)
  let lsbact = 1e3*($v63 - $v0)/63
  let dnlp = 100*max($stepmax/lsbact - 1, 1 - $stepmin/lsbact)
  let fse = 100*abs(lsbact/5.86 - 1)
  echo "range_vref{$lab}_mv = $&rng"
  echo "step_vref{$lab}_mv = $stepmax"
  echo "dnl_vref{$lab}_pct = $&dnlp"
  let x = min($range_all, rng)
  set range_all = $&x
  let x = max($step_all, $stepmax)
  set step_all = $&x
  let x = min($stepmin_all, $stepmin)
  set stepmin_all = $&x
  let x = max($dnl_all, dnlp)
  set dnl_all = $&x
  let x = max($fs_all, fse)
  set fs_all = $&x
end
* ---- settling of the 31-to-32 step
alterparam vref = 0.84
alterparam b5 = 0
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam step = 1
reset
tran 2n 20u
let vend = v(out)[length(v(out))-1]
let err = abs(v(out) - vend)
let tol = 0.1*5.86e-3
let x_ts = -1
meas tran x_ts when err=$&tol cross=last
if x_ts = -1
  echo "rdac6: settling measure found nothing"
  set settle = 1e6
else
  let st = 1e6*(x_ts - 0.1e-6)
  set settle = $&st
end
destroy all
if $miss = 1
  set range_all = -1e6
  set step_all = 1e6
  set dnl_all = 1e6
end
echo "range_mv = $range_all"
echo "step_mv = $step_all"
echo "step_min_mv = $stepmin_all"
echo "dnl_pct = $dnl_all"
echo "fs_err_pct = $fs_all"
echo "i_vhi_ua = $ih_all"
echo "i_vlo_ua = $il_all"
echo "settle_us = $settle"
.endc
.end

vref: the 64 levels, the steps, string current and output resistance
* Levels: one dc sweep of a code source 0..63; bench sources (B) turn it into the six code bits
* at 0 / vdd. For each code a sentinel is set before its level is read, and a code that found no
* level stops the run with an ngspice error naming that code (R12).
* Figures: vref_frac_CC and vref_mv_CC for every code; frac_code0, frac_code63, frac_reset (34);
* step_lsb_min/max (adjacent steps in units of the ideal 0.00375 VDDQ), step_err_max_pct;
* level_err_max_lsb (against 0.58 + 0.00375 code); string_ua, string_uw; rout_kohm at code 34.
* Settling after a code change: benches/blocks/vref_settle.sp.
* Kickback on vref: benches/blocks/vref_kick.sp.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* ---- levels: the swept code
Vcode code 0 0
Bc0 c0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
* its own vddq source, so that its string current is read alone
Vvq_lv vq_lv 0 {vddq}
Xlv vq_lv c5 c4 c3 c2 c1 c0 0 lv vref
* output resistance at code 34 (100010): 1 A ac into vref
Vo5 o5 0 {vdd}
Vo1 o1 0 {vdd}
Xro vddq o5 0 0 0 o1 0 0 ro vref
Iro 0 ro dc 0 ac 1

.control
* ---------------- levels
dc vcode 0 63 1
let q = v(vddq)[0]
let npts = length(v(lv))
let lsb = 0.00375*q
let k = 0
let frac = vector(64)
while k < 64
  let lvl = -1
  if k < npts
    if abs(v(code)[k] - k) < 0.01
      let lvl = v(lv)[k]
    end
  end
  if lvl < 0
    echo "vref: no level at code $&k"
    let fail = vref_no_level_at_code_$&k
  end
  let frac[k] = lvl/q
  let mv = lvl*1000
  let fr = frac[k]
  if k < 10
    echo "vref_frac_0$&k = $&fr"
    echo "vref_mv_0$&k = $&mv"
  else
    echo "vref_frac_$&k = $&fr"
    echo "vref_mv_$&k = $&mv"
  end
  let k = k + 1
end
let frac_code0 = frac[0]
let frac_code63 = frac[63]
let frac_reset = frac[34]
let step_lsb_min = 1e9
let step_lsb_max = -1e9
let level_err_max_lsb = abs(frac[0] - 0.58)/0.00375
let k = 1
while k < 64
  let st = (frac[k] - frac[k-1])/0.00375
  if st < step_lsb_min
    let step_lsb_min = st
  end
  if st > step_lsb_max
    let step_lsb_max = st
  end
  let lerr = abs(frac[k] - 0.58 - 0.00375*k)/0.00375
  if lerr > level_err_max_lsb
    let level_err_max_lsb = lerr
  end
  let k = k + 1
end
let step_err_max_pct = 100*max(abs(step_lsb_max - 1), abs(step_lsb_min - 1))
let step_mv_min = step_lsb_min*lsb*1000
let step_mv_max = step_lsb_max*lsb*1000
print frac_code0 frac_code63 frac_reset step_lsb_min step_lsb_max step_err_max_pct
print step_mv_min step_mv_max level_err_max_lsb
* ---------------- string current and output resistance at code 34
op
let string_ua = -i(vvq_lv)*1e6
let string_uw = string_ua*v(vddq)
print string_ua string_uw
ac lin 1 1 1
let rout_kohm = mag(v(ro))/1000
print rout_kohm
.endc
.end

vref_settle: vref's settling after a code change
* Each case has its own vref instance, its code changed at 1 us with 1 ns edges; figure: the
* time from the change until vref stays within 1/4 LSB (0.0009375 VDDQ) of its final level, us:
*   settle_ra: 33 -> 34, settle_rb: 31 -> 32 (every bit moves), settle_rc: 0 -> 63,
*   settle_rd: 63 -> 0 (full scale), settle_re: 34 -> 0 (reset code to code 0).
* The final level of each case is its dc level, from a dc sweep of a separate instance over the
* codes (as in vref.sp); a sentinel is set before each measure, and a case whose measure found
* nothing stops the run with an ngspice error naming the case (R12).
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vcode code 0 0
Bc0 c0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Xlv vddq c5 c4 c3 c2 c1 c0 0 lv vref
* ---- settling: the code's bits as PWL steps at 1 us (1 ns edges)
* case a: 33 (100001) -> 34 (100010)
Va5 a5 0 {vdd}
Va4 a4 0 0
Va3 a3 0 0
Va2 a2 0 0
Va1 a1 0 pwl(0 0 1u 0 1.001u {vdd})
Va0 a0 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xra vddq a5 a4 a3 a2 a1 a0 0 ra vref
* case b: 31 (011111) -> 32 (100000)
Vb5 b5 0 pwl(0 0 1u 0 1.001u {vdd})
Vb4 b4 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xrb vddq b5 b4 b4 b4 b4 b4 0 rb vref
* case c: 0 -> 63, case d: 63 -> 0
Vcu cu 0 pwl(0 0 1u 0 1.001u {vdd})
Xrc vddq cu cu cu cu cu cu 0 rc vref
Vcd cd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xrd vddq cd cd cd cd cd cd 0 rd vref
* case e: 34 (100010) -> 0
Ve ee 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xre vddq ee 0 0 0 ee 0 0 re vref

.control
dc vcode 0 63 1
let q = v(vddq)[0]
if length(v(lv)) < 64
  echo "vref_settle: the dc sweep stopped early"
  let fail = vref_settle_dc_sweep_incomplete
end
let frac = v(lv)/q
* the settling cases' final levels, kept as variables across plots
let finra = frac[34]
set finra = "$&finra"
let finrb = frac[32]
set finrb = "$&finrb"
let finrc = frac[63]
set finrc = "$&finrc"
let finrd = frac[0]
set finrd = "$&finrd"
let finre = frac[0]
set finre = "$&finre"
* ---------------- settling: the final level of each case is from the dc table (set above)
tran 2n 12u 0 20n
let q = v(vddq)[0]
let thr = 0.25*0.00375*q
let err = abs(v(ra) - $finra*q)
let ts = -1
meas tran ts when err=thr cross=last
if ts < 0
  echo "vref: no settling time for case ra"
  let fail = vref_no_settling_time_ra
end
let settle_ra = (ts - 1u)*1e6
print settle_ra
let err = abs(v(rb) - $finrb*q)
let ts = -1
meas tran ts when err=thr cross=last
if ts < 0
  echo "vref: no settling time for case rb"
  let fail = vref_no_settling_time_rb
end
let settle_rb = (ts - 1u)*1e6
print settle_rb
let err = abs(v(rc) - $finrc*q)
let ts = -1
meas tran ts when err=thr cross=last
if ts < 0
  echo "vref: no settling time for case rc"
  let fail = vref_no_settling_time_rc
end
let settle_rc = (ts - 1u)*1e6
print settle_rc
let err = abs(v(rd) - $finrd*q)
let ts = -1
meas tran ts when err=thr cross=last
if ts < 0
  echo "vref: no settling time for case rd"
  let fail = vref_no_settling_time_rd
end
let settle_rd = (ts - 1u)*1e6
print settle_rd
let err = abs(v(re) - $finre*q)
let ts = -1
meas tran ts when err=thr cross=last
if ts < 0
  echo "vref: no settling time for case re"
  let fail = vref_no_settling_time_re
end
let settle_re = (ts - 1u)*1e6
print settle_re
.endc
.end

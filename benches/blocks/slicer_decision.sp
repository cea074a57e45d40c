slicer: clock-to-q decision time and the kickback's effect, the slicer level over its leaf blocks
* cells/slicer.spice (strongarm + srlatch + rdac6 with the slicer's wire loads) as the lane
* includes it. vhi and vlo ideal at vref = 0.84 V (dacref's nominal outputs, LSB 5.86 mV); threshold
* codes 1, 32 and 62 (th about 0.665, 0.843 and 1.019 V: codeNN). din from an ideal source through
* 100 ohm (the calibration switch's series gate) with the lane's 30 fF of din wire. q carries 25 fF
* (eight crossbar inputs and wire). Clock 600 MHz, 50 ps edges, ideal.
* Figures:
*   tq_codeNN_ps    20 mV input (din = th -+ 20 mV, alternating each cycle), clk 50% rising to q at
*                   50%, worse of the rising and falling q in cycles 2 and 3; tq_ps the worst
*   th_kick_codeNN_mv  largest move of th away from its operating point within cycle 3
*   trip_codeNN_mv  din - th at the trip (bisection, 10 steps from -+10 mV, 0.02 mV), the decision
*                   taken in the third cycle of constant din: the comparator's own trip is 0 at
*                   nominal, so this is the shift from kickback on th and din; trip_mv the largest
*                   magnitude
* A measure that finds nothing leaves its sentinel; the figure is printed as 1e6 and a line names
* the case.
.include $ROOT/cells/slicer.spice
.param vref=0.84 lsb=5.86e-3 code=32 vd=0.02 mode=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param thi={vref - 31.5*lsb + 64*lsb*code/64}
Vdd vdd 0 {vdd}
Vhi vhi 0 {vref + 32.5*lsb}
Vlo vlo 0 {vref - 31.5*lsb}
V5 c5 0 {b5*vdd}
V4 c4 0 {b4*vdd}
V3 c3 0 {b3*vdd}
V2 c2 0 {b2*vdd}
V1 c1 0 {b1*vdd}
V0 c0 0 {b0*vdd}
Vclk clk 0 pulse(0 {vdd} 0.2n 50p 50p 0.783n 1.667n)
* mode 0: +vd in cycles 0 and 2, -vd in 1 and 3; mode 1: constant th + vd
Vs sgn 0 pwl(0 1 1.05n 1 1.07n -1 2.72n -1 2.74n 1 4.38n 1 4.40n -1)
Bdin dsrc 0 V = thi + vd*((1-mode)*v(sgn) + mode)
Rdin dsrc din 100
Cw_din din 0 30f
xs clk din c5 c4 c3 c2 c1 c0 vhi vlo q qb vdd 0 slicer
Cq q 0 25f

.control
set big = 1e6
set tq_all = 0
set trip_all = 0
foreach code 1 32 62
  alterparam code = $code
  alterparam mode = 0
  alterparam vd = 0.02
  reset
  tran 1p 6.5n
  let vh = v(vdd)[0]/2
  let thdc = v(xs.th)[0]
  set thdcs = $&thdc
  let x_tqr = -1
  let x_tqf = -1
  let x_thmax = -1
  let x_thmin = -1
  meas tran x_tqr trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=3.5n
  meas tran x_tqf trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=5.2n
  meas tran x_thmax max v(xs.th) from=5.201n to=6.5n
  meas tran x_thmin min v(xs.th) from=5.201n to=6.5n
  if x_tqr = -1 | x_tqf = -1 | x_thmax = -1 | x_thmin = -1
    echo "slicer: a measure found nothing at code $code (tqr $&x_tqr tqf $&x_tqf)"
    let tq = $big
    let kth = $big
  else
    let tq = 1e12*max(x_tqr, x_tqf)
    let kth = 1e3*max(x_thmax - thdc, thdc - x_thmin)
  end
  echo "tq_code{$code}_ps = $&tq"
  echo "th_kick_code{$code}_mv = $&kth"
  let x = max($tq_all, tq)
  set tq_all = $&x
  destroy all
  * ---- trip point with the DAC's own output impedance and decap, din through 100 ohm
  alterparam mode = 1
  set lo = -0.01
  set hi = 0.01
  set n = 0
  while $n < 10
    let mid = ($lo + $hi)/2
    set mids = $&mid
    alterparam vd = $mids
    reset
    tran 4p 4.1n
    let x_q = -1
    meas tran x_q find v(q) at=4.05n
    if x_q = -1
      echo "slicer: trip trial found nothing at code $code vd $mids"
      set lo = $big
      set hi = $big
      set n = 10
    else
      if x_q > v(vdd)[0]/2
        set hi = $mids
      else
        set lo = $mids
      end
    end
    let thi0 = v(xs.th)[0]
    set thi0s = $&thi0
    destroy all
    let nn = $n + 1
    set n = $&nn
  end
  * trip in din - th, th taken from the operating point
  let thiv = 0.84 - 31.5*5.86e-3 + 5.86e-3*$code
  let trip = 1e3*(($lo + $hi)/2 + thiv - $thi0s)
  echo "trip_code{$code}_mv = $&trip"
  let x = max($trip_all, abs(trip))
  set trip_all = $&x
end
echo "tq_ps = $tq_all"
echo "trip_mv = $trip_all"
.endc
.end

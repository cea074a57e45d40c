srlatch: set and reset delay, hold, input load balance and energy of the slicer's latch
* The latch is driven by the strongarm (its real driver, with the slicer's 2 fF wire loads on outp
* and outn); q carries 25 fF (eight crossbar inputs and wire), qb nothing (as in the slicer).
* Clock 600 MHz, 50 ps edges. Decisions: +20 mV in cycles 0 and 1, -20 mV in 2 and 3, +20 mV in 4,
* at input common modes 0.61, 0.84 and 1.07 V (cmNNN).
* Figures:
*   tset_cmNNN_ps   cycle 4: outn 50% falling to q 50% rising; tset_ps the worst
*   treset_cmNNN_ps cycle 2: outp 50% falling to q 50% falling; treset_ps the worst
*   hold_cmNNN_mv   largest move of q away from its rail in the cycles that repeat the decision
*                   (1 and 3, evaluation and precharge); hold_mv the worst
*   cin_sb_qN_ff, cin_rb_qN_ff  small-signal capacitance into s_b and r_b, both held high, with
*                   q stored at N (0 or 1); load_diff_ff the largest |C(s_b) - C(r_b)|
*   e_sr_fj         energy from the latch's supply per decision over cycles 1 to 4 (two changes,
*                   two repeats), worst common mode
* A measure that finds nothing leaves its sentinel; the figure is printed as 1e6 and a line names
* the case.
.param vcm=0.84 vd=0.02 qs=1 mode=0
Vdd vdd 0 {vdd}
Vdsr vdsr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.2n 50p 50p 0.783n 1.667n)
Vs sgn 0 pwl(0 1 2.72n 1 2.74n -1 6.05n -1 6.07n 1)
Bp inp 0 V = vcm + 0.5*vd*v(sgn)
Bn inn 0 V = vcm - 0.5*vd*v(sgn)
xsa clk inp inn outp outn vdd 0 strongarm
Cwp outp 0 2f
Cwn outn 0 2f
* mode 0: the latch on the comparator; mode 1: the latch alone with both inputs held high (ac)
Bsb sbx 0 V = mode*vdd + (1-mode)*v(outn)
Brb rbx 0 V = mode*vdd + (1-mode)*v(outp)
Vmsb sbx s_b dc 0 ac 1
Vmrb rbx r_b dc 0 ac 0
xsr s_b r_b q qb vdsr 0 srlatch
Cq q 0 25f
.nodeset v(q)={qs*vdd} v(qb)={(1-qs)*vdd}

.control
set big = 1e6
set tset_all = 0
set treset_all = 0
set hold_all = 0
set e_all = 0
foreach lab 061 084 107
  if $lab = 061
    set cm = 0.61
  end
  if $lab = 084
    set cm = 0.84
  end
  if $lab = 107
    set cm = 1.07
  end
  alterparam vcm = $cm
  alterparam mode = 0
  reset
  tran 1p 8.4n
  let vv = v(vdd)[0]
  set vdds = $&vv
  let vh = vv/2
  let x_ts = -1
  let x_tr = -1
  let x_h1 = -1
  let x_h3 = -1
  let x_e1 = -1
  let x_e4 = -1
  * cycle 2 starts at 3.534 ns, cycle 4 at 6.868 ns
  meas tran x_tr trig v(outp) val=$&vh fall=1 td=3.5n targ v(q) val=$&vh fall=1 td=3.5n
  meas tran x_ts trig v(outn) val=$&vh fall=1 td=6.85n targ v(q) val=$&vh rise=1 td=6.85n
  meas tran x_h1 min v(q) from=1.867n to=3.534n
  meas tran x_h3 max v(q) from=5.201n to=6.868n
  let qe = integ(-i(vdsr)*v(vdsr))
  meas tran x_e1 find qe at=1.867n
  meas tran x_e4 find qe at=8.4n
  if x_tr = -1 | x_ts = -1 | x_h1 = -1 | x_h3 = -1 | x_e1 = -1 | x_e4 = -1
    echo "srlatch: a measure found nothing at cm $cm (set $&x_ts reset $&x_tr)"
    let ts = $big
    let tr = $big
    let hold = $big
    let esr = $big
  else
    let ts = 1e12*x_ts
    let tr = 1e12*x_tr
    let hold = 1e3*max(vv - x_h1, x_h3)
    let esr = 1e15*(x_e4 - x_e1)/4
  end
  echo "tset_cm{$lab}_ps = $&ts"
  echo "treset_cm{$lab}_ps = $&tr"
  echo "hold_cm{$lab}_mv = $&hold"
  let x = max($tset_all, ts)
  set tset_all = $&x
  let x = max($treset_all, tr)
  set treset_all = $&x
  let x = max($hold_all, hold)
  set hold_all = $&x
  let x = max($e_all, esr)
  set e_all = $&x
  destroy all
end
* ---- input loads, latch alone, inputs held high, each stored state
set ldiff = 0
foreach st 0 1
  alterparam mode = 1
  alterparam qs = $st
  reset
  ac lin 1 100e6 100e6
  let csb = 1e15*imag(-i(vmsb))/(2*pi*100e6)
  set csbs = $&csb
  destroy all
  alterparam mode = 1
  reset
  * the same with the test signal on r_b
  alter vmsb ac = 0
  alter vmrb ac = 1
  ac lin 1 100e6 100e6
  let crb = 1e15*imag(-i(vmrb))/(2*pi*100e6)
  alter vmsb ac = 1
  alter vmrb ac = 0
  echo "cin_sb_q{$st}_ff = $csbs"
  echo "cin_rb_q{$st}_ff = $&crb"
  let x = max($ldiff, abs($csbs - crb))
  set ldiff = $&x
  destroy all
end
echo "tset_ps = $tset_all"
echo "treset_ps = $treset_all"
echo "hold_mv = $hold_all"
echo "load_diff_ff = $ldiff"
echo "e_sr_fj = $e_all"
.endc
.end

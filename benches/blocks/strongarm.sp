strongarm: decision time, offset, input and clock load, kickback and energy of the slicer's comparator
* The comparator drives its own srlatch (the load it has in the slicer) with the slicer's wire loads
* on outp and outn and 25 fF on q (eight crossbar inputs and wire). The clock runs at 600 MHz
* (half rate of 1.2 Gb/s), 50 ps edges (0 to 100%).
*
* Figures (ps, mV, fF, fC, fJ), each at input common modes 0.61, 0.84 and 1.07 V (cmNNN); the trip
* alone (offset_cmNNN_mv, hyst_cmNNN_mv) also at 0.60, 0.72, 0.97 and 1.10 V:
*   tdec_cmNNN_ps   20 mV input, clk 50% rising to the falling output at 50%, worse of the two signs,
*                   each decision following one of the other sign; tdec_ps is the worst of the three
*   tq_cmNNN_ps     the same to q at 50% (slicer clock to q), tq_ps the worst
*   lose_min_cmNNN_v lowest level of the output that stays high (the srlatch must not see it as
*                   low); prech_cmNNN_v lower output level just before the next clk rise
*   offset_cmNNN_mv trip point v(inp) - v(inn) found by bisection (10 steps from +-50 mV, 0.1 mV),
*                   each trial deciding in the second clock period, after a decision at +100 mV
*                   (a '1') or at -100 mV (a '0'); the mean of the two trips; hyst_cmNNN_mv is the
*                   trip after a '1' less the trip after a '0'
*   cin_ff          small-signal capacitance into inp or inn, worst over clk low (precharge) and clk
*                   high (decided), at the three common modes
*   kick_fc         worst charge drawn from (or returned to) the inn source within one clock period,
*                   kick_din_fc the same on inp (ideal sources)
*   clk_ff          clock input charge per rising edge over vdd; e_dec_fj energy from vdd per decision
*                   (one period), the comparator alone; e_sr_fj the srlatch with its 25 fF load
*   trip_move_mv    largest trip (offset_cmNNN_mv) less the smallest over the seven common modes,
*                   0.60 to 1.10 V: the trim is taken with din on vref (about 0.85 V) and holds for
*                   the outer slicers only as far as the trip stays put (design review, U2)
* A measure that finds nothing leaves its sentinel, and the figure is printed as 1e6 with a line
* naming the case.
.param vcm=0.84 vd=0.02 vprev=0 mode=0 clkdc=0
Vdd vdd 0 {vdd}
Vdsr vdsr 0 {vdd}
Vclk clk 0 dc {clkdc} pulse(0 {vdd} 0.2n 50p 50p 0.783n 1.667n)
* sign of the timing input: +1 in cycles 0 and 2, -1 in cycles 1 and 3 (changes mid-precharge)
Vs sgn 0 pwl(0 1 1.05n 1 1.07n -1 2.72n -1 2.74n 1 4.38n 1 4.40n -1)
* offset trials: cycle 0 decides vprev, cycle 1 decides vd
Vph ph 0 pwl(0 0 1.05n 0 1.07n 1)
Bp xp 0 V = vcm + 0.5*((1-mode)*vd*v(sgn) + mode*(vprev*(1-v(ph)) + vd*v(ph)))
Bn xn 0 V = vcm - 0.5*((1-mode)*vd*v(sgn) + mode*(vprev*(1-v(ph)) + vd*v(ph)))
Vmp xp inp dc 0 ac 1
Vmn xn inn dc 0 ac 0
xsa clk inp inn outp outn vdd 0 strongarm
xsr outn outp q qb vdsr 0 srlatch
* the slicer's wire loads (cells/slicer.spice) and the crossbar's inputs on q
Cwp outp 0 2f
Cwn outn 0 2f
Cq q 0 25f

.control
* loop state lives in shell variables: vectors do not survive a new analysis's plot
set big = 1e6
set tdec_all = 0
set tq_all = 0
set kick_all = 0
set kickp_all = 0
set clk_all = 0
set e_all = 0
set esr_all = 0
set cin_all = 0
* the common modes: the three full points (timing, kickback, energy, trip, input capacitance) and
* four more for the trip alone, so that trip_move_mv spans 0.60 to 1.10 V
set trip_lo = $big
set trip_hi = -$big
foreach lab 060 061 072 084 097 107 110
  set full = 0
  if $lab = 060
    set cm = 0.60
  end
  if $lab = 061
    set cm = 0.61
    set full = 1
  end
  if $lab = 072
    set cm = 0.72
  end
  if $lab = 084
    set cm = 0.84
    set full = 1
  end
  if $lab = 097
    set cm = 0.97
  end
  if $lab = 107
    set cm = 1.07
    set full = 1
  end
  if $lab = 110
    set cm = 1.10
  end
  alterparam vcm = $cm
  alterparam mode = 0
  alterparam vd = 0.02
  alterparam clkdc = 0
  if $full = 1
    reset
    * ---- decision time: cycle 2 (+20 mV after a -20 mV decision) and cycle 3 (-20 mV after +20 mV)
    tran 1p 6.5n
    let vv = v(vdd)[0]
    set vdds = $&vv
    let vh = vv/2
    let x_tdn = -1
    let x_tdp = -1
    let x_tqr = -1
    let x_tqf = -1
    meas tran x_tdn trig v(clk) val=$&vh rise=3 targ v(outn) val=$&vh fall=1 td=3.5n
    meas tran x_tdp trig v(clk) val=$&vh rise=4 targ v(outp) val=$&vh fall=1 td=5.2n
    meas tran x_tqr trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=3.5n
    meas tran x_tqf trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=5.2n
    if x_tdn < 0 | x_tdp < 0 | x_tqr < 0 | x_tqf < 0
      echo "strongarm: no decision found at cm $cm (x_tdn $&x_tdn x_tdp $&x_tdp x_tqr $&x_tqr x_tqf $&x_tqf)"
      let td = $big
      let tq = $big
    else
      let td = 1e12*max(x_tdn, x_tdp)
      let tq = 1e12*max(x_tqr, x_tqf)
    end
    let x_lp = -1
    let x_ln = -1
    let x_pp = -1
    let x_pn = -1
    meas tran x_lp min v(outp) from=3.534n to=5.2n
    meas tran x_ln min v(outn) from=5.201n to=6.5n
    meas tran x_pp find v(outp) at=5.2n
    meas tran x_pn find v(outn) at=5.2n
    if x_lp = -1 | x_ln = -1 | x_pp = -1 | x_pn = -1
      echo "strongarm: losing-output measure found nothing at cm $cm"
      let lmin = -$big
      let pmin = -$big
    else
      let lmin = min(x_lp, x_ln)
      let pmin = min(x_pp, x_pn)
    end
    echo "lose_min_cm{$lab}_v = $&lmin"
    echo "prech_cm{$lab}_v = $&pmin"
    echo "tdec_cm{$lab}_ps = $&td"
    echo "tq_cm{$lab}_ps = $&tq"
    let x = max($tdec_all, td)
    set tdec_all = $&x
    let x = max($tq_all, tq)
    set tq_all = $&x
    * ---- kickback: charge through the input sources within cycle 2, from its clk rise
    let t0 = 3.534e-9
    let t1 = t0 + 1.667e-9
    let qn = integ(i(vmn))
    let qp = integ(i(vmp))
    let x_qn0 = -1
    let x_qp0 = -1
    let x_qnmax = -1
    let x_qnmin = -1
    let x_qpmax = -1
    let x_qpmin = -1
    meas tran x_qn0 find qn at=$&t0
    meas tran x_qp0 find qp at=$&t0
    meas tran x_qnmax max qn from=$&t0 to=$&t1
    meas tran x_qnmin min qn from=$&t0 to=$&t1
    meas tran x_qpmax max qp from=$&t0 to=$&t1
    meas tran x_qpmin min qp from=$&t0 to=$&t1
    if x_qnmax = -1 | x_qnmin = -1 | x_qpmax = -1 | x_qpmin = -1
      echo "strongarm: kickback measure found nothing at cm $cm"
      let kick = $big
      let kickp = $big
    else
      let kick = 1e15*max(x_qnmax - x_qn0, x_qn0 - x_qnmin)
      let kickp = 1e15*max(x_qpmax - x_qp0, x_qp0 - x_qpmin)
    end
    echo "kick_cm{$lab}_fc = $&kick"
    let x = max($kick_all, kick)
    set kick_all = $&x
    let x = max($kickp_all, kickp)
    set kickp_all = $&x
    * ---- clock charge per rising edge, energy per decision (cycle 2, one period)
    let qc = integ(-i(vclk))
    let qe = integ(-i(vdd)*v(vdd))
    let qs = integ(-i(vdsr)*v(vdsr))
    let tc0 = 3.5e-9
    let tc1 = 3.7e-9
    let x_qc0 = -1
    let x_qc1 = -1
    let x_e0 = -1
    let x_e1 = -1
    let x_s0 = -1
    let x_s1 = -1
    meas tran x_qc0 find qc at=$&tc0
    meas tran x_qc1 find qc at=$&tc1
    meas tran x_e0 find qe at=$&t0
    meas tran x_e1 find qe at=$&t1
    meas tran x_s0 find qs at=$&t0
    meas tran x_s1 find qs at=$&t1
    if x_qc0 = -1 | x_qc1 = -1 | x_e0 = -1 | x_e1 = -1 | x_s0 = -1 | x_s1 = -1
      echo "strongarm: charge or energy measure found nothing at cm $cm"
      let cclk = $big
      let edec = $big
      let esr = $big
    else
      let cclk = 1e15*(x_qc1 - x_qc0)/vv
      let edec = 1e15*(x_e1 - x_e0)
      let esr = 1e15*(x_s1 - x_s0)
    end
    echo "e_dec_cm{$lab}_fj = $&edec"
    let x = max($clk_all, cclk)
    set clk_all = $&x
    let x = max($e_all, edec)
    set e_all = $&x
    let x = max($esr_all, esr)
    set esr_all = $&x
    destroy all
  end
  * ---- offset: bisection on vd, each trial after a decision of the given previous side
  alterparam mode = 1
  foreach prev 0.1 -0.1
    set lo = -0.05
    set hi = 0.05
    set n = 0
    while $n < 10
      let mid = ($lo + $hi)/2
      set mids = $&mid
      alterparam vd = $mids
      alterparam vprev = $prev
      reset
      tran 4p 2.45n
      let x_dn = -1
      let x_dp = -1
      meas tran x_dn find v(outn) at=2.4n
      meas tran x_dp find v(outp) at=2.4n
      if x_dn = -1 | x_dp = -1
        echo "strongarm: offset trial found nothing at cm $cm vd $mids"
        set lo = $big
        set hi = $big
        set n = 10
      else
        * outn low: decided inp > inn, so the trip point is below mid
        if x_dn < x_dp
          set hi = $mids
        else
          set lo = $mids
        end
      end
      destroy all
      let nn = $n + 1
      set n = $&nn
    end
    if $prev = 0.1
      let tr1 = 1e3*($lo + $hi)/2
      set trip1 = $&tr1
    else
      let tr0 = 1e3*($lo + $hi)/2
      set trip0 = $&tr0
    end
  end
  let off = ($trip1 + $trip0)/2
  let hys = $trip1 - $trip0
  echo "offset_cm{$lab}_mv = $&off"
  echo "hyst_cm{$lab}_mv = $&hys"
  if off < $trip_lo
    set trip_lo = $&off
  end
  if off > $trip_hi
    set trip_hi = $&off
  end
  if $full = 1
    * ---- input capacitance at the operating point, clk low and clk high
    alterparam mode = 0
    alterparam vd = 0.02
    foreach cl 0 1
      let cdc = $cl*$vdds
      set cdcs = $&cdc
      alterparam clkdc = $cdcs
      reset
      ac lin 1 100e6 100e6
      let cinp = 1e15*imag(-i(vmp))/(2*pi*100e6)
      echo "cin_cm{$lab}_clk{$cl}_ff = $&cinp"
      let x = max($cin_all, abs(cinp))
      set cin_all = $&x
      destroy all
    end
  end
end
echo "tdec_ps = $tdec_all"
echo "tq_ps = $tq_all"
let x = $trip_hi - $trip_lo
echo "trip_move_mv = $&x"
echo "cin_ff = $cin_all"
echo "kick_fc = $kick_all"
echo "kick_din_fc = $kickp_all"
echo "clk_ff = $clk_all"
echo "e_dec_fj = $e_all"
echo "e_sr_fj = $esr_all"
.endc
.end

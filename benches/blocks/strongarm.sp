strongarm: the slicer's comparator: timing, trip in the lane, input and clock load, kickback, energy
* The comparator drives its own srlatch (the load it has in the slicer) with the slicer's wire loads
* on outp and outn and 25 fF on q (eight crossbar inputs and wire). The clock runs at 600 MHz
* (half rate of 1.2 Gb/s), 50 ps edges (0 to 100%).
*
* Two ways of feeding the comparator's inputs, chosen by the parameter lane:
* - lane = 0, ideal sources: inp and inn from ideal sources (Vmp, Vmn). The timing, kickback,
*   energy and input capacitance figures are taken so, as before.
* - lane = 1, the lane's impedances (cells/rx_lane.spice, cells/slicer.spice): inp on din, reached
*   from the DRAM driver (34 ohm and the channel's DC resistance, 8.70 ohm, as the offset bench
*   has it; at the kick's time scale the pad looks into the package's and board's 40 and 50 ohm
*   lines, 24.5 ohm with the termination against 22.6 ohm at DC) through the real pad_esd, odt (on)
*   and calsw (cal = 0), with the wires of dq_c and din; inn on the threshold node th, the real
*   rdac6 at code 32 between ideal rails 32 LSBs about it (dacref's outputs: what of the kick
*   passes the ladder's megohm is nothing to them), with the slicer's 4 fF of wire. The other
*   seven slicers load din as in the lane: the three of the comparator's own phase as a copy of
*   its own input current, three times over (Fsd: exact for equal thresholds, as in the offset
*   bench's operation); the four of the other phase as one more comparator on the complementary
*   clock (xsb, its threshold an ideal source at the comparator's, its outputs on 12 fF each in
*   place of its srlatch) and a copy of its input current three times over (Fsb).
*   The real rdac6, not a Thevenin equivalent: at the kick's time scale its out holds 197 fF at tt
*   (the 72 fF MIM and the ladder's poly, which the kit's resistor model puts at each unit's ends),
*   237 fF at ss and 161 fF at ff, behind which 1.46, 1.71 and 1.23 kohm lead to the 0.5 pF; a
*   fixed equivalent would miss that spread of about 20% (trips up to 3.5 mV off at ss and ff; at
*   tt 0.2 mV). The cell doubles the time of the trips (docs/notes/strongarm-trip-lane.md).
*
* Figures (ps, mV, fF, fC, fJ) at input common modes (cmNNN): timing, kickback, energy and input
* capacitance at 0.61, 0.84 and 1.07 V; the trip (trip_cmNNN_mv, hyst_cmNNN_mv and the levels below)
* at 0.60, 0.72, 0.84, 0.97, 1.07 and 1.14 V:
*   tdec_cmNNN_ps   ideal sources, 20 mV input, clk 50% rising to the falling output at 50%, worse
*                   of the two signs, each decision following one of the other sign; tdec_ps is the
*                   worst of the three
*   tq_cmNNN_ps     the same to q at 50% (slicer clock to q), tq_ps the worst
*   lose_min_cmNNN_v lowest level of the output that stays high (the srlatch must not see it as
*                   low); prech_cmNNN_v lower output level just before the next clk rise
*   trip_cmNNN_mv   the lane's impedances: din - th at the trip, their levels at the operating
*                   point, found by bisection on th to 0.1 mV with din at the common mode; each
*                   trial decides in the second clock period, after a decision at din 100 mV higher
*                   (a '1') or lower (a '0'); the mean of the two trips; hyst_cmNNN_mv is the trip
*                   after a '1' less the trip after a '0'. A trip beyond -+51.2 mV is printed as 1e6
*   din_dip_cmNNN_mv, th_dip_cmNNN_mv  the lane's impedances, the last trial after a '1': how far
*                   din and th fall within 100 ps of the deciding edge, from their levels at the
*                   edge; din_pre_cmNNN_mv, th_pre_cmNNN_mv their levels at the edge less those of
*                   the operating point (the other phase's decision and precharge on din, the first
*                   decision's kick left on th)
*   cin_ff          ideal sources: small-signal capacitance into inp or inn, worst over clk low
*                   (precharge) and clk high (decided), at the three common modes
*   kick_fc         ideal sources: worst charge drawn from (or returned to) the inn source within
*                   one clock period, kick_din_fc the same on inp
*   clk_ff          clock input charge per rising edge over vdd; e_dec_fj energy from vdd per decision
*                   (one period), the comparator alone; e_sr_fj the srlatch with its 25 fF load
*   trip_move_mv    largest trip (trip_cmNNN_mv) less the smallest over the six common modes,
*                   0.60 to 1.14 V (the architecture, strongarm: the eye's middle at DC at every
*                   corner, less and plus the DAC's 180 mV): the trim is taken with din on vref
*                   (about 0.85 V) and holds for the outer slicers only as far as the trip stays put
*                   (design review, U2 and V6)
* A measure that finds nothing leaves its sentinel, and the figure is printed as 1e6 with a line
* naming the case.
.param vcm=0.84 vd=0.02 vprev=0 mode=0 clkdc=0
* the lane's impedances: lane 1 (the trip's sources are then set by alter, without a reset)
.param lane=0
Vdd vdd 0 {vdd}
Vdsr vdsr 0 {vdd}
* the lane's other parts (rdac6, the other phase's comparator) on a supply of their own, so that
* e_dec_fj stays the comparator's
Vdl vdl 0 {vdd}
Vvddq vddq 0 {vddq}
Vclk clk 0 dc {clkdc} pulse(0 {vdd} 0.2n 50p 50p 0.783n 1.667n)
* the other phase's clock (lane = 1): VDD - clk from the middle of clk's first high phase on, low
* before, so that both phases are precharged at the operating point and clk's corners are the only
* breakpoints
Bclkb clkb 0 V = lane*(time < 0.6e-9 ? 0 : v(vdl) - v(clk))
* sign of the timing input: +1 in cycles 0 and 2, -1 in cycles 1 and 3 (changes mid-precharge)
Vs sgn 0 pwl(0 1 1.05n 1 1.07n -1 2.72n -1 2.74n 1 4.38n 1 4.40n -1)
* trip trials: cycle 0 decides vprev, cycle 1 decides vd
Vph ph 0 pwl(0 0 1.05n 0 1.07n 1)

* ---- ideal sources (lane = 0)
Bp xp 0 V = vcm + 0.5*((1-mode)*vd*v(sgn) + mode*(vprev*(1-v(ph)) + vd*v(ph)))
Bn xn 0 V = vcm - 0.5*((1-mode)*vd*v(sgn) + mode*(vprev*(1-v(ph)) + vd*v(ph)))
Vmp xp inpi dc 0 ac 1
Vmn xn inni dc 0 ac 0
Rpi inpi inp {1e-3 + lane*1e12}
Rni inni inn {1e-3 + lane*1e12}

* ---- the lane's din (lane = 1): driver, front end, the other slicers' inputs
* the driver's level: Vdrl's, and in cycle 0 of a trip trial Vprl's more (each set by alter)
Vdrl drl 0 dc 0
Vprl prl 0 dc 0
Bdrv drs 0 V = v(drl) + v(prl)*(1 - v(ph))
Rdrv drs dq 42.70
xpad dq dq_c vddq 0 pad_esd
xodt dq_c 0 vddq 0 odt
* calsw in operation: cal low, cal_b high; vref behind its off shunt gate, an ideal source
xcal dq_c vref 0 vdl din vdl 0 calsw
Vvref vref 0 {vcm}
Cw_dqc dq_c 0 20f
Cw_din din 0 30f
Vsd din dins 0
Rpl dins inp {1e-3 + (1-lane)*1e12}
* the three other slicers of this phase: the comparator's own input current, three times
Fsd din 0 Vsd 3
* the four slicers of the other phase: one comparator on clkb and its input current three times
Vsb din dinb 0
xsb clkb dinb thb obp obn vdl 0 strongarm
Vthb thb 0 dc 0.84
Cobp obp 0 12f
Cobn obn 0 12f
Fsb din 0 Vsb 3

* ---- the lane's threshold (lane = 1): rdac6 at code 32, its rails 32 LSBs (187.52 mV) about
* ---- the threshold
Vhi vhi 0 dc 1.02752
Vlo vlo 0 dc 0.65248
xdac vdl 0 0 0 0 0 vhi vlo th vdl 0 rdac6
Cw_th th 0 4f
Rnl th inn {1e-3 + (1-lane)*1e12}

* ---- the comparator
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
* ---- the front end's map from the driver to din, din = vddq - kfe (vddq - driver), from one
* ---- operating point with the driver at 0
alterparam lane = 1
reset
op
let vq = v(vddq)
set vqs = $&vq
let kf = (v(vddq) - v(din))/v(vddq)
set kfes = $&kf
let x = v(din)
echo "strongarm: front end, din at $&x V with the driver at 0; share of a driver step $kfes"
destroy all
* the common modes: the three full points (timing, kickback, energy, input capacitance; the trip at
* 0.84 and 1.07 V) and the trip alone at 0.60, 0.72, 0.97 and 1.14 V, so that trip_move_mv spans
* 0.60 to 1.14 V
set trip_lo = $big
set trip_hi = -$big
foreach lab 060 061 072 084 097 107 114
  set full = 0
  set trip = 1
  if $lab = 060
    set cm = 0.60
  end
  if $lab = 061
    set cm = 0.61
    set full = 1
    set trip = 0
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
  if $lab = 114
    set cm = 1.14
  end
  alterparam vcm = $cm
  alterparam mode = 0
  alterparam vd = 0.02
  alterparam vprev = 0
  alterparam clkdc = 0
  alterparam lane = 0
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
  if $trip = 1
    * ---- trip in the lane's impedances: din at the common mode (the driver's level from the map,
    * ---- then once corrected), the threshold at cm; after the reset, every trial only alters
    * ---- sources
    alterparam lane = 1
    reset
    let d = $vqs - ($vqs - $cm)/$kfes
    set drvs = $&d
    alter vdrl dc = $drvs
    alter vprl dc = 0
    let x = $cm + 0.18752
    alter vhi dc = $&x
    let x = $cm - 0.18752
    alter vlo dc = $&x
    alter vthb dc = $cm
    op
    let d = $drvs + ($cm - v(din))/$kfes
    set drvs = $&d
    destroy all
    alter vdrl dc = $drvs
    op
    let x = v(din)
    set din0 = $&x
    let x = v(th)
    set th0 = $&x
    echo "strongarm: cm $cm, driver at $drvs V: din at $din0 V, th at $th0 V"
    destroy all
    * bisection on vd = din - th less (din0 - th0): the threshold's rails and the other phase's
    * threshold move by -vd; the first decision at din 100 mV higher or lower (the driver's step
    * through the map). After a '1': 10 steps from -+51.2 mV; after a '0': 5 steps within
    * -+1.6 mV of the first trip (the hysteresis is a few tenths of a mV), or 10 from -+51.2 mV
    * again where that bracket does not hold it; both to 0.1 mV. A trip beyond -+51.2 mV is
    * reported as 1e6.
    set trip1 = $big
    set trip0 = $big
    set pass = 1
    while $pass < 4
      if $pass = 1
        set prev = 0.1
        set lo0 = -0.0512
        set hi0 = 0.0512
        set nmax = 10
      end
      if $pass = 2
        set prev = -0.1
        let x = $mid1 - 0.0016
        set lo0 = $&x
        let x = $mid1 + 0.0016
        set hi0 = $&x
        set nmax = 5
      end
      if $pass = 3
        set prev = -0.1
        set lo0 = -0.0512
        set hi0 = 0.0512
        set nmax = 10
      end
      let x = $prev/$kfes
      alter vprl dc = $&x
      set lo = $lo0
      set hi = $hi0
      set n = 0
      while $n < $nmax
        let mid = ($lo + $hi)/2
        set mids = $&mid
        let x = $cm - mid + 0.18752
        alter vhi dc = $&x
        let x = $cm - mid - 0.18752
        alter vlo dc = $&x
        let x = $cm - mid
        alter vthb dc = $&x
        tran 4p 2.45n
        let x_dn = -1
        let x_dp = -1
        meas tran x_dn find v(outn) at=2.4n
        meas tran x_dp find v(outp) at=2.4n
        if x_dn = -1 | x_dp = -1
          echo "strongarm: trip trial found nothing at cm $cm vd $mids"
          set lo = $big
          set hi = $big
          set n = $nmax
        else
          * outn low: decided inp > inn, so the trip point is below mid
          if x_dn < x_dp
            set hi = $mids
          else
            set lo = $mids
          end
        end
        if $pass = 1
          * din and th about the deciding edge (clk starts rising at 1.867 ns)
          let x_din0 = -1
          let x_th0 = -1
          let x_dinmin = -1
          let x_thmin = -1
          meas tran x_din0 find v(din) at=1.862n
          meas tran x_th0 find v(th) at=1.862n
          meas tran x_dinmin min v(din) from=1.867n to=1.967n
          meas tran x_thmin min v(th) from=1.867n to=1.967n
          if x_din0 = -1 | x_th0 = -1 | x_dinmin = -1 | x_thmin = -1
            echo "strongarm: din or th measure found nothing at cm $cm"
            let dd = $big
            let td = $big
            let dp = $big
            let tp = $big
          else
            let dd = 1e3*(x_din0 - x_dinmin)
            let td = 1e3*(x_th0 - x_thmin)
            let dp = 1e3*(x_din0 - $din0)
            let tp = 1e3*(x_th0 - v(th)[0])
          end
          set ddip = $&dd
          set tdip = $&td
          set dpre = $&dp
          set tpre = $&tp
        end
        destroy all
        let nn = $n + 1
        set n = $&nn
      end
      * a bound that never moved: the trip lies at or beyond it
      set held = 1
      if $lo = $lo0
        set held = 0
      end
      if $hi = $hi0
        set held = 0
      end
      if $lo = $big
        set held = 0
      end
      let x = ($lo + $hi)/2
      if $pass = 1
        if $held = 1
          set mid1 = $&x
          let tr1 = 1e3*(x + $din0 - $th0)
          set trip1 = $&tr1
          set pass = 2
        else
          echo "strongarm: trip after a 1 not held within -+51.2 mV at cm $cm (bracket $lo to $hi)"
          set pass = 4
        end
      else
        if $held = 1
          let tr0 = 1e3*(x + $din0 - $th0)
          set trip0 = $&tr0
          set pass = 4
        else
          if $pass = 2
            echo "strongarm: trip after a 0 not within 1.6 mV of the trip after a 1 at cm $cm: searched again"
            set pass = 3
          else
            echo "strongarm: trip after a 0 not held within -+51.2 mV at cm $cm (bracket $lo to $hi)"
            set pass = 4
          end
        end
      end
    end
    if $trip1 = $big | $trip0 = $big
      set trip1 = $big
      set trip0 = $big
    end
    let off = ($trip1 + $trip0)/2
    let hys = $trip1 - $trip0
    echo "trip_cm{$lab}_mv = $&off"
    echo "hyst_cm{$lab}_mv = $&hys"
    echo "din_dip_cm{$lab}_mv = $ddip"
    echo "th_dip_cm{$lab}_mv = $tdip"
    echo "din_pre_cm{$lab}_mv = $dpre"
    echo "th_pre_cm{$lab}_mv = $tpre"
    if off < $trip_lo
      set trip_lo = $&off
    end
    if off > $trip_hi
      set trip_hi = $&off
    end
  end
  if $full = 1
    * ---- input capacitance at the operating point, ideal sources, clk low and clk high
    alterparam lane = 0
    alterparam mode = 0
    alterparam vd = 0.02
    alterparam vprev = 0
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

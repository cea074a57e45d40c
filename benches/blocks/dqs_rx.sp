dqs_rx design bench: duty-cycle error, delay, hysteresis, a parked pair, en, power
* Each pin is driven through 25 ohm (the 48 ohm termination in parallel with the channel) and
* carries 250 fF (pad and ESD). The common mode is 0.7 VDDQ (0.80 V at ss, 0.84 V at tt, 0.88 V
* at ff); the differential signal v(inp) - v(inn) is a 600 MHz sine (the channel leaves little
* but the fundamental at the receiver):
*   0 - 20 ns    amplitude 0.15 V (the smallest the lane sends)
*   20 - 40 ns   amplitude 0.7 V (a short channel)
*   40 - 60 ns   parked: both pins at VDDQ, with 10 mV of 600 MHz differential ripple
*   60 - 100 ns  a slow differential ramp, -40 mV to +40 mV and back, at the common mode
*   100 - 140 ns the same ramp with both pins near VDDQ (the parked common mode)
*   140 - 150 ns amplitude 0.15 V again with en low
* ibias_dqs: 10 uA sourced from vdd into the port, as the bandgap does (design review, R11).
* out carries the delay line's gate (about 10 fF) and 10 fF of wire.
* Figures:
*   duty_err_ps   out's high time less half the period, worst of the two amplitudes
*   duty_small_ps, duty_large_ps   each amplitude's
*   delay_ps      differential zero crossing (rising) to out rising, amplitude 0.15 V
*   trip_up_mv, trip_dn_mv   differential input at which out rises, falls on the first ramp
*   hyst_mv       trip_up_mv less trip_dn_mv;  hyst_parked_mv  the same on the second ramp
*   parked_max_v, parked_min_v   out's extremes while parked (steady: both near one rail)
*   en_low_max_v  out's highest level while en is low
*   power_mw      vdd power at amplitude 0.15 V, bias included

.param tper=1.6666667n
.param cm={0.7*vddq}
Vdd vdd 0 {vdd}
Ib vdd ibias_dqs 10u
* amplitude, common mode, ramp and parked controls
Vamp amp 0 PWL(0 0.15 20n 0.15 20.1n 0.7 40n 0.7 40.1n 0.01 60n 0.01 60.1n 0 140n 0 140.1n 0.15)
Vcmc cmc 0 PWL(0 {cm} 40n {cm} 40.1n {vddq} 60n {vddq} 60.1n {cm} 100n {cm} 100.1n {vddq-0.02}
+ 140n {vddq-0.02} 140.1n {cm})
Vrmp rmp 0 PWL(0 0 60n 0 60.1n -0.04 80n 0.04 100n -0.04 120n 0.04 140n -0.04 140.1n 0)
Bp sp 0 V = v(cmc) + 0.5*v(amp)*sin(2*pi*time/tper) + 0.5*v(rmp)
Bn sn 0 V = v(cmc) - 0.5*v(amp)*sin(2*pi*time/tper) - 0.5*v(rmp)
Rp sp inp 25
Rn sn inn 25
Cp inp 0 250f
Cn inn 0 250f
Ven en 0 PWL(0 {vdd} 140n {vdd} 140.1n 0)

Xdut inp inn en out vdd 0 ibias_dqs dqs_rx
Cload out 0 20f

.tran 2p 150n 0 10p
* amplitude 0.15 V: the sine crosses zero upward at n T; pulse from 10 T on
.meas tran r1 when v(out)={vdd/2} rise=1 from={10*tper}
.meas tran f1a when v(out)={vdd/2} fall=1 from={10*tper}
.meas tran f1b when v(out)={vdd/2} fall=2 from={10*tper}
.meas tran duty_small_ps param='(ternary_fcn(f1a > r1, f1a, f1b)-r1-0.5*tper)*1e12'
.meas tran delay_ps param='(r1-10*tper)*1e12'
* amplitude 0.7 V, from 20 T on (33 ns)
.meas tran r2 when v(out)={vdd/2} rise=1 from={20*tper}
.meas tran f2a when v(out)={vdd/2} fall=1 from={20*tper}
.meas tran f2b when v(out)={vdd/2} fall=2 from={20*tper}
.meas tran duty_large_ps param='(ternary_fcn(f2a > r2, f2a, f2b)-r2-0.5*tper)*1e12'
.meas tran duty_err_ps param='max(abs(duty_small_ps),abs(duty_large_ps))'
* parked, from 42 ns (the pins settle) to 60 ns
.meas tran parked_max_v max v(out) from=42n to=60n
.meas tran parked_min_v min v(out) from=42n to=60n
* ramp: -40 mV at 60 ns to +40 mV at 80 ns, back to -40 mV at 100 ns (4 mV/ns)
.meas tran tu when v(out)={vdd/2} rise=1 from=61n to=80n
.meas tran td when v(out)={vdd/2} fall=1 from=80n to=100n
.meas tran trip_up_mv param='(-40+(tu-60n)*4e9)'
.meas tran trip_dn_mv param='(40-(td-80n)*4e9)'
.meas tran hyst_mv param='trip_up_mv-trip_dn_mv'
* the same at the parked common mode (VDDQ less 20 mV, so that a pin never passes VDDQ)
.meas tran tu2 when v(out)={vdd/2} rise=1 from=101n to=120n
.meas tran td2 when v(out)={vdd/2} fall=1 from=120n to=140n
.meas tran hyst_parked_mv param='(-40+(tu2-100n)*4e9)-(40-(td2-120n)*4e9)'
.meas tran en_low_max_v max v(out) from=141n to=150n
.meas tran iavg avg i(Vdd) from={6*tper} to={10*tper}
.meas tran power_mw param='-iavg*vdd*1e3'
.end

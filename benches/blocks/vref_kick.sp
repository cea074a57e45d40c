vref_kick: vref's ripple from the slicers' kickback through calsw's shunt, in calibration
* vref at code 34 feeds calsw's shunt (cal = 1) into din, loaded by 8 x 15 fF of slicer inputs
* and 30 fF of wire. One phase's four slicers kick din by an estimated 30 fC as they evaluate
* (about 7.5 fC each: some 2.5 fF of gate-drain overlap times the 1.8 V drain swing, and the
* tail node's swing on the gate-source capacitance) and give it back at precharge; each phase
* every 1.667 ns, taken here as uncancelled by the other phase's opposite kick (the worst case).
* The DAC buffers' input coupling onto vref (estimated at under 1 fC an edge) is left out.
* Figures: kick_vref_pp_mv, the ripple on vref (max - min) over the last 20 ns of 100 ns;
* kick_vref_shift_mv, its mean over those 20 ns less the level before the kicks (the string
* restores the mean over microseconds: the shift is not a steady error);
* kick_din_pp_mv, din's ripple; kick_din_err_mv, din less vref 10 ps before the last
* evaluation kick (97.667 ns), where the slicers sample in calibration.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
* ---- code 34 (100010)
Vk5 k5 0 {vdd}
Vk1 k1 0 {vdd}
Xrk vddq k5 0 0 0 k1 0 0 rk vref
Vcal cal 0 {vdd}
Vcalb calb 0 0
Vpad pad 0 {vddq}
Xsw pad rk cal calb din vdd 0 calsw
Cslicers din 0 120f
Cwire din 0 30f
* 30 fC out of din over 50 ps as the phase evaluates, back at precharge 0.833 ns later
Ikick_ev din 0 pulse(0 0.6m 1n 1p 1p 50p 1.6667n)
Ikick_pre 0 din pulse(0 0.6m 1.8333n 1p 1p 50p 1.6667n)

.control
tran 1p 100n 0 5p
let v0 = v(rk)[0]
let vmax = -1
let vmin = -1
let vavg = -1
let dmax = -1
let dmin = -1
let dsamp = -1
let rsamp = -1
meas tran vmax max v(rk) from=80n to=100n
meas tran vmin min v(rk) from=80n to=100n
meas tran vavg avg v(rk) from=80n to=100n
let kick_vref_pp_mv = (vmax - vmin)*1000
let kick_vref_shift_mv = (vavg - v0)*1000
meas tran dmax max v(din) from=80n to=100n
meas tran dmin min v(din) from=80n to=100n
let kick_din_pp_mv = (dmax - dmin)*1000
meas tran dsamp find v(din) at=97.657n
meas tran rsamp find v(rk) at=97.657n
let kick_din_err_mv = (dsamp - rsamp)*1000
print kick_vref_pp_mv kick_vref_shift_mv kick_din_pp_mv kick_din_err_mv
.endc
.end

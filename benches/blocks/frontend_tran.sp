frontend_tran: the DQ front end in the time domain, a DRAM-like edge through a matched line
* A 34 ohm driver with 250 fF and 100 ps edges drives an ideal 50 ohm, 1 ns line into the pad:
* pad_esd, odt (on), calsw (series gate on) and din's load (8 x 15 fF slicer inputs, 30 fF of
* wire), with the lane's 20 fF of estimated wire on the pad side (as in rx_lane). The driver
* pulls low for 5 ns, then releases to vddq (ODT idle level) as a step up, then pulls low again.
* Figures: levels at din (high and low, settled), the delay from the pad's 50% crossing to din's
* (ps), and din's 20-80% rise and fall times (ps).
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vodt vddq_odt 0 {vddq}
Ven en 0 0
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vvr vr 0 {0.7075*vddq}
* driver: a switch-like source, 34 ohm, low (0 V) or high (vddq)
Vdrv u 0 pwl(0 0 5n 0 5.1n {vddq} 15n {vddq} 15.1n 0)
Rdrv u dr 34
Cdrv dr 0 250f
T1 dr 0 pin 0 z0=50 td=1n
Xpad pin core vddq 0 pad_esd
Xodt core en vddq_odt 0 odt
Xcal core vr cal calb din vdd 0 calsw
Cw_core core 0 20f
Cslicers din 0 120f
Cw_din din 0 30f
.control
tran 1p 25n 0 5p
let q = v(vddq)[0]
let dlo = -1
let dhi = -1
let tp_r = -1
let td_r = -1
let tp_f = -1
let td_f = -1
let r20 = -1
let r80 = -1
let f80 = -1
let f20 = -1
meas tran dlo find v(din) at=4.9n
meas tran dhi find v(din) at=14.9n
let mid = (dlo + dhi)/2
let l20 = dlo + 0.2*(dhi - dlo)
let l80 = dlo + 0.8*(dhi - dlo)
meas tran tp_r when v(pin)=mid rise=1
meas tran td_r when v(din)=mid rise=1
meas tran tp_f when v(pin)=mid fall=1
meas tran td_f when v(din)=mid fall=1
meas tran r20 when v(din)=l20 rise=1
meas tran r80 when v(din)=l80 rise=1
meas tran f80 when v(din)=l80 fall=1
meas tran f20 when v(din)=l20 fall=1
let din_low_v = dlo
let din_high_v = dhi
let delay_rise_ps = (td_r - tp_r)*1e12
let delay_fall_ps = (td_f - tp_f)*1e12
let rise_2080_ps = (r80 - r20)*1e12
let fall_8020_ps = (f20 - f80)*1e12
print din_low_v din_high_v delay_rise_ps delay_fall_ps rise_2080_ps fall_8020_ps
.endc
.end

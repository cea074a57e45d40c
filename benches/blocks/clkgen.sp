clkgen design bench: skew, edges, duty cycle and phase error, divider and its reset
* A 600 MHz strobe (period T, rising at n T + T/4) comes through a bench buffer as strong as the
* delay line's output stage. clk0 and clk1 each carry 120 fF (four slicer clock inputs, the
* tree's latches, 40 fF of wire), clk150 30 fF. rst_b is low until 10.6 T, and again from 30.4 T
* to 33.6 T; each release comes 0.27 to 0.36 T before a rising edge of clk1.
* Figures (edges measured at vdd/2, from the 20th strobe period on):
*   skew_rise_ps   clk0 rising less clk1 falling      skew_fall_ps  clk0 falling less clk1 rising
*   duty0_err_ps   clk0's high time less in's          duty1_err_ps  clk1's low time less in's
*   phase_err_ps   clk1 rising less clk0 rising, less in's high time (clkgen's share, R9)
*   delay_ps       in rising to clk0 rising
*   edge_ps        slowest 20-80% edge of clk0 and clk1
*   c150_period_ps, c150_high_ps   clk150's period (4 T = 6666.7 ps) and high time
*   c150_delay_ps  clk0 falling to clk150 rising (the demultiplexers' margin is half a cycle)
*   rst_max_v      highest clk150 while rst_b is low (second reset)
*   realign_ps     first clk1 rising edge after each release to clk150's rise (worse of two;
*                  a count that slipped by a cycle would read a period)
*   power_mw       vdd power over 8 periods

.param tper=1.6666667n
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} {0.25*tper-20p} 40p 40p {0.5*tper-40p} {tper})
* bench buffer: the delay line's last two stages (0.72/2.15 then 1.32/4.0)
XD1n s1 src 0 0 sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XD1p s1 src vdb vdb sky130_fd_pr__pfet_01v8 w=2.15 l=0.15
XD2n in s1 0 0 sky130_fd_pr__nfet_01v8 w=1.32 l=0.15
XD2p in s1 vdb vdb sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
Cin in 0 10f
Vrst rst_b 0 PWL(0 0 {10.6*tper} 0 {10.6*tper+50p} {vdd} {30.4*tper} {vdd} {30.4*tper+50p} 0 {33.6*tper} 0
+ {33.6*tper+50p} {vdd})

Xdut in rst_b clk0 clk1 clk150 vdd 0 clkgen
Cl0 clk0 0 120f
Cl1 clk1 0 120f
Cl150 clk150 0 30f

.tran 2p {48*tper} 0 10p
* one steady period from 19 T (edges: in rises at about 19.28 T, clk0 and clk1 follow within
* 0.3 T at every corner)
.meas tran tin_r when v(in)={vdd/2} rise=1 from={19*tper}
.meas tran tin_f when v(in)={vdd/2} fall=1 from={19*tper}
.meas tran t0r when v(clk0)={vdd/2} rise=1 from={19.25*tper}
.meas tran t0f when v(clk0)={vdd/2} fall=1 from={19.6*tper}
.meas tran t1f when v(clk1)={vdd/2} fall=1 from={19.25*tper}
.meas tran t1r when v(clk1)={vdd/2} rise=1 from={19.6*tper}
.meas tran skew_rise_ps param='(t0r-t1f)*1e12'
.meas tran skew_fall_ps param='(t0f-t1r)*1e12'
.meas tran duty0_err_ps param='((t0f-t0r)-(tin_f-tin_r))*1e12'
.meas tran duty1_err_ps param='((t1r-t1f)-(tin_f-tin_r))*1e12'
.meas tran phase_err_ps param='((t1r-t0r)-(tin_f-tin_r))*1e12'
.meas tran delay_ps param='(t0r-tin_r)*1e12'
.meas tran e0r trig v(clk0) val={0.2*vdd} rise=1 from={19.25*tper} targ v(clk0) val={0.8*vdd} rise=1 from={19.25*tper}
.meas tran e0f trig v(clk0) val={0.8*vdd} fall=1 from={19.6*tper} targ v(clk0) val={0.2*vdd} fall=1 from={19.6*tper}
.meas tran e1r trig v(clk1) val={0.2*vdd} rise=1 from={19.6*tper} targ v(clk1) val={0.8*vdd} rise=1 from={19.6*tper}
.meas tran e1f trig v(clk1) val={0.8*vdd} fall=1 from={19.25*tper} targ v(clk1) val={0.2*vdd} fall=1 from={19.25*tper}
.meas tran edge_ps param='max(max(e0r,e0f),max(e1r,e1f))*1e12'
* divider, counting steadily between the resets
.meas tran c150a when v(clk150)={vdd/2} rise=1 from={18*tper}
.meas tran c150b when v(clk150)={vdd/2} rise=2 from={18*tper}
.meas tran c150f1 when v(clk150)={vdd/2} fall=1 from={18*tper}
.meas tran c150f2 when v(clk150)={vdd/2} fall=2 from={18*tper}
.meas tran c150_period_ps param='(c150b-c150a)*1e12'
.meas tran c150_high_ps param='(ternary_fcn(c150f1 > c150a, c150f1, c150f2)-c150a)*1e12'
* clk150 follows a clk1 rising edge (a clk0 falling edge) by less than a period
.meas tran k1x when v(clk1)={vdd/2} rise=1 from={18*tper}
.meas tran c150_delay_ps param='((c150a-k1x)-tper*floor((c150a-k1x)/tper))*1e12'
* reset: held low, then the first clk1 rising edge after each release raises clk150
.meas tran rst_max_v max v(clk150) from={30.4*tper+0.4n} to={33.6*tper}
.meas tran k1a when v(clk1)={vdd/2} rise=1 from={10.6*tper}
.meas tran c1a when v(clk150)={vdd/2} rise=1 from={10.6*tper}
.meas tran k1b when v(clk1)={vdd/2} rise=1 from={33.6*tper}
.meas tran c1b when v(clk150)={vdd/2} rise=1 from={33.6*tper}
.meas tran realign_ps param='max(c1a-k1a,c1b-k1b)*1e12'
.meas tran iavg avg i(Vdd) from={20*tper} to={28*tper}
.meas tran power_mw param='-iavg*vdd*1e3'
.end

Chosel DQS phase error under mismatch: pins to slicer clocks at code 127
* The bench `phase_mm` (signoff/lane.toml, row phase_error_sigma, design review L5). The circuit
* is the delay bench's (benches/blocks/delay.sp: the same strobe at the pins, pad_esd and odt on
* each pin, dqs_rx, dly_line, clkgen, the lane's wire loads and the clocked gates that clk0 and
* clk1 drive), copied here as it stands there; a change to one is made to both.
* One mismatch sample a run (signoff draws the kit's mismatch once a run, with its seed), at code
* 127, the longest path, where the spread is largest: with 20 samples the sigma was 18.6, 22.6
* and 32.6 ps at codes 0, 64 and 127 at tt, and 25.0, 29.6 and 45.9 ps at ss (this deck run by
* hand at three codes, `foreach kk 127`; one code keeps the row's 60 runs short in CI). As in
* the delay bench: d0 from the 2nd rising differential crossing of the pins to clk0's 2nd
* rising edge, d1 from the 2nd falling crossing to clk1's 2nd rising edge, phase error d1 - d0.
* Figures (ps):
*   pe_c127                  the phase error at the code, signed
*   phase_err_ps             the signed phase error of the code where its magnitude is largest
*                            (with one code, that code's; its spread over samples is the row's sigma)
* Sentinels: every measure starts at -1; one left there prints "PHASE MISS code K" and no
* figure, so the row fails (design review, R12).

.param T=1.6666667n

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vodt vddq_odt 0 {vddq}

* ---- strobe: each pin from a source behind 40 ohm (the package trace's impedance), against the
* 48 ohm ODT to VDDQ; open-circuit levels set so that the pins carry the strobe that the channel
* leaves: common mode 0.729 VDDQ, differential amplitude 0.292 VDDQ (+-0.35 V at tt), a 600 MHz
* sine (the channel passes little but the fundamental: at tt the driver, channel, pads and ODT
* gave +-0.35 V and 1.26 V/ns at the crossings, the sine 1.32 V/ns). DQS_t starts low.
.param cmq={0.729*vddq} ampq={0.146*vddq}
Bst st 0 V = {cmq - 40/48*(vddq - cmq)} - {ampq*88/48}*cos(2*pi*time/{T})
Bsc sc 0 V = {cmq - 40/48*(vddq - cmq)} + {ampq*88/48}*cos(2*pi*time/{T})
Rst st dqs_t 40
Rsc sc dqs_c 40
* the differential pin voltage, for the measures only
Bpin pin 0 V = v(dqs_t) - v(dqs_c)

* ---- the strobe path (cells/rx_lane.spice, "DQS path")
xpad_t dqs_t dqst_c vddq 0 pad_esd
xodt_t dqst_c odt_en_b vddq_odt 0 odt
xpad_c dqs_c dqsc_c vddq 0 pad_esd
xodt_c dqsc_c odt_en_b vddq_odt 0 odt
* the bandgap's 10 uA for dqs_rx (bgr, as in the lane)
xbgr vdd 0 vbg ibias_dac ibias_dqs bgr
XMd ibias_dac ibias_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdqsrx dqst_c dqsc_c dqs_en dqs vdd 0 ibias_dqs dqs_rx
xdly dqs dly_en dqsd dl6 dl5 dl4 dl3 dl2 dl1 dl0 vdd 0 dly_line
xclk dqsd rst_b clk0 clk1 clk150 vdd 0 clkgen
Cw_dqs dqs 0 10f
Cw_dqsd dqsd 0 10f
Cw_clk0 clk0 0 40f
Cw_clk1 clk1 0 40f
Cw_clk150 clk150 0 20f
Vodten odt_en_b 0 0
Vdqsen dqs_en 0 {vdd}
Vdlyen dly_en 0 {vdd}
Vrst rst_b 0 {vdd}

* ---- the clocks' loads in the lane, as the clocked devices' gates: each clock drives four
* comparators (strongarm: its clock inverter 2/4.2 onto the latch's 32 um supply switch, the
* 2.2 um tail, two 0.6 um precharge devices) and its phase's muxtree (its clock inverter
* 0.65/1.3 onto 1.68 um n and 1.26 um p gates; 5.27 um n and 6.34 um p on the clock, the
* inverter included); clk0 also drives both demux4 (each: its clock inverter 0.65/1.3 onto
* 1.91 um n and 3.36 um p; 1.68 um n and 4.02 um p on the clock). Gates whose channel sits
* between rails are taken with source and drain on their rail (a MOS capacitor).
.subckt clkload clk vdd vss nd=0
* four comparators: clock inverters, and the supply switches' gates behind them
XIn cb clk vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=8
XIp cb clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
XSw vdd cb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16
XTl vss clk vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 nf=4
XPc vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=4
* muxtree: clock inverter, its complement's gates, the clock's other gates
XMn mb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp mb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMbn vss mb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMbp vdd mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMcn vss clk vss vss sky130_fd_pr__nfet_01v8 w=4.62 l=0.15
XMcp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15
.ends clkload
.subckt demuxload clk vdd vss
XDn db clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XDp db clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XDbn vss db vss vss sky130_fd_pr__nfet_01v8 w=1.91 l=0.15
XDbp vdd db vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XDcn vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XDcp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4.02 l=0.15
.ends demuxload
xl0 clk0 vdd 0 clkload
xl1 clk1 vdd 0 clkload
xm0 clk0 vdd 0 demuxload
xm1 clk0 vdd 0 demuxload

* ---- the code, held on the pins for each run: a 0/1 source a bit, at vdd on the pin
Vk6 k6 0 0
Vk5 k5 0 0
Vk4 k4 0 0
Vk3 k3 0 0
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Edl6 dl6 0 k6 0 {vdd}
Edl5 dl5 0 k5 0 {vdd}
Edl4 dl4 0 k4 0 {vdd}
Edl3 dl3 0 k3 0 {vdd}
Edl2 dl2 0 k2 0 {vdd}
Edl1 dl1 0 k1 0 {vdd}
Edl0 dl0 0 k0 0 {vdd}

.control
set noaskquit
option noinit
* the first run stops at 9 ns; each later one 0.5 ns plus 40 ps a code step after the clk1 edge
* that the code before gave
let tstop_ns = 9
let nedge = 2
let nmiss = 0
let pemax = -1
let peworst = 0
let kprev = 0
foreach kk 127
  let kc = $kk
  let bits = kc
  let b6 = floor(bits / 64)
  let bits = bits - 64 * b6
  let b5 = floor(bits / 32)
  let bits = bits - 32 * b5
  let b4 = floor(bits / 16)
  let bits = bits - 16 * b4
  let b3 = floor(bits / 8)
  let bits = bits - 8 * b3
  let b2 = floor(bits / 4)
  let bits = bits - 4 * b2
  let b1 = floor(bits / 2)
  let b0 = bits - 2 * b1
  alter vk6 dc = $&b6
  alter vk5 dc = $&b5
  alter vk4 dc = $&b4
  alter vk3 dc = $&b3
  alter vk2 dc = $&b2
  alter vk1 dc = $&b1
  alter vk0 dc = $&b0
  let tpr = -1
  let tpf = -1
  let tc0 = -1
  let tc1 = -1
  if kc > 0
    let tstop_ns = tstop_ns + 0.04 * (kc - kprev)
  end
  let tstop = tstop_ns * 1e-9
  tran 10p $&tstop 0 10p
  let vh = 0.5 * mean(v(vdd))
  meas tran tpr when v(pin)=0 rise=$&nedge
  meas tran tpf when v(pin)=0 fall=$&nedge
  meas tran tc0 when v(clk0)=$&vh rise=$&nedge
  meas tran tc1 when v(clk1)=$&vh rise=$&nedge
  if tpr < 0 | tpf < 0 | tc0 < 0 | tc1 < 0
    echo "PHASE MISS code $&kc: pins rise $&tpr fall $&tpf, clk0 $&tc0, clk1 $&tc1 (-1: not found)"
    let nmiss = nmiss + 1
  else
    let d0 = (tc0 - tpr) * 1e12
    let d1 = (tc1 - tpf) * 1e12
    let pe = d1 - d0
    echo "PHASETAB $&kc $&d0 $&d1 $&pe"
    echo "pe_c$kk = $&pe"
    if abs(pe) > pemax
      let pemax = abs(pe)
      let peworst = pe
    end
    let tstop_ns = (tc1 * 1e9) + 0.5
  end
  let kprev = kc
  destroy all
end
if nmiss > 0
  echo "PHASE MISS: $&nmiss codes without an edge; no figure is printed"
else
  echo "phase_err_ps = $&peworst"
end
.endc
.end

Chosel DQS delay: pins to slicer clocks at every code, range, step and phase error
* The bench `delay` (signoff/lane.toml). The strobe path as in cells/rx_lane.spice: the DQS
* pins (pad_esd and odt on each) carrying the strobe that the channel leaves there, dqs_rx,
* dly_line and clkgen, with the lane's wire loads and, on clk0 and clk1, the gates that the
* lane's cells hang on them: four strongarm comparators a phase, that phase's muxtree, and on
* clk0 the two demux4 (both shift on clk0); clkgen's divider drives both demux4 on clk150.
* The strobe: a VDDQ-referenced differential 600 MHz sine from a source behind 40 ohm on each
* pin, against the 48 ohm ODT to VDDQ (it stands in for the bench DRAM driver and the board
* channel: docs/notes/delay-bench.md), DQS_t low (preamble) at the start.
*
* Every one of the 128 codes is measured by simulation, in one transient that steps the code
* while the strobe runs (no code's figure is composed from others'):
*   code 0 is held from the operating point to t1 = 3.5 T and measured as a fresh start is: on
*   the 2nd rising and falling crossings of the pins and the 2nd rising edges of clk0 and clk1
*   (the strobe's first edge carries the receiver's start from its DC levels:
*   docs/notes/delay-bench.md);
*   code k (1..127) is held from t(k) = t1 + (k-1) S to t(k) + S, S = 1.75 T (3.5 UI), set by
*   seven PULSE sources that count in binary, each step a 50 ps ramp centred on t(k) (the pins'
*   sine sets no breakpoint, so no step can meet one: docs/notes/coincident-breakpoints.md).
*   clk0 and clk1 are the delayed strobe and its complement (clkgen has no divider on them), so
*   a glitch that a step may make in the tree (design review, R6: a step of two or more tree
*   levels while pulses run) leaves no state behind on them. The chain before the tree does not
*   change with the code, so the selected tap carries the strobe at once.
*   Code k is read on the tree's output (xdly.m40): its first rising and first falling edge
*   between t(k) + 0.7 ns and t(k) + S - 0.4 ns, a span of 1.82 ns that always holds both; then
*   clk0's first rising edge within half a period after m40's rise, and clk1's after m40's fall.
*   0.7 ns: the edge entered the tree after the step's select lines had settled (with 0.4 ns and
*   S = 1.5 T, code 80 at ss, three tree levels stepped, read 17 ps early on an m40 edge 0.43 ns
*   after its step: docs/notes/delay-bench-time.md); 0.4 ns: the edge has left the fine stage
*   before the next step switches its loads.
*   The pins' crossing that made each edge is the one of the same polarity that lies within half
*   a period of the previous code's delay (adjacent codes differ by tens of ps); a code whose
*   delay moved by more than a quarter period from the code before is named as a miss.
* For each code:
*   d0 = clk0's rising edge (vdd/2) less the rising crossing of v(dqs_t) - v(dqs_c) that made it
*   d1 = clk1's rising edge less the falling crossing that made it (clk1 rises from DQS falling)
*   phase error = d1 - d0 = (clk1 - clk0) - 1 UI, as the pins' crossings are 1 UI apart
* Sentinels: every measure starts at -1; a measure left at -1 prints "DELAY MISS code K ..."
* and the figures are not printed, so the rows fail (design review, R12).
* Figures (ps):
*   range_ps      d0 of code 127 less d0 of code 0
*   step_ps       largest d0(k+1) - d0(k) over k; step_code: the k+1 where it occurs
*   min_step_ps   smallest adjacent step (above 0 for a monotonic line)
*   phase_err_ps  largest |d1 - d0| over codes; phase_err_code: where it occurs
*   phase_err_mean_ps   mean of d1 - d0 over the codes (the model's nominal phase error)
*   delay0_ps     d0 at code 0
* and the table "DELTAB code d0 d1 d1-d0" of every code in the log.
* Time step at most 10 ps (10 against 5 ps moved the delays by 2 to 4 ps at codes 0 and 127,
* tt; 20 ps by 11 to 21 ps: docs/notes/delay-bench.md). Only the pins, clk0, clk1, vdd and the
* tree's output are kept. Cost, and the comparison with one fresh transient a code:
* docs/notes/delay-bench-time.md.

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

* ---- the code: a binary counter of PULSE sources, one a bit (0/1, at vdd on the pin); bit b
* first rises at t1 + (2^b - 1) S, stays for 2^b S and repeats every 2^(b+1) S
.param S={1.75*T} t1={3.5*T} tr=50p
Vk0 k0 0 PULSE(0 1 {t1 - tr/2} {tr} {tr} {S - tr} {2*S})
Vk1 k1 0 PULSE(0 1 {t1 + S - tr/2} {tr} {tr} {2*S - tr} {4*S})
Vk2 k2 0 PULSE(0 1 {t1 + 3*S - tr/2} {tr} {tr} {4*S - tr} {8*S})
Vk3 k3 0 PULSE(0 1 {t1 + 7*S - tr/2} {tr} {tr} {8*S - tr} {16*S})
Vk4 k4 0 PULSE(0 1 {t1 + 15*S - tr/2} {tr} {tr} {16*S - tr} {32*S})
Vk5 k5 0 PULSE(0 1 {t1 + 31*S - tr/2} {tr} {tr} {32*S - tr} {64*S})
Vk6 k6 0 PULSE(0 1 {t1 + 63*S - tr/2} {tr} {tr} {64*S - tr} {128*S})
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
* the numbers of the netlist's T, t1 and S (the control language does not read .param)
let per = 1.6666667e-9
let t1 = 3.5 * per
let slot = 1.75 * per
* code 127's last tree edge comes by t1 + 127 S - 0.4 ns, its clock edge within half a period
* after it; the counter wraps to code 0 at t1 + 127 S, after code 127's tree edges
let tstop = t1 + 127 * slot + 0.5e-9
save pin clk0 clk1 vdd xdly.m40
tran 10p $&tstop 0 10p
let vh = 0.5 * mean(v(vdd))
let nmiss = 0
let dfirst = 0
let dprev = 0
let dprev1 = 0
let dlast = 0
let stepmax = -1e9
let stepmin = 1e9
let stepcode = -1
let pemax = -1
let pecode = -1
let pesum = 0
let kc = 0
while kc < 128
  let tpr = -1
  let tpf = -1
  let tc0 = -1
  let tc1 = -1
  let tmr = -1
  let tmf = -1
  let jump = 0
  if kc = 0
    meas tran tpr when v(pin)=0 rise=2
    meas tran tpf when v(pin)=0 fall=2
    meas tran tc0 when v(clk0)=$&vh rise=2
    meas tran tc1 when v(clk1)=$&vh rise=2
  else
    let ws = t1 + (kc - 1) * slot + 0.7e-9
    let we = t1 + kc * slot - 0.4e-9
    meas tran tmr when v(xdly.m40)=$&vh rise=1 from=$&ws to=$&we
    meas tran tmf when v(xdly.m40)=$&vh fall=1 from=$&ws to=$&we
    if tmr > 0 & tmf > 0
      let we = tmr + 0.5 * per
      meas tran tc0 when v(clk0)=$&vh rise=1 from=$&tmr to=$&we
      let we = tmf + 0.5 * per
      meas tran tc1 when v(clk1)=$&vh rise=1 from=$&tmf to=$&we
    end
    if tc0 > 0 & tc1 > 0
      let pa = tc0 - dprev * 1e-12 - 0.5 * per
      let pb = pa + per
      meas tran tpr when v(pin)=0 rise=1 from=$&pa to=$&pb
      let pa = tc1 - dprev1 * 1e-12 - 0.5 * per
      let pb = pa + per
      meas tran tpf when v(pin)=0 fall=1 from=$&pa to=$&pb
    end
  end
  if tpr < 0 | tpf < 0 | tc0 < 0 | tc1 < 0
    echo "DELAY MISS code $&kc: pins rise $&tpr fall $&tpf, m40 rise $&tmr fall $&tmf, clk0 $&tc0, clk1 $&tc1 (-1: not found)"
    let nmiss = nmiss + 1
  else
    let d0 = (tc0 - tpr) * 1e12
    let d1 = (tc1 - tpf) * 1e12
    if kc > 0
      if abs(d0 - dprev) > 0.25 * per * 1e12 | abs(d1 - dprev1) > 0.25 * per * 1e12
        let jump = 1
      end
    end
    if jump = 1
      echo "DELAY MISS code $&kc: d0 $&d0 ps, d1 $&d1 ps, more than a quarter period from the code before ($&dprev, $&dprev1)"
      let nmiss = nmiss + 1
    else
      let pe = d1 - d0
      echo "DELTAB $&kc $&d0 $&d1 $&pe"
      let pesum = pesum + pe
      if abs(pe) > pemax
        let pemax = abs(pe)
        let pecode = kc
      end
      if kc = 0
        let dfirst = d0
      else
        let st = d0 - dprev
        if st > stepmax
          let stepmax = st
          let stepcode = kc
        end
        if st < stepmin
          let stepmin = st
        end
      end
      let dprev = d0
      let dprev1 = d1
      let dlast = d0
    end
  end
  let kc = kc + 1
end
if nmiss > 0
  echo "DELAY MISS: $&nmiss codes without an edge; no figure is printed"
else
  let range = dlast - dfirst
  let pemean = pesum / 128
  echo "range_ps = $&range"
  echo "step_ps = $&stepmax"
  echo "step_code = $&stepcode"
  echo "min_step_ps = $&stepmin"
  echo "phase_err_ps = $&pemax"
  echo "phase_err_code = $&pecode"
  echo "phase_err_mean_ps = $&pemean"
  echo "delay0_ps = $&dfirst"
end
.endc
.end

dly_line mismatch bench: delay and duty-cycle error at three static codes, one sample a run
* For `signoff sim signoff/lane.toml dly_line_mm --corner tt --samples N -j 1`: the kit's
* mismatch is drawn once a run and kept across the three codes (0, 64 and 127, one transient
* each, the code held on its pins). A 600 MHz strobe through two bench inverters drives the
* line; out carries 20 fF (the clock generator's input and its wire).
* Figures: duty_c<code> (out's high time less in's, third pulse) and delay_c<code>, in ps.
.param T=1.6666667n
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} {0.25*T-20p} 40p 40p {0.5*T-40p} {T})
XD1n s1 src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD1p s1 src vdb vdb sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XD2n in s1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD2p in s1 vdb vdb sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
Ven en 0 {vdd}
.param c6v=0 c5v=0 c4v=0 c3v=0 c2v=0 c1v=0 c0v=0
Vc0 c0 0 {c0v*vdd}
Vc1 c1 0 {c1v*vdd}
Vc2 c2 0 {c2v*vdd}
Vc3 c3 0 {c3v*vdd}
Vc4 c4 0 {c4v*vdd}
Vc5 c5 0 {c5v*vdd}
Vc6 c6 0 {c6v*vdd}
Xdut in en out c6 c5 c4 c3 c2 c1 c0 vdd 0 dly_line
Cload out 0 20f
.control
set noaskquit
foreach cc 0 64 127
  let c = $cc
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  alterparam c0v = $&b0
  alterparam c1v = $&b1
  alterparam c2v = $&b2
  alterparam c3v = $&b3
  alterparam c4v = $&b4
  alterparam c5v = $&b5
  alterparam c6v = $&b6
  reset
  tran 10p 10n 0 10p
  let vh = 0.5*mean(v(vdd))
  meas tran ti when v(in)=$&vh rise=3
  meas tran tfi when v(in)=$&vh fall=3
  meas tran tr when v(out)=$&vh rise=3
  meas tran tf when v(out)=$&vh fall=3
  let du = (tf - tr - (tfi-ti))*1e12
  let dd = (tr - ti)*1e12
  echo "duty_c$cc = $&du"
  echo "delay_c$cc = $&dd"
  destroy all
end
.endc
.end

* xbar_design: the tap-assignment crossbar alone (design bench).
* One xbar with its load in the lane: a muxtree on its outputs (clk high, dm1 low, so that one
* history's gate is on and that y carries the muxtree's xo), q loaded by 35 fF. The four slicer
* outputs step through a 4-bit Gray code (one changes at a time, every 0.5 ns, 40 ps edges,
* ideal), 32 steps, under four assignments in turn: history h takes slicer (h + j) mod 4,
* j = 0..3, so every history takes every slicer once.
* Figures:
*   failures   y_h against s_k(h) at the end of each step, every history, step and assignment
*   tpd_ps     worst delay from s at 50 % to y at 50 %
*   tset_ps    worst delay from s at 50 % to y settled within 10 % of its rail
*   cin_s_ff   charge that s0 draws from its source over its edges, over vdd: its input load
*   missed     steps whose measure found no crossing where y changed (each is named); the
*              delays are printed only when none is missed (R12)

Vdd vdd 0 {vdd}
* slicer outputs: Gray-code bit k is a square wave of period 2^(k+2) steps, high from step 2^k
* to 2^k + 2^(k+1); 50 % crossings on the step boundaries (t = 1 ns + i x 0.5 ns)
Vu0 su0 0 pulse(0 1 1.48n 40p 40p 0.96n 2n)
Vu1 su1 0 pulse(0 1 1.98n 40p 40p 1.96n 4n)
Vu2 su2 0 pulse(0 1 2.98n 40p 40p 3.96n 8n)
Vu3 su3 0 pulse(0 1 4.98n 40p 40p 7.96n 16n)
Es0 s0x 0 su0 0 {vdd}
* s0 through a 0 V source, to read its charge
Vm0 s0x s0 0
Es1 s1 0 su1 0 {vdd}
Es2 s2 0 su2 0 {vdd}
Es3 s3 0 su3 0 {vdd}
* assignment bits: unit sources scaled to vdd, set by the control section
Va0 ua0 0 0
Va1 ua1 0 0
Va2 ua2 0 0
Va3 ua3 0 0
Va4 ua4 0 0
Va5 ua5 0 0
Va6 ua6 0 0
Va7 ua7 0 0
Va8 ua8 0 0
Va9 ua9 0 0
Va10 ua10 0 0
Va11 ua11 0 0
Va12 ua12 0 0
Va13 ua13 0 0
Va14 ua14 0 0
Va15 ua15 0 0
Ea0 a0 0 ua0 0 {vdd}
Ea1 a1 0 ua1 0 {vdd}
Ea2 a2 0 ua2 0 {vdd}
Ea3 a3 0 ua3 0 {vdd}
Ea4 a4 0 ua4 0 {vdd}
Ea5 a5 0 ua5 0 {vdd}
Ea6 a6 0 ua6 0 {vdd}
Ea7 a7 0 ua7 0 {vdd}
Ea8 a8 0 ua8 0 {vdd}
Ea9 a9 0 ua9 0 {vdd}
Ea10 a10 0 ua10 0 {vdd}
Ea11 a11 0 ua11 0 {vdd}
Ea12 a12 0 ua12 0 {vdd}
Ea13 a13 0 ua13 0 {vdd}
Ea14 a14 0 ua14 0 {vdd}
Ea15 a15 0 ua15 0 {vdd}
Vck clk 0 {vdd}
Vdm dm1 0 0

xx s3 s2 s1 s0 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ y7 y6 y5 y4 y3 y2 y1 y0 vdd 0 xbar
xt y7 y6 y5 y4 y3 y2 y1 y0 dm1 clk q vdd 0 muxtree
* q's load in the lane: 20 fF of wire, the other phase's dm1, a demux4 input (about 35 fF)
Cq q 0 35f

.control
let nfail = 0
let nmiss = 0
let worst = 0
let worstset = 0
let qin = 0
let nq = 0
let dt = 1e-12
foreach j 0 1 2 3
* history h takes slicer k = (h + j) mod 4: a[2h] = k mod 2, a[2h+1] = k div 2
  foreach h 0 1 2 3 4 5 6 7
    let k = $h + $j - 4*floor(($h + $j)/4)
    let b0 = k - 2*floor(k/2)
    let b1 = floor(k/2)
    let i0 = 2*$h
    let i1 = 2*$h + 1
    alter Va$&i0 dc = $&b0
    alter Va$&i1 dc = $&b1
  end
  tran 1p 17n 0 20p
  linearize v(vdd) v(s0) v(s1) v(s2) v(s3) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) vm0#branch
  let vd = v(vdd)[0]
* input charge of s0 over its sixteen edges (0 to 17 ns), both directions counted
  let qin = qin + mean(abs(vm0#branch))*17e-9
  let nq = nq + 1
  foreach h 0 1 2 3 4 5 6 7
    let k = $h + $j - 4*floor(($h + $j)/4)
    if k eq 0
      let sv = v(s0)
    end
    if k eq 1
      let sv = v(s1)
    end
    if k eq 2
      let sv = v(s2)
    end
    if k eq 3
      let sv = v(s3)
    end
    let yv = v(y$h)
    let i = 1
    while i < 32
      let tb = 1e-9 + i*0.5e-9
      let ia = floor(tb/dt + 0.5)
      let ie = floor((tb + 0.45e-9)/dt + 0.5)
      let ip = floor((tb - 0.05e-9)/dt + 0.5)
* the value at the end of the step against the slicer's
      let ye = yv[ie] gt vd/2
      let se = sv[ie] gt vd/2
      if ye ne se
        let nfail = nfail + 1
        echo xbar: assignment $j history $h step $&i: y $&ye, s $&se
      end
      let yp = yv[ip] gt vd/2
      if yp ne ye
* y changed at this boundary: time its crossings (sentinels first, R12)
        let t50 = -1
        let tst = -1
        let seg = yv[ia,ie]
        let ns = length(seg)
        let idx = vector(ns)
        if ye eq 1
          let past = seg gt vd/2
          let band = seg lt 0.9*vd
        else
          let past = seg lt vd/2
          let band = seg gt 0.1*vd
        end
        if vecmax(past) gt 0
          let t50 = vecmin(past*idx + (1 - past)*1e9)*dt
          let tst = (vecmax(band*idx) + 1)*dt
        end
        if t50 lt 0
          let nmiss = nmiss + 1
          echo xbar: assignment $j history $h step $&i: no crossing found, measure missed
        else
          if t50 gt worst
            let worst = t50
          end
          if tst gt worstset
            let worstset = tst
          end
        end
      end
      let i = i + 1
    end
  end
end
let cin_s_ff = 1e15*qin/nq/(2*8)/vd
let tpd_ps = worst*1e12
let tset_ps = worstset*1e12
echo failures = $&nfail
echo missed = $&nmiss
if nmiss eq 0
  echo tpd_ps = $&tpd_ps
  echo tset_ps = $&tset_ps
end
echo cin_s_ff = $&cin_s_ff
.endc
.end

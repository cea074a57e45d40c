switches: candidate devices for calsw's gates, conductance per um and off leakage
* Each candidate is 10 um wide, its gate at vdd (NMOS) or 0 V (PMOS, well on vdd), its two
* terminals held at the same pad level; conductance Re(Y) at 1 MHz in mS per um of width
* (g_DEV_LEVEL). Then the native shunt at l 0.5, 0.7 and 0.9: on resistance from 0.58 and
* 0.82 VDDQ (r_sh_L_lo/hi, ohm), and off leakage with vref at 0.82 VDDQ, din at 0.45 V, gate at
* 0 V (leak_sh_L_na). Kept as the record of docs/notes/calsw-series-gate.md.
Vvdd vdd 0 {vdd}
Vsl05lo sl05lo 0 {0.58*vddq}
Vdl05lo dl05lo 0 {0.58*vddq-0.01}
Xsl05lo sl05lo vdd dl05lo 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2
Vsl05hi sl05hi 0 {0.82*vddq}
Vdl05hi dl05hi 0 {0.82*vddq-0.01}
Xsl05hi sl05hi vdd dl05hi 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2
Vlsl05 lsl05 0 {0.82*vddq}
Vldl05 ldl05 0 0.45
Xll05 lsl05 0 ldl05 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2
Vsl07lo sl07lo 0 {0.58*vddq}
Vdl07lo dl07lo 0 {0.58*vddq-0.01}
Xsl07lo sl07lo vdd dl07lo 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 nf=2
Vsl07hi sl07hi 0 {0.82*vddq}
Vdl07hi dl07hi 0 {0.82*vddq-0.01}
Xsl07hi sl07hi vdd dl07hi 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 nf=2
Vlsl07 lsl07 0 {0.82*vddq}
Vldl07 ldl07 0 0.45
Xll07 lsl07 0 ldl07 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 nf=2
Vsl09lo sl09lo 0 {0.58*vddq}
Vdl09lo dl09lo 0 {0.58*vddq-0.01}
Xsl09lo sl09lo vdd dl09lo 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
Vsl09hi sl09hi 0 {0.82*vddq}
Vdl09hi dl09hi 0 {0.82*vddq-0.01}
Xsl09hi sl09hi vdd dl09hi 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
Vlsl09 lsl09 0 {0.82*vddq}
Vldl09 ldl09 0 0.45
Xll09 lsl09 0 ldl09 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
Vnlvt0p45 anlvt0p45 0 dc 0.45 ac 1
Vbnlvt0p45 bnlvt0p45 0 dc 0.45
Xnlvt0p45 anlvt0p45 vdd bnlvt0p45 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Vnlvt0p85 anlvt0p85 0 dc 0.85 ac 1
Vbnlvt0p85 bnlvt0p85 0 dc 0.85
Xnlvt0p85 anlvt0p85 vdd bnlvt0p85 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Vnlvt1p05 anlvt1p05 0 dc 1.05 ac 1
Vbnlvt1p05 bnlvt1p05 0 dc 1.05
Xnlvt1p05 anlvt1p05 vdd bnlvt1p05 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Vnlvt1p26 anlvt1p26 0 dc 1.26 ac 1
Vbnlvt1p26 bnlvt1p26 0 dc 1.26
Xnlvt1p26 anlvt1p26 vdd bnlvt1p26 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Vnstd0p45 anstd0p45 0 dc 0.45 ac 1
Vbnstd0p45 bnstd0p45 0 dc 0.45
Xnstd0p45 anstd0p45 vdd bnstd0p45 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vnstd0p85 anstd0p85 0 dc 0.85 ac 1
Vbnstd0p85 bnstd0p85 0 dc 0.85
Xnstd0p85 anstd0p85 vdd bnstd0p85 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vnstd1p05 anstd1p05 0 dc 1.05 ac 1
Vbnstd1p05 bnstd1p05 0 dc 1.05
Xnstd1p05 anstd1p05 vdd bnstd1p05 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vnstd1p26 anstd1p26 0 dc 1.26 ac 1
Vbnstd1p26 bnstd1p26 0 dc 1.26
Xnstd1p26 anstd1p26 vdd bnstd1p26 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Vnnat0p45 annat0p45 0 dc 0.45 ac 1
Vbnnat0p45 bnnat0p45 0 dc 0.45
Xnnat0p45 annat0p45 vdd bnnat0p45 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
Vnnat0p85 annat0p85 0 dc 0.85 ac 1
Vbnnat0p85 bnnat0p85 0 dc 0.85
Xnnat0p85 annat0p85 vdd bnnat0p85 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
Vnnat1p05 annat1p05 0 dc 1.05 ac 1
Vbnnat1p05 bnnat1p05 0 dc 1.05
Xnnat1p05 annat1p05 vdd bnnat1p05 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
Vnnat1p26 annat1p26 0 dc 1.26 ac 1
Vbnnat1p26 bnnat1p26 0 dc 1.26
Xnnat1p26 annat1p26 vdd bnnat1p26 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
Vplvt0p45 aplvt0p45 0 dc 0.45 ac 1
Vbplvt0p45 bplvt0p45 0 dc 0.45
Xplvt0p45 aplvt0p45 0 bplvt0p45 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Vplvt0p85 aplvt0p85 0 dc 0.85 ac 1
Vbplvt0p85 bplvt0p85 0 dc 0.85
Xplvt0p85 aplvt0p85 0 bplvt0p85 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Vplvt1p05 aplvt1p05 0 dc 1.05 ac 1
Vbplvt1p05 bplvt1p05 0 dc 1.05
Xplvt1p05 aplvt1p05 0 bplvt1p05 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Vplvt1p26 aplvt1p26 0 dc 1.26 ac 1
Vbplvt1p26 bplvt1p26 0 dc 1.26
Xplvt1p26 aplvt1p26 0 bplvt1p26 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Vpstd0p45 apstd0p45 0 dc 0.45 ac 1
Vbpstd0p45 bpstd0p45 0 dc 0.45
Xpstd0p45 apstd0p45 0 bpstd0p45 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
Vpstd0p85 apstd0p85 0 dc 0.85 ac 1
Vbpstd0p85 bpstd0p85 0 dc 0.85
Xpstd0p85 apstd0p85 0 bpstd0p85 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
Vpstd1p05 apstd1p05 0 dc 1.05 ac 1
Vbpstd1p05 bpstd1p05 0 dc 1.05
Xpstd1p05 apstd1p05 0 bpstd1p05 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
Vpstd1p26 apstd1p26 0 dc 1.26 ac 1
Vbpstd1p26 bpstd1p26 0 dc 1.26
Xpstd1p26 apstd1p26 0 bpstd1p26 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
.control
op
let r_sh_l05_lo = abs(0.01/i(vdl05lo))
let r_sh_l05_hi = abs(0.01/i(vdl05hi))
let leak_sh_l05_na = abs(i(vldl05))*1e9
let r_sh_l07_lo = abs(0.01/i(vdl07lo))
let r_sh_l07_hi = abs(0.01/i(vdl07hi))
let leak_sh_l07_na = abs(i(vldl07))*1e9
let r_sh_l09_lo = abs(0.01/i(vdl09lo))
let r_sh_l09_hi = abs(0.01/i(vdl09hi))
let leak_sh_l09_na = abs(i(vldl09))*1e9
print r_sh_l05_lo r_sh_l05_hi leak_sh_l05_na r_sh_l07_lo r_sh_l07_hi leak_sh_l07_na r_sh_l09_lo r_sh_l09_hi leak_sh_l09_na
ac lin 1 1e6 1e6
let g_nlvt_0p45 = real(-i(vnlvt0p45))*1e3/10
let g_nlvt_0p85 = real(-i(vnlvt0p85))*1e3/10
let g_nlvt_1p05 = real(-i(vnlvt1p05))*1e3/10
let g_nlvt_1p26 = real(-i(vnlvt1p26))*1e3/10
print g_nlvt_0p45 g_nlvt_0p85 g_nlvt_1p05 g_nlvt_1p26
let g_nstd_0p45 = real(-i(vnstd0p45))*1e3/10
let g_nstd_0p85 = real(-i(vnstd0p85))*1e3/10
let g_nstd_1p05 = real(-i(vnstd1p05))*1e3/10
let g_nstd_1p26 = real(-i(vnstd1p26))*1e3/10
print g_nstd_0p45 g_nstd_0p85 g_nstd_1p05 g_nstd_1p26
let g_nnat_0p45 = real(-i(vnnat0p45))*1e3/10
let g_nnat_0p85 = real(-i(vnnat0p85))*1e3/10
let g_nnat_1p05 = real(-i(vnnat1p05))*1e3/10
let g_nnat_1p26 = real(-i(vnnat1p26))*1e3/10
print g_nnat_0p45 g_nnat_0p85 g_nnat_1p05 g_nnat_1p26
let g_plvt_0p45 = real(-i(vplvt0p45))*1e3/10
let g_plvt_0p85 = real(-i(vplvt0p85))*1e3/10
let g_plvt_1p05 = real(-i(vplvt1p05))*1e3/10
let g_plvt_1p26 = real(-i(vplvt1p26))*1e3/10
print g_plvt_0p45 g_plvt_0p85 g_plvt_1p05 g_plvt_1p26
let g_pstd_0p45 = real(-i(vpstd0p45))*1e3/10
let g_pstd_0p85 = real(-i(vpstd0p85))*1e3/10
let g_pstd_1p05 = real(-i(vpstd1p05))*1e3/10
let g_pstd_1p26 = real(-i(vpstd1p26))*1e3/10
print g_pstd_0p45 g_pstd_0p85 g_pstd_1p05 g_pstd_1p26
.endc
.end

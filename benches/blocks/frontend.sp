frontend: pad_esd, odt and calsw at the pad's levels (0.45 to 1.26 V): capacitance, resistance, leakage
* Each level has its own copy of the block, driven by its own source (dc level, ac 1 V), so one
* op and one ac analysis give every figure: no code loop, no measure that can go stale.
*   pad_esd: capacitance at the pad at 100 MHz (junctions and pad metal), ESD diode drop at the
*            HBM 2 kV peak (1.33 A) each way.
*   odt:     incremental resistance Re(1/Y) at 1 MHz and chord (vddq - v) / i, on (en_b = 0);
*            capacitance at the pad, at 600 MHz on and off, at 0.85 V.
*   calsw:   series gate Re(1/Y) at 1 MHz with din held at the pad's level, its bandwidth into
*            din's load, its capacitance at the pad, shunt resistance at 0.58 / 0.70 / 0.82
*            VDDQ, and the leakage of each gate when off.
* Figures (names in ohm, fF, V): esd_c_ff_085 esd_c_min_ff esd_c_max_ff, odt_r_085,
* odt_r_min odt_r_max, odt_chord_045 odt_chord_085, odt_c_on_ff odt_c_off_ff, esd_up_v esd_dn_v;
* calsw: cal_ron_085 cal_ron_max (over the levels), cal_bw_min_ghz, cal_c_pad_ff (din held),
* cal_c_off_ff, cal_c_loaded_ff (din loaded), shunt_r_lo/mid/hi, cal_series_off_leak_na,
* cal_shunt_off_leak_na; the whole front end at 600 MHz: fe_c_total_ff, fe_r_total.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vodt vddq_odt 0 {vddq}
Ven_on en_on 0 0
Ven_off en_off 0 {vdd}

* level 0.45 V
Vpe_0p45 pe_0p45 0 dc 0.45 ac 1
Xpe_0p45 pe_0p45 ce_0p45 vddq 0 pad_esd
Vpo_0p45 po_0p45 0 dc 0.45 ac 1
Xpo_0p45 po_0p45 en_on vddq_odt 0 odt
* level 0.55 V
Vpe_0p55 pe_0p55 0 dc 0.55 ac 1
Xpe_0p55 pe_0p55 ce_0p55 vddq 0 pad_esd
Vpo_0p55 po_0p55 0 dc 0.55 ac 1
Xpo_0p55 po_0p55 en_on vddq_odt 0 odt
* level 0.65 V
Vpe_0p65 pe_0p65 0 dc 0.65 ac 1
Xpe_0p65 pe_0p65 ce_0p65 vddq 0 pad_esd
Vpo_0p65 po_0p65 0 dc 0.65 ac 1
Xpo_0p65 po_0p65 en_on vddq_odt 0 odt
* level 0.75 V
Vpe_0p75 pe_0p75 0 dc 0.75 ac 1
Xpe_0p75 pe_0p75 ce_0p75 vddq 0 pad_esd
Vpo_0p75 po_0p75 0 dc 0.75 ac 1
Xpo_0p75 po_0p75 en_on vddq_odt 0 odt
* level 0.85 V
Vpe_0p85 pe_0p85 0 dc 0.85 ac 1
Xpe_0p85 pe_0p85 ce_0p85 vddq 0 pad_esd
Vpo_0p85 po_0p85 0 dc 0.85 ac 1
Xpo_0p85 po_0p85 en_on vddq_odt 0 odt
* level 0.95 V
Vpe_0p95 pe_0p95 0 dc 0.95 ac 1
Xpe_0p95 pe_0p95 ce_0p95 vddq 0 pad_esd
Vpo_0p95 po_0p95 0 dc 0.95 ac 1
Xpo_0p95 po_0p95 en_on vddq_odt 0 odt
* level 1.05 V
Vpe_1p05 pe_1p05 0 dc 1.05 ac 1
Xpe_1p05 pe_1p05 ce_1p05 vddq 0 pad_esd
Vpo_1p05 po_1p05 0 dc 1.05 ac 1
Xpo_1p05 po_1p05 en_on vddq_odt 0 odt
* level 1.15 V
Vpe_1p15 pe_1p15 0 dc 1.15 ac 1
Xpe_1p15 pe_1p15 ce_1p15 vddq 0 pad_esd
Vpo_1p15 po_1p15 0 dc 1.15 ac 1
Xpo_1p15 po_1p15 en_on vddq_odt 0 odt
* level 1.26 V
Vpe_1p26 pe_1p26 0 dc 1.26 ac 1
Xpe_1p26 pe_1p26 ce_1p26 vddq 0 pad_esd
Vpo_1p26 po_1p26 0 dc 1.26 ac 1
Xpo_1p26 po_1p26 en_on vddq_odt 0 odt
* odt off, at 0.85 V
Vpf pf 0 dc 0.85 ac 1
Xpf pf en_off vddq_odt 0 odt
* ESD drop at the HBM 2 kV peak: 1.33 A into the pad (to vddq) and out of it (from vss)
Iup 0 pu 1.33
Xpu pu cu 0 0 pad_esd
Idn pd 0 1.33
Xpd pd cd 0 0 pad_esd
* ---- the whole DQ front end as rx_lane wires it, at 0.85 V: pad_esd, odt on, calsw on with
* din's load (8 x 15 fF, 30 fF), rx_lane's 20 fF of wire on the core side
Vfe fe 0 dc 0.85 ac 1
Xfe_pad fe fe_c vddq 0 pad_esd
Xfe_odt fe_c en_on vddq_odt 0 odt
Xfe_cal fe_c vr_dummy cal0 cal1 fe_din vdd 0 calsw
Cfe_wc fe_c 0 20f
Cfe_sl fe_din 0 120f
Cfe_wd fe_din 0 30f
* ---- calsw: series gate on (cal = 0), din held at the pad's level by its own source
Vcal0 cal0 0 0
Vcal1 cal1 0 {vdd}
Vps_0p45 ps_0p45 0 dc 0.45 ac 1
Vds_0p45 ds_0p45 0 dc 0.45
Xps_0p45 ps_0p45 vr_dummy cal0 cal1 ds_0p45 vdd 0 calsw
Vps_0p55 ps_0p55 0 dc 0.55 ac 1
Vds_0p55 ds_0p55 0 dc 0.55
Xps_0p55 ps_0p55 vr_dummy cal0 cal1 ds_0p55 vdd 0 calsw
Vps_0p65 ps_0p65 0 dc 0.65 ac 1
Vds_0p65 ds_0p65 0 dc 0.65
Xps_0p65 ps_0p65 vr_dummy cal0 cal1 ds_0p65 vdd 0 calsw
Vps_0p75 ps_0p75 0 dc 0.75 ac 1
Vds_0p75 ds_0p75 0 dc 0.75
Xps_0p75 ps_0p75 vr_dummy cal0 cal1 ds_0p75 vdd 0 calsw
Vps_0p85 ps_0p85 0 dc 0.85 ac 1
Vds_0p85 ds_0p85 0 dc 0.85
Xps_0p85 ps_0p85 vr_dummy cal0 cal1 ds_0p85 vdd 0 calsw
Vps_0p95 ps_0p95 0 dc 0.95 ac 1
Vds_0p95 ds_0p95 0 dc 0.95
Xps_0p95 ps_0p95 vr_dummy cal0 cal1 ds_0p95 vdd 0 calsw
Vps_1p05 ps_1p05 0 dc 1.05 ac 1
Vds_1p05 ds_1p05 0 dc 1.05
Xps_1p05 ps_1p05 vr_dummy cal0 cal1 ds_1p05 vdd 0 calsw
Vps_1p15 ps_1p15 0 dc 1.15 ac 1
Vds_1p15 ds_1p15 0 dc 1.15
Xps_1p15 ps_1p15 vr_dummy cal0 cal1 ds_1p15 vdd 0 calsw
Vps_1p26 ps_1p26 0 dc 1.26 ac 1
Vds_1p26 ds_1p26 0 dc 1.26
Xps_1p26 ps_1p26 vr_dummy cal0 cal1 ds_1p26 vdd 0 calsw
Vvr_dummy vr_dummy 0 0.85
* series gate off (cal = 1), at 0.85 V: its capacitance at the pad
Vpx px 0 dc 0.85 ac 1
Vdx dx 0 dc 0.85
Xpx px vr_dummy cal1 cal0 dx vdd 0 calsw
* series gate off (cal = 1): leakage from din at 0.82 VDDQ to the pad at 0.45 V
* shunt gate off (cal = 0): leakage out of vref at 0.82 VDDQ to din at 0.45 V (pad's low level)
Vpm pm 0 0.45
Vrm rm 0 {0.82*vddq}
Xpm pm rm cal0 cal1 dm vdd 0 calsw
Vpl pl 0 0.45
Vdl dl 0 {0.82*vddq}
Xpl pl vr_dummy cal1 cal0 dl vdd 0 calsw
* shunt gate on (cal = 1): vref at 0.58, 0.70 and 0.82 VDDQ, din held
Vsv_lo sv_lo 0 dc {0.58*vddq} ac 1
Vsd_lo sd_lo 0 dc {0.58*vddq}
Xsh_lo pd_lo sv_lo cal1 cal0 sd_lo vdd 0 calsw
Vsp_lo pd_lo 0 0.85
Vsv_mid sv_mid 0 dc {0.7*vddq} ac 1
Vsd_mid sd_mid 0 dc {0.7*vddq}
Xsh_mid pd_mid sv_mid cal1 cal0 sd_mid vdd 0 calsw
Vsp_mid pd_mid 0 0.85
Vsv_hi sv_hi 0 dc {0.82*vddq} ac 1
Vsd_hi sd_hi 0 dc {0.82*vddq}
Xsh_hi pd_hi sv_hi cal1 cal0 sd_hi vdd 0 calsw
Vsp_hi pd_hi 0 0.85
* bandwidth: pad driven at each level, din loaded by eight slicer inputs and its wire
Vbw_0p45 bp_0p45 0 dc 0.45 ac 1
Xbw_0p45 bp_0p45 vr_dummy cal0 cal1 bd_0p45 vdd 0 calsw
Cslicers_0p45 bd_0p45 0 120f
Cwire_0p45 bd_0p45 0 30f
Vbw_0p55 bp_0p55 0 dc 0.55 ac 1
Xbw_0p55 bp_0p55 vr_dummy cal0 cal1 bd_0p55 vdd 0 calsw
Cslicers_0p55 bd_0p55 0 120f
Cwire_0p55 bd_0p55 0 30f
Vbw_0p65 bp_0p65 0 dc 0.65 ac 1
Xbw_0p65 bp_0p65 vr_dummy cal0 cal1 bd_0p65 vdd 0 calsw
Cslicers_0p65 bd_0p65 0 120f
Cwire_0p65 bd_0p65 0 30f
Vbw_0p75 bp_0p75 0 dc 0.75 ac 1
Xbw_0p75 bp_0p75 vr_dummy cal0 cal1 bd_0p75 vdd 0 calsw
Cslicers_0p75 bd_0p75 0 120f
Cwire_0p75 bd_0p75 0 30f
Vbw_0p85 bp_0p85 0 dc 0.85 ac 1
Xbw_0p85 bp_0p85 vr_dummy cal0 cal1 bd_0p85 vdd 0 calsw
Cslicers_0p85 bd_0p85 0 120f
Cwire_0p85 bd_0p85 0 30f
Vbw_0p95 bp_0p95 0 dc 0.95 ac 1
Xbw_0p95 bp_0p95 vr_dummy cal0 cal1 bd_0p95 vdd 0 calsw
Cslicers_0p95 bd_0p95 0 120f
Cwire_0p95 bd_0p95 0 30f
Vbw_1p05 bp_1p05 0 dc 1.05 ac 1
Xbw_1p05 bp_1p05 vr_dummy cal0 cal1 bd_1p05 vdd 0 calsw
Cslicers_1p05 bd_1p05 0 120f
Cwire_1p05 bd_1p05 0 30f
Vbw_1p15 bp_1p15 0 dc 1.15 ac 1
Xbw_1p15 bp_1p15 vr_dummy cal0 cal1 bd_1p15 vdd 0 calsw
Cslicers_1p15 bd_1p15 0 120f
Cwire_1p15 bd_1p15 0 30f
Vbw_1p26 bp_1p26 0 dc 1.26 ac 1
Xbw_1p26 bp_1p26 vr_dummy cal0 cal1 bd_1p26 vdd 0 calsw
Cslicers_1p26 bd_1p26 0 120f
Cwire_1p26 bd_1p26 0 30f
.control
op
let esd_up_v = v(pu)
let esd_dn_v = v(pd)
let ochord_0p45 = (v(vddq_odt) - 0.45)/i(vpo_0p45)
let ochord_0p55 = (v(vddq_odt) - 0.55)/i(vpo_0p55)
let ochord_0p65 = (v(vddq_odt) - 0.65)/i(vpo_0p65)
let ochord_0p75 = (v(vddq_odt) - 0.75)/i(vpo_0p75)
let ochord_0p85 = (v(vddq_odt) - 0.85)/i(vpo_0p85)
let ochord_0p95 = (v(vddq_odt) - 0.95)/i(vpo_0p95)
let ochord_1p05 = (v(vddq_odt) - 1.05)/i(vpo_1p05)
let ochord_1p15 = (v(vddq_odt) - 1.15)/i(vpo_1p15)
let ochord_1p26 = (v(vddq_odt) - 1.26)/i(vpo_1p26)
let cal_series_off_leak_na = abs(i(vpl))*1e9
let cal_shunt_off_leak_na = abs(i(vrm))*1e9
print esd_up_v esd_dn_v cal_series_off_leak_na cal_shunt_off_leak_na
let odt_chord_045 = ochord_0p45
let odt_chord_085 = ochord_0p85
print odt_chord_045 odt_chord_085
ac lin 1 1e6 1e6
let or_0p45 = real(1/(-i(vpo_0p45)))
let or_0p55 = real(1/(-i(vpo_0p55)))
let or_0p65 = real(1/(-i(vpo_0p65)))
let or_0p75 = real(1/(-i(vpo_0p75)))
let or_0p85 = real(1/(-i(vpo_0p85)))
let or_0p95 = real(1/(-i(vpo_0p95)))
let or_1p05 = real(1/(-i(vpo_1p05)))
let or_1p15 = real(1/(-i(vpo_1p15)))
let or_1p26 = real(1/(-i(vpo_1p26)))
ac lin 1 1e8 1e8
let ec_0p45 = -imag(i(vpe_0p45))/(2*pi*1e8)*1e15
let ec_0p55 = -imag(i(vpe_0p55))/(2*pi*1e8)*1e15
let ec_0p65 = -imag(i(vpe_0p65))/(2*pi*1e8)*1e15
let ec_0p75 = -imag(i(vpe_0p75))/(2*pi*1e8)*1e15
let ec_0p85 = -imag(i(vpe_0p85))/(2*pi*1e8)*1e15
let ec_0p95 = -imag(i(vpe_0p95))/(2*pi*1e8)*1e15
let ec_1p05 = -imag(i(vpe_1p05))/(2*pi*1e8)*1e15
let ec_1p15 = -imag(i(vpe_1p15))/(2*pi*1e8)*1e15
let ec_1p26 = -imag(i(vpe_1p26))/(2*pi*1e8)*1e15
let esd_c_ff_085 = ec_0p85
let esd_c_min_ff = ec_0p45
let esd_c_max_ff = ec_0p45
if ec_0p55 < esd_c_min_ff
  let esd_c_min_ff = ec_0p55
end
if ec_0p55 > esd_c_max_ff
  let esd_c_max_ff = ec_0p55
end
if ec_0p65 < esd_c_min_ff
  let esd_c_min_ff = ec_0p65
end
if ec_0p65 > esd_c_max_ff
  let esd_c_max_ff = ec_0p65
end
if ec_0p75 < esd_c_min_ff
  let esd_c_min_ff = ec_0p75
end
if ec_0p75 > esd_c_max_ff
  let esd_c_max_ff = ec_0p75
end
if ec_0p85 < esd_c_min_ff
  let esd_c_min_ff = ec_0p85
end
if ec_0p85 > esd_c_max_ff
  let esd_c_max_ff = ec_0p85
end
if ec_0p95 < esd_c_min_ff
  let esd_c_min_ff = ec_0p95
end
if ec_0p95 > esd_c_max_ff
  let esd_c_max_ff = ec_0p95
end
if ec_1p05 < esd_c_min_ff
  let esd_c_min_ff = ec_1p05
end
if ec_1p05 > esd_c_max_ff
  let esd_c_max_ff = ec_1p05
end
if ec_1p15 < esd_c_min_ff
  let esd_c_min_ff = ec_1p15
end
if ec_1p15 > esd_c_max_ff
  let esd_c_max_ff = ec_1p15
end
if ec_1p26 < esd_c_min_ff
  let esd_c_min_ff = ec_1p26
end
if ec_1p26 > esd_c_max_ff
  let esd_c_max_ff = ec_1p26
end
print ec_0p45 ec_0p55 ec_0p65 ec_0p75 ec_0p85 ec_0p95 ec_1p05 ec_1p15 ec_1p26
print esd_c_ff_085 esd_c_min_ff esd_c_max_ff
setplot ac1
let odt_r_085 = or_0p85
let odt_r_min = or_0p45
let odt_r_max = or_0p45
if or_0p55 < odt_r_min
  let odt_r_min = or_0p55
end
if or_0p55 > odt_r_max
  let odt_r_max = or_0p55
end
if or_0p65 < odt_r_min
  let odt_r_min = or_0p65
end
if or_0p65 > odt_r_max
  let odt_r_max = or_0p65
end
if or_0p75 < odt_r_min
  let odt_r_min = or_0p75
end
if or_0p75 > odt_r_max
  let odt_r_max = or_0p75
end
if or_0p85 < odt_r_min
  let odt_r_min = or_0p85
end
if or_0p85 > odt_r_max
  let odt_r_max = or_0p85
end
if or_0p95 < odt_r_min
  let odt_r_min = or_0p95
end
if or_0p95 > odt_r_max
  let odt_r_max = or_0p95
end
if or_1p05 < odt_r_min
  let odt_r_min = or_1p05
end
if or_1p05 > odt_r_max
  let odt_r_max = or_1p05
end
if or_1p15 < odt_r_min
  let odt_r_min = or_1p15
end
if or_1p15 > odt_r_max
  let odt_r_max = or_1p15
end
if or_1p26 < odt_r_min
  let odt_r_min = or_1p26
end
if or_1p26 > odt_r_max
  let odt_r_max = or_1p26
end
print or_0p45 or_0p55 or_0p65 or_0p75 or_0p85 or_0p95 or_1p05 or_1p15 or_1p26
print odt_r_085 odt_r_min odt_r_max
ac lin 1 6e8 6e8
let odt_c_on_ff = -imag(1/(1/(-i(vpo_0p85)) - real(1/(-i(vpo_0p85)))))/(2*pi*6e8)*1e15
let odt_c_on_ff = imag(-i(vpo_0p85))/(2*pi*6e8)*1e15
let odt_c_off_ff = imag(-i(vpf))/(2*pi*6e8)*1e15
print odt_c_on_ff odt_c_off_ff
ac lin 1 1e6 1e6
let sr_0p45 = real(1/(-i(vps_0p45)))
let sr_0p55 = real(1/(-i(vps_0p55)))
let sr_0p65 = real(1/(-i(vps_0p65)))
let sr_0p75 = real(1/(-i(vps_0p75)))
let sr_0p85 = real(1/(-i(vps_0p85)))
let sr_0p95 = real(1/(-i(vps_0p95)))
let sr_1p05 = real(1/(-i(vps_1p05)))
let sr_1p15 = real(1/(-i(vps_1p15)))
let sr_1p26 = real(1/(-i(vps_1p26)))
let cal_ron_max = sr_0p45
let cal_ron_085 = sr_0p85
if sr_0p55 > cal_ron_max
  let cal_ron_max = sr_0p55
end
if sr_0p65 > cal_ron_max
  let cal_ron_max = sr_0p65
end
if sr_0p75 > cal_ron_max
  let cal_ron_max = sr_0p75
end
if sr_0p85 > cal_ron_max
  let cal_ron_max = sr_0p85
end
if sr_0p95 > cal_ron_max
  let cal_ron_max = sr_0p95
end
if sr_1p05 > cal_ron_max
  let cal_ron_max = sr_1p05
end
if sr_1p15 > cal_ron_max
  let cal_ron_max = sr_1p15
end
if sr_1p26 > cal_ron_max
  let cal_ron_max = sr_1p26
end
print sr_0p45 sr_0p55 sr_0p65 sr_0p75 sr_0p85 sr_0p95 sr_1p05 sr_1p15 sr_1p26
let shunt_r_lo = real(1/(-i(vsv_lo)))
let shunt_r_mid = real(1/(-i(vsv_mid)))
let shunt_r_hi = real(1/(-i(vsv_hi)))
print cal_ron_085 cal_ron_max shunt_r_lo shunt_r_mid shunt_r_hi
ac lin 1 6e8 6e8
let cal_c_pad_ff = imag(-i(vps_0p85))/(2*pi*6e8)*1e15
let cal_c_off_ff = imag(-i(vpx))/(2*pi*6e8)*1e15
let cal_c_loaded_ff = imag(-i(vbw_0p85))/(2*pi*6e8)*1e15
print cal_c_pad_ff cal_c_off_ff cal_c_loaded_ff
let fe_c_total_ff = imag(-i(vfe))/(2*pi*6e8)*1e15
let fe_r_total = 1/real(-i(vfe))
print fe_c_total_ff fe_r_total
ac dec 40 1e8 1e12
meas ac bw_0p45 when vdb(bd_0p45)=-3
meas ac bw_0p55 when vdb(bd_0p55)=-3
meas ac bw_0p65 when vdb(bd_0p65)=-3
meas ac bw_0p75 when vdb(bd_0p75)=-3
meas ac bw_0p85 when vdb(bd_0p85)=-3
meas ac bw_0p95 when vdb(bd_0p95)=-3
meas ac bw_1p05 when vdb(bd_1p05)=-3
meas ac bw_1p15 when vdb(bd_1p15)=-3
meas ac bw_1p26 when vdb(bd_1p26)=-3
let cal_bw_min_ghz = bw_0p45/1e9
if bw_0p55/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_0p55/1e9
end
if bw_0p65/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_0p65/1e9
end
if bw_0p75/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_0p75/1e9
end
if bw_0p85/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_0p85/1e9
end
if bw_0p95/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_0p95/1e9
end
if bw_1p05/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_1p05/1e9
end
if bw_1p15/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_1p15/1e9
end
if bw_1p26/1e9 < cal_bw_min_ghz
  let cal_bw_min_ghz = bw_1p26/1e9
end
print cal_bw_min_ghz
.endc
.end

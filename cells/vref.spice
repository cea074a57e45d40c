* vref: the receiver's trainable reference: a tapped string and a 6-bit tap mux.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt vref vddq v5 v4 v3 v2 v1 v0 vss vref

* ---- sub-subcircuits, used only here
* 7 and 11 units in series (the string's ends)
.subckt vref_r7 a b sub
XU1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU7 n6 b sub sky130_fd_pr__res_high_po w=1.41 l=1.0
.ends vref_r7
.subckt vref_r11 a b sub
XU1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU8 n7 n8 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU9 n8 n9 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU10 n9 n10 sub sky130_fd_pr__res_high_po w=1.41 l=1.0
XU11 n10 b sub sky130_fd_pr__res_high_po w=1.41 l=1.0
.ends vref_r11
* 2:1 of the tree: i0 while s is low (PMOS), i1 while s is high (native NMOS), both gated by s
* at 0 / vdd. PMOS 4 um at 0.35 um (lvt, well on vddq): it passes taps at 0.70 VDDQ and above
* here (t32..t63), with |Vgs| at least 0.80 V at VDDQ 1.14 V: at ss -40 C, code 32 (five of them
* in series) is 79 kohm out of the cell. Native 2 um at 0.5 um: about 2 kohm; off, its gate at
* 0 V is at least 0.58 VDDQ under its source.
.subckt vref_m2 i0 i1 y s nw sub
XP0 i0 s y nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 i1 s y sub sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vref_m2
* 2:1 whose i0 can sit below 0.70 VDDQ (t0..t31): i0 through a transmission gate. Alone, the
* PMOS at 0.58 VDDQ is at its threshold at ss -40 C (|Vgs| 0.661 V against 0.667 V with its body
* on vddq): 64 kohm each, 419 kohm for the six in series at code 0 (docs/notes/settle-vref-cold.md).
* XN0, native 2 um at 0.5 um on sb (s's complement, at vddq): 0.42 VDDQ of drive at the lowest tap
* (0.48 V at VDDQ 1.14 V): code 0 at ss -40 C is then 46 kohm out of the cell, the highest of the
* codes below 32. Off (sb at 0 V), its gate is at least 0.58 VDDQ under its source, as XN1's.
.subckt vref_m2t i0 i1 y s sb nw sub
XP0 i0 s y nw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0 i0 sb y sub sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 i1 s y sub sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vref_m2t
* 8:1 from three 2:1 levels: input j = 4 s2 + 2 s1 + s0; vref_m8 for a group at t32 and above,
* vref_m8t (transmission gates) for a group below t32
.subckt vref_m8 i0 i1 i2 i3 i4 i5 i6 i7 y s0 s1 s2 nw sub
XA0 i0 i1 a0 s0 nw sub vref_m2
XA1 i2 i3 a1 s0 nw sub vref_m2
XA2 i4 i5 a2 s0 nw sub vref_m2
XA3 i6 i7 a3 s0 nw sub vref_m2
XB0 a0 a1 b0 s1 nw sub vref_m2
XB1 a2 a3 b1 s1 nw sub vref_m2
XC0 b0 b1 y s2 nw sub vref_m2
.ends vref_m8
.subckt vref_m8t i0 i1 i2 i3 i4 i5 i6 i7 y s0 s1 s2 s0b s1b s2b nw sub
XA0 i0 i1 a0 s0 s0b nw sub vref_m2t
XA1 i2 i3 a1 s0 s0b nw sub vref_m2t
XA2 i4 i5 a2 s0 s0b nw sub vref_m2t
XA3 i6 i7 a3 s0 s0b nw sub vref_m2t
XB0 a0 a1 b0 s1 s1b nw sub vref_m2t
XB1 a2 a3 b1 s1 s1b nw sub vref_m2t
XC0 b0 b1 y s2 s2b nw sub vref_m2t
.ends vref_m8t

* ---- string: vss to t0 (154.667 units)
XB1 vss nb1 vss vref_r11
XB2 nb1 nb2 vss vref_r11
XB3 nb2 nb3 vss vref_r11
XB4 nb3 nb4 vss vref_r11
XB5 nb4 nb5 vss vref_r11
XB6 nb5 nb6 vss vref_r11
XB7 nb6 nb7 vss vref_r11
XB8 nb7 nb8 vss vref_r11
XB9 nb8 nb9 vss vref_r11
XB10 nb9 nb10 vss vref_r11
XB11 nb10 nb11 vss vref_r11
XB12 nb11 nb12 vss vref_r11
XB13 nb12 nb13 vss vref_r11
XB14 nb13 nb14 vss vref_r11
* 2/3 unit: one unit beside two in series
XF1 nb14 t0 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XF2 nb14 nf vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XF3 nf t0 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
* ---- string: the 63 steps, t0 to t63
XS1 t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS7 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS8 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS9 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS10 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS11 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS12 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS13 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS14 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS15 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS16 t15 t16 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS17 t16 t17 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS18 t17 t18 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS19 t18 t19 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS20 t19 t20 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS21 t20 t21 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS22 t21 t22 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS23 t22 t23 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS24 t23 t24 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS25 t24 t25 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS26 t25 t26 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS27 t26 t27 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS28 t27 t28 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS29 t28 t29 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS30 t29 t30 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS31 t30 t31 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS32 t31 t32 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS33 t32 t33 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS34 t33 t34 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS35 t34 t35 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS36 t35 t36 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS37 t36 t37 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS38 t37 t38 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS39 t38 t39 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS40 t39 t40 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS41 t40 t41 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS42 t41 t42 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS43 t42 t43 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS44 t43 t44 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS45 t44 t45 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS46 t45 t46 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS47 t46 t47 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS48 t47 t48 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS49 t48 t49 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS50 t49 t50 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS51 t50 t51 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS52 t51 t52 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS53 t52 t53 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS54 t53 t54 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS55 t54 t55 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS56 t55 t56 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS57 t56 t57 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS58 t57 t58 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS59 t58 t59 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS60 t59 t60 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS61 t60 t61 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS62 t61 t62 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XS63 t62 t63 vss sky130_fd_pr__res_high_po w=1.41 l=1.0
* ---- string: t63 to vddq (49 units)
XT1 t63 nt1 vss vref_r7
XT2 nt1 nt2 vss vref_r7
XT3 nt2 nt3 vss vref_r7
XT4 nt3 nt4 vss vref_r7
XT5 nt4 nt5 vss vref_r7
XT6 nt5 nt6 vss vref_r7
XT7 nt6 vddq vss vref_r7

* ---- complements of the code bits for the transmission gates, on vddq: a bit at 0 gives vddq,
* at vdd 0 V (vdd above vddq holds the PMOS off). 1/0.15 um: v0b, the most loaded, drives 16
* native gates (an estimated 0.1 pF); static while the code holds: no DC current from vddq but
* leakage.
XIP0 v0b v0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 v0b v0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 v1b v1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 v1b v1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 v2b v2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 v2b v2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 v3b v3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 v3b v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 v4b v4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 v4b v4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5 v5b v5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5 v5b v5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tap mux: v2..v0 pick a tap in each group of eight, v5..v3 pick the group. A transmission
* gate wherever the i0 side can sit below t32 (0.70 VDDQ): the groups t0..t31 and, in the last
* three levels, the 2:1s that take g0, g2, h0 and k0: 32 native NMOS beside PMOS, besides the 63
* native NMOS of the i1 sides.
XG0 t0 t1 t2 t3 t4 t5 t6 t7 g0 v0 v1 v2 v0b v1b v2b vddq vss vref_m8t
XG1 t8 t9 t10 t11 t12 t13 t14 t15 g1 v0 v1 v2 v0b v1b v2b vddq vss vref_m8t
XG2 t16 t17 t18 t19 t20 t21 t22 t23 g2 v0 v1 v2 v0b v1b v2b vddq vss vref_m8t
XG3 t24 t25 t26 t27 t28 t29 t30 t31 g3 v0 v1 v2 v0b v1b v2b vddq vss vref_m8t
XG4 t32 t33 t34 t35 t36 t37 t38 t39 g4 v0 v1 v2 vddq vss vref_m8
XG5 t40 t41 t42 t43 t44 t45 t46 t47 g5 v0 v1 v2 vddq vss vref_m8
XG6 t48 t49 t50 t51 t52 t53 t54 t55 g6 v0 v1 v2 vddq vss vref_m8
XG7 t56 t57 t58 t59 t60 t61 t62 t63 g7 v0 v1 v2 vddq vss vref_m8
* groups to vref: v3 picks g0..g7 in pairs, v4 h0..h3 in pairs, v5 k0 or k1
XHA0 g0 g1 h0 v3 v3b vddq vss vref_m2t
XHA1 g2 g3 h1 v3 v3b vddq vss vref_m2t
XHA2 g4 g5 h2 v3 vddq vss vref_m2
XHA3 g6 g7 h3 v3 vddq vss vref_m2
XHB0 h0 h1 k0 v4 v4b vddq vss vref_m2t
XHB1 h2 h3 k1 v4 vddq vss vref_m2
XHC0 k0 k1 vref v5 v5b vddq vss vref_m2t

* ---- decap on vref: 7 MIM of 30 x 30 um (1.82 pF each with the kit's edge allowance)
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vref

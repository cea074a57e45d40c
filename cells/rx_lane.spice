* rx_lane: the read receiver of one DQ bit and its DQS strobe, the level above the leaf blocks.
* Description, budgets and figures: docs/blocks.md ("Design notes of the cells").

.subckt rx_lane vdd vddq vddq_odt vss dq dqs_t dqs_c
+ vr5 vr4 vr3 vr2 vr1 vr0 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ p0s0_c5 p0s0_c4 p0s0_c3 p0s0_c2 p0s0_c1 p0s0_c0 p0s1_c5 p0s1_c4 p0s1_c3 p0s1_c2 p0s1_c1 p0s1_c0
+ p0s2_c5 p0s2_c4 p0s2_c3 p0s2_c2 p0s2_c1 p0s2_c0 p0s3_c5 p0s3_c4 p0s3_c3 p0s3_c2 p0s3_c1 p0s3_c0
+ p1s0_c5 p1s0_c4 p1s0_c3 p1s0_c2 p1s0_c1 p1s0_c0 p1s1_c5 p1s1_c4 p1s1_c3 p1s1_c2 p1s1_c1 p1s1_c0
+ p1s2_c5 p1s2_c4 p1s2_c3 p1s2_c2 p1s2_c1 p1s2_c0 p1s3_c5 p1s3_c4 p1s3_c3 p1s3_c2 p1s3_c1 p1s3_c0
+ p0a15 p0a14 p0a13 p0a12 p0a11 p0a10 p0a9 p0a8 p0a7 p0a6 p0a5 p0a4 p0a3 p0a2 p0a1 p0a0
+ p1a15 p1a14 p1a13 p1a12 p1a11 p1a10 p1a9 p1a8 p1a7 p1a6 p1a5 p1a4 p1a3 p1a2 p1a1 p1a0
+ cal cal_b odt_en_b dqs_en dly_en rst_b
+ q0_3 q0_2 q0_1 q0_0 q1_3 q1_2 q1_1 q1_0 clk150

* ---- DQ front end
xpad_dq dq dq_c vddq vss pad_esd
xodt_dq dq_c odt_en_b vddq_odt vss odt
xcal dq_c vref cal cal_b din vdd vss calsw
Cw_dqc dq_c vss 20f
* din runs past eight slicers: about 150 um
Cw_din din vss 30f

* ---- references
xbgr vdd vss vbg ibias_dac ibias_dqs bgr
xvref vddq vr5 vr4 vr3 vr2 vr1 vr0 vss vref vref
xdacref vbg ibias_dac vref vhi vlo vdd vss dacref
Cw_vref vref vss 20f
Cw_vhi vhi vss 40f
Cw_vlo vlo vss 40f

* ---- DQS path
xpad_t dqs_t dqst_c vddq vss pad_esd
xodt_t dqst_c odt_en_b vddq_odt vss odt
xpad_c dqs_c dqsc_c vddq vss pad_esd
xodt_c dqsc_c odt_en_b vddq_odt vss odt
xdqsrx dqst_c dqsc_c dqs_en dqs vdd vss ibias_dqs dqs_rx
xdly dqs dly_en dqsd dl6 dl5 dl4 dl3 dl2 dl1 dl0 vdd vss dly_line
xclk dqsd rst_b clk0 clk1 clk150 vdd vss clkgen
Cw_dqs dqs vss 10f
Cw_dqsd dqsd vss 10f
* slicer clocks run past four slicers and the tree of their phase: about 200 um each
Cw_clk0 clk0 vss 40f
Cw_clk1 clk1 vss 40f
Cw_clk150 clk150 vss 20f

* ---- phase 0: four slicers, crossbar, tree with its decision latch, demultiplexer
xs0 clk0 din p0s0_c5 p0s0_c4 p0s0_c3 p0s0_c2 p0s0_c1 p0s0_c0 vhi vlo s00 s00b vdd vss slicer
xs1 clk0 din p0s1_c5 p0s1_c4 p0s1_c3 p0s1_c2 p0s1_c1 p0s1_c0 vhi vlo s01 s01b vdd vss slicer
xs2 clk0 din p0s2_c5 p0s2_c4 p0s2_c3 p0s2_c2 p0s2_c1 p0s2_c0 vhi vlo s02 s02b vdd vss slicer
xs3 clk0 din p0s3_c5 p0s3_c4 p0s3_c3 p0s3_c2 p0s3_c1 p0s3_c0 vhi vlo s03 s03b vdd vss slicer
xx0 s03 s02 s01 s00 p0a15 p0a14 p0a13 p0a12 p0a11 p0a10 p0a9 p0a8 p0a7 p0a6 p0a5 p0a4 p0a3 p0a2 p0a1 p0a0
+ y07 y06 y05 y04 y03 y02 y01 y00 vdd vss xbar
xt0 y07 y06 y05 y04 y03 y02 y01 y00 d1 clk0 d0 vdd vss muxtree
xd0 d0 clk0 clk150 q0_3 q0_2 q0_1 q0_0 vdd vss demux4
* slicer outputs to the crossbar, about 40 um each; decisions across to the other phase, 100 um
Cw_s00 s00 vss 8f
Cw_s01 s01 vss 8f
Cw_s02 s02 vss 8f
Cw_s03 s03 vss 8f
Cw_d0 d0 vss 20f

* ---- phase 1
xs4 clk1 din p1s0_c5 p1s0_c4 p1s0_c3 p1s0_c2 p1s0_c1 p1s0_c0 vhi vlo s10 s10b vdd vss slicer
xs5 clk1 din p1s1_c5 p1s1_c4 p1s1_c3 p1s1_c2 p1s1_c1 p1s1_c0 vhi vlo s11 s11b vdd vss slicer
xs6 clk1 din p1s2_c5 p1s2_c4 p1s2_c3 p1s2_c2 p1s2_c1 p1s2_c0 vhi vlo s12 s12b vdd vss slicer
xs7 clk1 din p1s3_c5 p1s3_c4 p1s3_c3 p1s3_c2 p1s3_c1 p1s3_c0 vhi vlo s13 s13b vdd vss slicer
xx1 s13 s12 s11 s10 p1a15 p1a14 p1a13 p1a12 p1a11 p1a10 p1a9 p1a8 p1a7 p1a6 p1a5 p1a4 p1a3 p1a2 p1a1 p1a0
+ y17 y16 y15 y14 y13 y12 y11 y10 vdd vss xbar
xt1 y17 y16 y15 y14 y13 y12 y11 y10 d0 clk1 d1 vdd vss muxtree
xd1 d1 clk1 clk150 q1_3 q1_2 q1_1 q1_0 vdd vss demux4
Cw_s10 s10 vss 8f
Cw_s11 s11 vss 8f
Cw_s12 s12 vss 8f
Cw_s13 s13 vss 8f
Cw_d1 d1 vss 20f
.ends rx_lane

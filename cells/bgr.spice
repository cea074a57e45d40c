* bgr: behavioural (not built yet in transistors): 1.2 V reference and two 10 uA outputs,
* each sourced from vdd into its consumer's diode-connected device (R11).
.subckt bgr vdd vss vbg ibias_dac ibias_dqs
Vbg vbg vss 1.2
I1 vdd ibias_dac 10u
I2 vdd ibias_dqs 10u
.ends bgr

* dqs_rx: behavioural placeholder, out high while inp > inn and en is high (no hysteresis here).
.subckt dqs_rx inp inn en out vdd vss ibias_dqs
Rb ibias_dqs vss 60k
B1 o vss V = v(vdd,vss)*0.5*(1+tanh(40*(v(inp)-v(inn))))*(v(en,vss)>v(vdd,vss)/2)
R1 o out 1k
C1 out vss 40f
.ends dqs_rx

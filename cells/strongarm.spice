* strongarm: behavioural placeholder. Tracks inp - inn while clk is low and decides at the rising
* edge; while clk is high the output on the losing side falls: outn for inp > inn, outp otherwise.
.subckt strongarm clk inp inn outp outn vdd vss
Ed dif vss inp inn 1
S1 dif hold vss clk swtrk
Ch hold vss 10f
Bn on vss V = v(vdd,vss)*(1 - 0.5*(1+tanh(30*(v(clk,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(3000*v(hold,vss))))
Bp op vss V = v(vdd,vss)*(1 - 0.5*(1+tanh(30*(v(clk,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(3000*v(hold,vss))))
Rn on outn 1k
Cn outn vss 60f
Rp op outp 1k
Cp outp vss 60f
.model swtrk sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.ends strongarm

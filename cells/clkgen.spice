* clkgen: behavioural placeholder. clk0 follows in, clk1 is its complement; clk150 is in / 4
* from a two-stage Johnson counter that steps on the rising edge of clk1, held at 0 while rst_b is low.
.subckt clkgen in rst_b clk0 clk1 clk150 vdd vss
B0 a vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(in,vss)-v(vdd,vss)/2)))
B1 b vss V = v(vdd,vss)*0.5*(1-tanh(30*(v(in,vss)-v(vdd,vss)/2)))
R0 a clk0 500
C0 clk0 vss 60f
R1 b clk1 500
C1 clk1 vss 60f
* Johnson counter: A <= !B, B <= A, both cleared while rst_b is low
Bda da vss V = v(vdd,vss)*0.5*(1-tanh(25*(v(qb,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(rst_b,vss)-v(vdd,vss)/2)))
Bdb db vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(qa,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(rst_b,vss)-v(vdd,vss)/2)))
Sa1 da ma vss clk1 swlow
Ca1 ma vss 5f
Ba1 mab vss V = v(ma,vss)
Sa2 mab sa clk1 vss swhigh
Ca2 sa vss 5f
Bqa qa vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(sa,vss)-v(vdd,vss)/2)))
Sb1 db mb vss clk1 swlow
Cb1 mb vss 5f
Bb1 mbb vss V = v(mb,vss)
Sb2 mbb sb clk1 vss swhigh
Cb2 sb vss 5f
Bqb qb vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(sb,vss)-v(vdd,vss)/2)))
R2 qa clk150 1k
C2 clk150 vss 30f
.model swlow sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends clkgen

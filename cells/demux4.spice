* demux4: behavioural placeholder. A 4-bit shift register on the rising edge of clk (q0 newest),
* loaded into the output register on the rising edge of clk150 (q3 oldest).
.subckt demux4 d clk clk150 q3 q2 q1 q0 vdd vss
* flip-flop k: master open while clk is low, slave open while clk is high
S1a d m1 vss clk swlow
C1a m1 vss 5f
B1a m1b vss V = v(m1,vss)
S1b m1b s1 clk vss swhigh
C1b s1 vss 5f
B1 f1 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))
S2a f1 m2 vss clk swlow
C2a m2 vss 5f
B2a m2b vss V = v(m2,vss)
S2b m2b s2 clk vss swhigh
C2b s2 vss 5f
B2 f2 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))
S3a f2 m3 vss clk swlow
C3a m3 vss 5f
B3a m3b vss V = v(m3,vss)
S3b m3b s3 clk vss swhigh
C3b s3 vss 5f
B3 f3 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))
S4a f3 m4 vss clk swlow
C4a m4 vss 5f
B4a m4b vss V = v(m4,vss)
S4b m4b s4 clk vss swhigh
C4b s4 vss 5f
B4 f4 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(s4,vss)-v(vdd,vss)/2)))
* output register on clk150
Xo0 f1 clk150 q0 vdd vss dmx_ff
Xo1 f2 clk150 q1 vdd vss dmx_ff
Xo2 f3 clk150 q2 vdd vss dmx_ff
Xo3 f4 clk150 q3 vdd vss dmx_ff
.subckt dmx_ff d ck q vdd vss
Sa d m vss ck swlow
Ca m vss 5f
Ba mb vss V = v(m,vss)
Sb mb s ck vss swhigh
Cb s vss 5f
Bq qi vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(s,vss)-v(vdd,vss)/2)))
Rq qi q 1k
Cq q vss 20f
.model swlow sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends dmx_ff
.model swlow sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends demux4

* muxtree: behavioural placeholder. 8:4 by dm3, 4:2 by dm2, 2:1 by dm1 (the other phase's q),
* then the decision latch, transparent while clk is high (R5). dm2 is q latched while clk is low;
* dm3 is dm1 through a falling-edge flip-flop (master open while clk is high).
.subckt muxtree y7 y6 y5 y4 y3 y2 y1 y0 dm1 clk q vdd vss
* dm2: own decision, held through the evaluation
S2 q l2 vss clk swlow
C2 l2 vss 10f
B2 dm2 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(l2,vss)-v(vdd,vss)/2)))
* dm3: the other phase's earlier decision
S3 dm1 m3 clk vss swhigh
C3 m3 vss 10f
B3 m3b vss V = v(m3,vss)
S4 m3b l3 vss clk swlow
C4 l3 vss 10f
B4 dm3 vss V = v(vdd,vss)*0.5*(1+tanh(25*(v(l3,vss)-v(vdd,vss)/2)))
* the tree: h = 4 d[n-1] + 2 d[n-2] + d[n-3]
Bw0 w0 vss V = 0.5*(1+tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y1,vss) + 0.5*(1-tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y0,vss)
Bw1 w1 vss V = 0.5*(1+tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y3,vss) + 0.5*(1-tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y2,vss)
Bw2 w2 vss V = 0.5*(1+tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y5,vss) + 0.5*(1-tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y4,vss)
Bw3 w3 vss V = 0.5*(1+tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y7,vss) + 0.5*(1-tanh(25*(v(dm3,vss)-v(vdd,vss)/2)))*v(y6,vss)
Bu0 u0 vss V = 0.5*(1+tanh(25*(v(dm2,vss)-v(vdd,vss)/2)))*v(w1,vss) + 0.5*(1-tanh(25*(v(dm2,vss)-v(vdd,vss)/2)))*v(w0,vss)
Bu1 u1 vss V = 0.5*(1+tanh(25*(v(dm2,vss)-v(vdd,vss)/2)))*v(w3,vss) + 0.5*(1-tanh(25*(v(dm2,vss)-v(vdd,vss)/2)))*v(w2,vss)
Bo o vss V = 0.5*(1+tanh(25*(v(dm1,vss)-v(vdd,vss)/2)))*v(u1,vss) + 0.5*(1-tanh(25*(v(dm1,vss)-v(vdd,vss)/2)))*v(u0,vss)
Ro o o2 1k
Co o2 vss 100f
* decision latch
S5 o2 l5 clk vss swhigh
C5 l5 vss 10f
Bq qi vss V = v(vdd,vss)*0.5*(1+tanh(20*(v(l5,vss)-v(vdd,vss)/2)))
Rq qi q 1k
Cq q vss 30f
.model swlow sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends muxtree

* rdac6: behavioural placeholder, out = vlo + (vhi - vlo) x code / 64.
.subckt rdac6 c5 c4 c3 c2 c1 c0 vhi vlo out vdd vss
B1 o vss V = v(vlo) + (v(vhi)-v(vlo))/64*(32*0.5*(1+tanh(25*(v(c5,vss)-v(vdd,vss)/2))) + 16*0.5*(1+tanh(25*(v(c4,vss)-v(vdd,vss)/2))) + 8*0.5*(1+tanh(25*(v(c3,vss)-v(vdd,vss)/2))) + 4*0.5*(1+tanh(25*(v(c2,vss)-v(vdd,vss)/2))) + 2*0.5*(1+tanh(25*(v(c1,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(c0,vss)-v(vdd,vss)/2))))
R1 o out 10k
C1 out vss 500f
.ends rdac6

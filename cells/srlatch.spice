* srlatch: behavioural placeholder, cross-coupled NANDs: q = !(s_b & qb), qb = !(r_b & q).
.subckt srlatch s_b r_b q qb vdd vss
Bq qi vss V = v(vdd,vss)*(1 - 0.25*(1+tanh(20*(v(s_b,vss)-v(vdd,vss)/2)))*(1+tanh(20*(v(qb,vss)-v(vdd,vss)/2))))
Bqb qbi vss V = v(vdd,vss)*(1 - 0.25*(1+tanh(20*(v(r_b,vss)-v(vdd,vss)/2)))*(1+tanh(20*(v(q,vss)-v(vdd,vss)/2))))
Rq qi q 1k
Cq q vss 30f
Rqb qbi qb 1k
Cqb qb vss 30f
.ends srlatch

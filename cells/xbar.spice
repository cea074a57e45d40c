* xbar: behavioural placeholder. y_h = s_k with k = 2 a[2h+1] + a[2h], for histories h = 0..7.
.subckt xbar s3 s2 s1 s0 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 y7 y6 y5 y4 y3 y2 y1 y0 vdd vss
B0 i0 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a0,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a1,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a0,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a0,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a1,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a0,vss)-v(vdd,vss)/2))) )
R0 i0 y0 1k
C0 y0 vss 20f
B1 i1 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a3,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a2,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a2,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a3,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a2,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a2,vss)-v(vdd,vss)/2))) )
R1 i1 y1 1k
C1 y1 vss 20f
B2 i2 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a5,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a4,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a5,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a4,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a5,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a4,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a5,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a4,vss)-v(vdd,vss)/2))) )
R2 i2 y2 1k
C2 y2 vss 20f
B3 i3 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a7,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a6,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a7,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a6,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a7,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a6,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a7,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a6,vss)-v(vdd,vss)/2))) )
R3 i3 y3 1k
C3 y3 vss 20f
B4 i4 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a9,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a8,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a9,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a8,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a9,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a8,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a9,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a8,vss)-v(vdd,vss)/2))) )
R4 i4 y4 1k
C4 y4 vss 20f
B5 i5 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a11,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a10,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a11,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a10,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a11,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a10,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a11,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a10,vss)-v(vdd,vss)/2))) )
R5 i5 y5 1k
C5 y5 vss 20f
B6 i6 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a13,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a12,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a13,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a12,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a13,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a12,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a13,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a12,vss)-v(vdd,vss)/2))) )
R6 i6 y6 1k
C6 y6 vss 20f
B7 i7 vss V = v(vdd,vss)*( 0.5*(1+tanh(25*(v(s0,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a15,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a14,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s1,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a15,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a14,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s2,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a15,vss)-v(vdd,vss)/2)))*0.5*(1-tanh(25*(v(a14,vss)-v(vdd,vss)/2))) + 0.5*(1+tanh(25*(v(s3,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a15,vss)-v(vdd,vss)/2)))*0.5*(1+tanh(25*(v(a14,vss)-v(vdd,vss)/2))) )
R7 i7 y7 1k
C7 y7 vss 20f
.ends xbar

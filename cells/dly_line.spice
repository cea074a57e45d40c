* dly_line: behavioural placeholder. 15 coarse stages of about 90 ps chosen by c6..c3 (a 16:1 tap
* select), then one fine stage whose load steps by c2..c0 (about 11 ps a step). en gates the input.
.subckt dly_line in en out c6 c5 c4 c3 c2 c1 c0 vdd vss
Bg t0 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(in,vss)-v(vdd,vss)/2)))*(v(en,vss)>v(vdd,vss)/2)
R1 t0 r1 1k
C1 r1 vss 130f
B1 t1 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r1,vss)-v(vdd,vss)/2)))
R2 t1 r2 1k
C2 r2 vss 130f
B2 t2 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r2,vss)-v(vdd,vss)/2)))
R3 t2 r3 1k
C3 r3 vss 130f
B3 t3 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r3,vss)-v(vdd,vss)/2)))
R4 t3 r4 1k
C4 r4 vss 130f
B4 t4 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r4,vss)-v(vdd,vss)/2)))
R5 t4 r5 1k
C5 r5 vss 130f
B5 t5 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r5,vss)-v(vdd,vss)/2)))
R6 t5 r6 1k
C6 r6 vss 130f
B6 t6 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r6,vss)-v(vdd,vss)/2)))
R7 t6 r7 1k
C7 r7 vss 130f
B7 t7 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r7,vss)-v(vdd,vss)/2)))
R8 t7 r8 1k
C8 r8 vss 130f
B8 t8 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r8,vss)-v(vdd,vss)/2)))
R9 t8 r9 1k
C9 r9 vss 130f
B9 t9 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r9,vss)-v(vdd,vss)/2)))
R10 t9 r10 1k
C10 r10 vss 130f
B10 t10 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r10,vss)-v(vdd,vss)/2)))
R11 t10 r11 1k
C11 r11 vss 130f
B11 t11 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r11,vss)-v(vdd,vss)/2)))
R12 t11 r12 1k
C12 r12 vss 130f
B12 t12 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r12,vss)-v(vdd,vss)/2)))
R13 t12 r13 1k
C13 r13 vss 130f
B13 t13 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r13,vss)-v(vdd,vss)/2)))
R14 t13 r14 1k
C14 r14 vss 130f
B14 t14 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r14,vss)-v(vdd,vss)/2)))
R15 t14 r15 1k
C15 r15 vss 130f
B15 t15 vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(r15,vss)-v(vdd,vss)/2)))
Bc cs vss V = 8*(v(c6,vss)>v(vdd,vss)/2) + 4*(v(c5,vss)>v(vdd,vss)/2) + 2*(v(c4,vss)>v(vdd,vss)/2) + (v(c3,vss)>v(vdd,vss)/2)
Bm m vss V = 0 + v(t0,vss)*(abs(v(cs,vss)-0)<0.5) + v(t1,vss)*(abs(v(cs,vss)-1)<0.5) + v(t2,vss)*(abs(v(cs,vss)-2)<0.5) + v(t3,vss)*(abs(v(cs,vss)-3)<0.5) + v(t4,vss)*(abs(v(cs,vss)-4)<0.5) + v(t5,vss)*(abs(v(cs,vss)-5)<0.5) + v(t6,vss)*(abs(v(cs,vss)-6)<0.5) + v(t7,vss)*(abs(v(cs,vss)-7)<0.5) + v(t8,vss)*(abs(v(cs,vss)-8)<0.5) + v(t9,vss)*(abs(v(cs,vss)-9)<0.5) + v(t10,vss)*(abs(v(cs,vss)-10)<0.5) + v(t11,vss)*(abs(v(cs,vss)-11)<0.5) + v(t12,vss)*(abs(v(cs,vss)-12)<0.5) + v(t13,vss)*(abs(v(cs,vss)-13)<0.5) + v(t14,vss)*(abs(v(cs,vss)-14)<0.5) + v(t15,vss)*(abs(v(cs,vss)-15)<0.5)
Rf m f 1k
Cf0 f vss 20f
Cf1 f1 vss 16f
Sf1 f f1 c0 vss swf
Cf2 f2 vss 32f
Sf2 f f2 c1 vss swf
Cf3 f3 vss 64f
Sf3 f f3 c2 vss swf
Bo o vss V = v(vdd,vss)*0.5*(1+tanh(30*(v(f,vss)-v(vdd,vss)/2)))
Ro o out 300
Co out vss 30f
.model swf sw vt=0.9 vh=0.01 ron=10 roff=1e12
.ends dly_line

* vref: behavioural placeholder, 0.58 VDDQ + code x 0.00375 VDDQ, code = v5..v0.
.subckt vref vddq v5 v4 v3 v2 v1 v0 vss vref
B1 vi vss V = v(vddq,vss)*(0.58 + 0.00375*(32*(v(v5,vss)>0.9) + 16*(v(v4,vss)>0.9) + 8*(v(v3,vss)>0.9) + 4*(v(v2,vss)>0.9) + 2*(v(v1,vss)>0.9) + (v(v0,vss)>0.9)))
R1 vi vref 1k
C1 vref vss 20p
.ends vref

* pad_esd: behavioural placeholder (bond pad, dual diodes, 250 fF at the pad). Replaced by transistors.
.subckt pad_esd pad core vddq vss
Cpad pad vss 250f
Rw pad core 0.01
D1 vss pad desd
D2 pad vddq desd
.model desd d is=1e-16 rs=1
.ends pad_esd

* calsw: behavioural placeholder (series switch pad to din, shunt vref to din in calibration).
.subckt calsw pad vref cal cal_b din vdd vss
S1 pad din cal_b vss swcal
S2 vref din cal vss swcal
.model swcal sw vt=0.9 vh=0.01 ron=50 roff=1e9
.ends calsw

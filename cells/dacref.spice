* dacref: behavioural (not built yet in transistors): the DAC rails riding on vref,
* vlo = vref - 31.5 LSB and vhi = vref + 32.5 LSB, LSB = 5.86 mV x vbg / 1.2 V (full scale from
* the bandgap, not from a supply); buffered (10 ohm) for the eight ladders.
.subckt dacref vbg ibias_dac vref vhi vlo vdd vss
Rb ibias_dac vss 60k
Bhi hi vss V = v(vref,vss) + 32.5*0.00586*v(vbg,vss)/1.2
Blo lo vss V = v(vref,vss) - 31.5*0.00586*v(vbg,vss)/1.2
Rhi hi vhi 10
Rlo lo vlo 10
.ends dacref

* slicer: one threshold slicer, the level above strongarm, srlatch and rdac6 (the cell to be drawn).
* q is high when din was above the threshold th at the rising edge of clk, and holds through
* precharge. th = vlo + (vhi - vlo) x code / 64, code = c5..c0.
* Until the cell is drawn its wires are estimated loads, 0.2 fF/um, as named capacitors.
.subckt slicer clk din c5 c4 c3 c2 c1 c0 vhi vlo q qb vdd vss
xdac c5 c4 c3 c2 c1 c0 vhi vlo th vdd vss rdac6
xsa clk din th outp outn vdd vss strongarm
* outn falls when din > th, which sets q
xsr outn outp q qb vdd vss srlatch
* wire loads (estimated lengths): DAC to comparator 20 um, comparator to latch 10 um each side
Cw_th th vss 4f
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends slicer

# clkgen: phase error of the two clock paths

**Seen.** The clock generator's bench (`signoff sim signoff/lane.toml clkgen --corner ss`)
first read a phase error (clk1's rise less clk0's, less in's high time) of -15 ps at ss and
-9 ps at tt, with 20-80% edges of 84 ps at ss. Strengthening the first-level cross-coupled pair
to the size of the first inverter, to pull the paths together, made it -67 ps at ss and +11 ps
at ff.

**Cause.** clk1's rising edge comes from in's fall through the always-on gate's NMOS, clk0's
from in's rise through the first inverter's NMOS; the phase error is the difference of those
two, and the gate passed its edge faster. A first-level pair as strong as the inverter fights
the input: each edge must overturn it, and the two edges overturn it unequally.

**Fix.** A weak pair at the first level (0.42/0.6) and stronger ones further on; the first
inverter's NMOS (0.66) and the gate's PMOS (1.5) set so that the two events take the same time:
phase error -0.8, +1.4 and +1.0 ps at tt, ss and ff; larger drivers (11/27.5) bring the edges
to 54 ps at ss. The phase error moves about 4 ps for 0.05 um of the first inverter's NMOS, so
that width is the one to revisit if the delay line's output stage changes.

**Bench.** The first reset release (10 T) fell 22 ps before a clk1 rising edge at ss, so the
divider started one edge later (a realignment of 2068 ps read as a failure). Both releases now
come 0.27 to 0.36 T before an edge; the cell's header states the recovery so found.

# dly_line: the 2:1 muxes of the tree

Three faults were met on the way to the tree's present mux (an inverter and a transmission gate
per input, all nodes driven), each in a static-code run of the cell at the three corners.

**AOI22/OAI22 muxes.** With the select on the rail side, the idle input's transistor still
switched, and charge-shared its stack's floating node onto the output; which input was selected
decided how much. Selecting the odd inputs read a duty-cycle error of -120 ps at tt (codes 120
and 127) against +18 ps for the even ones. Fix: selects next to the output (tri-state pairs),
then the present structure.

**Select lines of unequal strength.** Each level took one select polarity straight from the code
port and the other from a minimum inverter inside. The bench drives the ports from ideal
sources, so the two branches of a mux saw a stiff and a soft select; the select's gate is kicked
by every edge through the branch, and the soft one slowed its branch: codes through the odd
branch of the second and fourth levels read 8 ps less duty cycle at tt. Fix: both polarities of
every code bit come from equal inverters inside (`k<n>b`, `k<n>`), made strong (2/5 um), as the
first level's lines take the coupled charge of 32 toggling branches; at ss a 3x stronger driver
moved the duty-cycle error by 4 ps, a further 3x by 1 ps.

**Floating nodes in tri-state pairs.** An idle tri-state branch's inner node rests at a rail,
while a selected one swings; the first edge after a branch is selected charges it. In the
design bench (then stepping codes on out's falling edge) the first pulse after every code that
changes the second level or above came 4 ps early with 5 ps more duty cycle, which made the
largest adjacent step 25.9 ps at tt against 18 elsewhere. Fix: each input has its own inverter,
always driven, and a transmission gate onto the output; no node of a branch floats.

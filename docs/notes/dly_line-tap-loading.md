# dly_line: coarse steps that moved with the code

**Seen.** The first version took the 16 taps straight into a tree of transmission gates. A
static-code run at tt (codes 0, 8, 16, one code a transient) read 716, 842 and 993 ps: coarse
steps of 126 and 150 ps where they should be equal, enough to make the step from fine code 7 to
the next tap 42 ps.

**Cause.** A tap whose first-level gate is on carries that gate and the node behind it; a tap
whose gate is off carries only a junction. Which half of the taps is loaded follows c3, so the
chain's stage delays, and with them the coarse steps, changed with the code.

**Fix.** Every tap now drives the same load whatever the code: the first mux level gives each
input its own inverter (then a transmission gate onto the level's output), so a tap sees one
inverter's gates. The chain's inner node carries a copy of that inverter and of its load, so the
two nodes of a stage stay equal (without the copy's load the duty cycle drifted 0.24 ps a stage
at ss). The design bench (`signoff sim signoff/lane.toml dly_line --corner tt`) now reads coarse
steps within 1 ps of each other and every adjacent step between 15.9 and 17.5 ps at tt.

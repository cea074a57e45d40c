# bgr: the start-up let go late, and pulled again, at ff, -40 C, res high

## What was seen
At the crossed point ff_rchigh (ff, VDD 1.89 V, -40 C, res and cap high) the bgr bench printed
vbg_line_mv 42.2 and ibias_line_pct 12.1 on the cell of commit 258dbfb (run build/b0_ff_rchigh;
the sweep's record on commit 23263e2 the same): vbg held 1.1974 V from 1.80 to 1.91 V and then
rose to 1.2396 V at 1.98 V, with the start-up's node s going from 0.08 V to 0.82 V (its dc sweep,
rerun by hand with s printed). bgr_ramp's fast ramp there took 37.7 us (the sweep, commit
23263e2), and 46.4 us once the compensation capacitor grew to 10.4 pF (run build/x1_ff_rchigh.ramp,
against the 50 us that the row bgr_startup binds at ss and ff). No row judges either figure at
ff_rchigh; vdd above 1.89 V is outside the specification's range.

## Cause
The start-up compares a copy of the core's current (XMS4) with a weak pull-up (XMS1, its gate on
vss). Running, at ff_rchigh the quarter-unit copy carried 0.85 uA against the pull-up's 0.80 uA at
1.89 V: the core's current is lowest there (cold, res high: 6.8 uA an output) and the pull-up,
with vdd on its gate at ff and -40 C, strongest. So the kick let go only at about 93% of the
core's current, the core crept the last part on its own loop, and a little more vdd (the
pull-up's current rises with it) turned the kick on again, pulling g down against the amplifier.

## Fix (commit b82f8ff)
XMS4 a half unit (w=16 l=8 nf=2, 2.5 uA at tt). Running, the pull-up is then 10 to 47% of the copy
over tt, ss, ff and the crossed points (0.37 to 0.80 uA against 1.71 to 3.67 uA; ff_rchigh 0.80
against 1.71), and s sits at 0.02 to 0.06 V (scratch op at each point's kit head and temperature).
At ff_rchigh: vbg_line_mv 0.11, ibias_line_pct 0.012 (s 0.04 to 0.07 V from 1.80 to 1.98 V), and the
fast ramp 23.9 us (run build/x2_ff_rchigh.bgr_ramp; the final sweep's records
sweep/runs/ff_rchigh.bgr.log and ff_rchigh.bgr_ramp.log on commit 376a8a5 the same). Letting go earlier did not leave the core off
on the slow ramp at any point run: bgr_startup_slow 697.7 to 857.5 us at the twelve crossed
points and 724.5 to 830.0 us at ss and ff (runs build/x2_P.bgr_ramp, build/r2_ss, build/r2_ff).
The fast ramp is slower where the kick had let go early before: 30.6 us at ss, -40 C (was 22.4 on
the old cell, 25.2 with the larger capacitor alone). The planted start-up slip
(tests/faults/bgr_no_startup.patch) still applies to the cell (`git apply --check`) and still
stops it: the bgr_ramp decks of build/r2_ss and build/r2_ff, rerun by hand with ngspice on a
patched copy of the cell, print start_us 1000 and start_slow_us 2000 at ss and ff, -40 and 105 C;
signoff's own fault run was not started.

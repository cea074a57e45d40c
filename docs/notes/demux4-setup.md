# demux4: the shift register's master missed phase 1's late decision

## What failed

Both demux4 shift on the rising edge of clk0; phase 1's decision closes on that same edge and
settles some 160 ps before it at ss (`loop_design`). `demux4_design` drives one demux4 with d
moving 100 ps before the edge. With the master's tristate inverter at 0.42/0.42 it failed at
tt (5 bits, each a 1 read where a 0 was sent); at 0.42/0.84 it passed at tt and failed the same
way at ss (`signoff sim signoff/lane.toml demux4_design --corner ss`, that version not
committed).

## Cause

A falling d must raise the master's node through two p devices in series, and the node must
pass its own inverter before the clock turns the keeper on; the minimum p stack at ss took
longer than 100 ps.

## Fix

The master's input stage is 0.65/1.5 (its inverter 0.42/0.84): `demux4_design` passes at ss,
tt and ff (d 100 ps before and 40 ps after the edge). Probes of the same bench with other d
timings (generator copies run by hand, not committed): 80 ps before the edge passes at ss,
60 ps before fails; 10 ps after the edge passes at ff. So phase 1's decision must settle 80 ps
before clk0 rises at ss: a loop of at most about 750 ps, the row's limit. The d input load grew
to 3.7 fF, which `loop_design` carries.

Later: phase 1's demux4 moved onto clk1, which leaves it a whole UI of setup (note "demux4:
each phase on its own clock"); the master's size stays.

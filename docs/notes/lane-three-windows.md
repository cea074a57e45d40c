# lane: three windows in place of two, for CI's wall time

**Seen.** In the CI run of commit f810263 (61.9 minutes, over the 60), the lane at ff was the
last run to end: signoff starts runs in the order of the locked rows, so the lane at ff began
about 16 minutes in, and its two windows (bits 0 to 179 and 144 to 311, each about 204 UI with
its tail) ran side by side for most of its 68.5 CPU-minutes. A window's transient is the longest
single piece of work in CI, and the windows of one corner wait for each other.

**Where a window's time goes** (window a of the run below, from ngspice's `rusage all`): subcircuit
and parameter expansion 207 s and parsing 88 s of wall time (the kit's models under about 1,950
MOSFETs and 977 poly resistors, 14,366 equations), an operating point of 98 iterations (the
references held by `.ic`), then the transient: 13,617 time points (2,768 rejected), 60,091
iterations, 1,400 of its 1,832 s in loading the devices. So each window pays about 5 minutes of
wall time under load before its transient starts, and the transient's time follows its length.

**Change.** The stream of 312 bits is simulated as three windows side by side (benches/lane.sh):
a carries bits 0 to 119, b 96 to 215 and c 192 to 311, each 120 bits plus its 24 UI tail; b and c
start 24 bits (three words) early to warm the channel and the DFE history up, as b did before.

**Run.** `signoff sim signoff/lane.toml lane --corner tt -j 1` on commit 9d368b7 with this change
in the working tree (run folder lane3w, load average 9 to 11 on 8 cores from other work):
0 bit errors in 346 bits compared (120, 113, 113), eye 303.42 mV and 0.8406 UI (the CI run of
f810263: 303.2 mV and 0.841 UI with two windows), energy 6.47 pJ (6.48), model errors 6.3% and
1.4%; `cpu_min` 63.7 against 53.1 with two windows in that CI run; each window's analysis
1,820 to 1,852 s of wall time at that load, 1,647 MB of memory at its peak.

**Cost and gain.** About 10 CPU-minutes more a corner (a third window's expansion and operating
point), for windows two thirds as long. At ff the two windows took about 29 CPU-minutes each (an
estimate: the 68.5 CPU-minutes of that CI run less about 10 for the characterisation and the
training); three should take about 21 each, so the lane at ff should end about 7 minutes sooner
when each window has a core (an estimate, to be read off the next CI run). Fewer, cheaper devices
would do more than any split; not tried here.

**In CI** (the CI run of commit 3e799e2, 59.7 minutes against 61.9 for commit f810263 with two
windows): the lanes took 69.6, 56.6 and 77.8 CPU-minutes at tt, ss and ff, against 53.1, 50.6 and
68.5, about 32 CPU-minutes more in all; the lane at ff began about 13 minutes in and its three
windows ran alone for the last ten minutes of the rows. The run is 2.2 minutes shorter, not the 7
estimated above, since the machine was busy (load 12 to 14) for most of it: three windows help
only where the lane at ff is the last run left. The two runs differ in more than the windows
(the bandgap and dacref resized, `make -j8 model`), so the gain is not the windows' alone.

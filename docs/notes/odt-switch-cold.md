# odt: the enable switch cold

## What failed

The termination of the DQ pin, measured by the frontend bench at the pad at 0.85 V (incremental
resistance at 1 MHz, `odt_r_085`), rose to 73.7 ohm at ss, -40 C, VDD 1.71 V, VDDQ 1.14 V, and to
161.6 ohm at the pad's low level, 0.45 V, against the 40 to 57 ohm that training was budgeted for
(architecture, odt; design review T4 and V2). The link bench's six trainings at that point ended in
`scan_fail` (signoff/pending, `link-ss-cold`), and the loop bench there placed vref at code 21 from
an eye's middle of 0.752 V, so that code 1 decided at 0.573 V, under the comparator's range.
At the locked corners the cell gave 48.0, 55.6 and 41.0 ohm at tt, ss and ff.

Runs: `signoff sim sweep/pvt.toml frontend --corner P --at temp=T` at the three corners and the
twelve crossed points, on the cell of commit 1b4aeb8 and on variants of it written by a scratch
script (not kept), each point in its own folder under /tmp.

## Cause

The switch was one standard-vt PMOS of 1000 um, gate at 0 V and source at vddq, so |vgs| = vddq.
At ss and -40 C its threshold is highest, and with vddq at 1.14 V it is left with little
overdrive: about 29 ohm at 0.85 V, and it saturates at the low level's current. With vddq at
1.26 V at the same point it gave 11.6 ohm, at ss and 105 C 8.7 ohm.

A low-vt switch alone does not mend it. The legs alone (the switch replaced by 1 mohm) span
33.4 ohm (res low, -40 C) to 47.1 ohm (res high, 105 C): 1.41 times, against the 1.425 of 57 over
40, since res_high_po's body moves -15% to +14% with its corner and +514 ppm/K with temperature.
A low-vt PMOS fully on is a mobility-limited resistor whose resistance rises with temperature and
falls at ff, with the legs: 1600 um of it gave 36.5 to 53.0 ohm over the fifteen points. The
standard PMOS, near its threshold, falls with temperature against the legs, which is why the old
cell held everywhere but cold at low vddq. Over a grid of both in parallel (standard 600 to
2000 um, low-vt 150 to 1000 um at 0.35 and 0.5 um, the legs scaled to centre the range), the
best left 0.2 to 0.3 ohm of room at either end (fs_cold at 40.2, sf_hot at 56.8).

## Fix

- The legs are three short res_high_po in series in each of the eight branches (5.73 x 0.85 um,
  the width kept for the current density): three heads a branch. The heads move +-12.5% with the
  res corner and not with temperature, so the legs alone span 1.35 times instead of 1.41
  (33.7 to 45.5 ohm at the same length scale).
- The switch is a standard-vt PMOS of 1600 um (L 0.15) and a low-vt PMOS of 800 um (L 0.35) in
  parallel, both gated by en_b: the first still falls with temperature against the legs, the
  second carries ss at -40 C and 1.14 V.

Fifteen points, same runs: 41.0 ohm (fs_cold) to 56.1 ohm (sf_hot) at 0.85 V, and 40.9 to 57.0
ohm over the pad's levels 0.45 to 1.26 V; tt 48.3, ss 56.0, ff 41.1, ss at -40 C 55.8 ohm. The
capacitance that the ODT adds at the pad while on falls from 46 to 28 fF at tt (shorter poly),
and while off rises from 387 to 840 fF at tt (more switch drain behind the legs), which only a
pin with its termination off sees.

What is left: about 1 ohm of room at each end, without mismatch. A trimmed termination (a
calibration against a reference resistor, as DRAM interfaces do) is what would give more; it is
not built. The rows `odt_termination` (tt, ss, ff) and `odt_termination_cold` (ss at -40 C) hold
the figure in CI, and the sweep holds it at the twelve crossed points (sweep/results.md).

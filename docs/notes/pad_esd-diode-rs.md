# pad_esd: the plain kit diodes stalled every transient in which the pad moved

## What failed
With pad_esd built from sky130_fd_pr__diode_pw2nd_05v5 and sky130_fd_pr__diode_pd2nw_05v5
(area 107.1, perim 265.1 each), the front end's transient bench stopped with
"Timestep too small ... timestep = 1.25e-24" at tt, ss and ff as soon as the pad moved
(`signoff sim signoff/lane.toml frontend_tran --corner tt`, before the fix). A smoke deck of
rx_lane with every other block still behavioural failed the same way 1.9 ps into its
transient. The op and ac benches (frontend) had passed, so nothing showed it before.

## Cause
A throw-away deck with only a 48 ohm source, 46 fF and one pd2nw diode reverse biased from
1.2 V (anode stepped from 0.5 V to 0.7 V, 0.9 V or 1.19 V) failed the same way; the same deck
passed with the plain ngspice diode, and passed with the kit's model card copied in, less its
`rs`. The plain kit diodes pass `rs = rs_int` (600e-12 for pd2nw, 981e-12 for pw2nd) to a
model whose series resistance is divided by the instance area (as SPICE diodes scale rs): at
area 107 that is 5.6 pohm, and with some 80 fF of junction the node behind it has a time
constant near 5e-25 s (worked out, not measured), on which the step control collapses.
Small diodes (area 1, perim 4) in the same front-end deck did not stall.

## Fix
The kit's own ESD diodes, sky130_fd_pr__diode_pw2nd_05v5_esd and _pd2nw_05v5_esd, call the same
junction models with `rs_int = 0` and area x 1.54, and add 1.11 ohm in series. pad_esd now uses
them, at area 70 and perim 261.6 (the same junction in the model), for 251 fF at tt and 0.85 V.
The frontend_tran bench runs at every corner since, and so does the rx_lane smoke deck.
The diode drop at the HBM peak (1.33 A) rose from about 1.0 V (no series resistance at all)
to about 2.5 V, the kit's figure for these devices.

## A second stall, in the bench only
frontend_tran, with an ideal lossless line (T element) between driver and pad, still stopped
at 3.0 ns, on a quiet circuit, at the line's third breakpoint; with a 5 ps limit on the step
it runs. Without the line (a 1 ohm resistor) it ran with no limit. The bench keeps the limit;
the lane's channel is an RLGC ladder with no such line.

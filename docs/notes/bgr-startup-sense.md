# bgr: a start-up that sensed vbg left the core off at ss, -40 C

## What failed
The first start-up pulled the mirror's gate g down while an NMOS gated by vbg was off (a weak
PMOS pull-up on node s, an NMOS on vbg pulling s down, s driving the kick device). On the 10 us
supply ramp at ss, -40 C (`signoff sim signoff/lane.toml bgr_ramp --corner ss --at temp=-40` on
the cell of that draft) the copy never started: at the end of 1.1 ms vbg sat at 0.74 V with
14 nA in ibias_dac, the core's nodes a and b at 0.72 and 0.68 V, g near vdd less a threshold
and the amplifier's tail node at 1.2 V with no current.

## Cause
At -40 C a few nA lift the PNP's emitter, and vbg over R3 and Q3, to one cold Vbe (0.74 V),
above the NMOS threshold at ss cold, so the start-up let go while the core carried almost
nothing. The amplifier's tail is a copy of the core's current, so it was off too, and with its
output low the loop could not pull the core up.

## Fix
The start-up senses current: a quarter-unit PMOS copy on g into an NMOS diode, mirrored against
the weak pull-up, so s stays high until the core carries 30 to 70% of its current (the pull-up's
0.37 to 0.80 uA against the copy's 1.25 uA at tt). The bgr_ramp bench's fast and slow ramps
start at ss, tt and ff at -40 and 105 C (docs/blocks.md). A copy of the cell of commit 8d287df
with the kick device's gate tied to vss, run by hand in a scratch folder with the bench's own
decks at ss -40 C, ff 105 C and tt 105 C, stayed off on both ramps (start_us 1000,
start_slow_us 2000, started 0): the kick is what starts the core, and the bench fails by its
figures, not by a crash, when it does not.

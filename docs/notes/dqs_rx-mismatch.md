# dqs_rx: duty cycle under mismatch

**Seen.** Every version met the duty-cycle budget (16.7 ps) at the three corners without
mismatch, but a mismatch run (`signoff sim signoff/lane.toml dqs_rx --corner tt --samples 12
-j 1`) spread it far wider: 22 to 27 ps sigma for a comparator with a cross-coupled latch in its
loads (the hysteresis) and minimum-length mirrors.

**Cause.** Found by moving one device's gate 10 mV at a time (tt, both amplitudes): the timing
of a slowly steered, current-driven node follows any current mismatch, and at minimum size the
kit's threshold mismatch is large (its model scales the sigma up for short and narrow devices:
about 25 mV for a 2/0.15 PMOS). Each of the latch's pair, the diodes and the mirrors moved
the duty cycle 7 to 15 ps per 10 mV, and the same at 0.7 V as at 0.15 V of amplitude, so these
are not an input offset. Larger devices slow the diode nodes and give the gain back (with
8/0.4 PMOS the comparator stopped following 600 MHz).

**Fix, as far as it went.** The hysteresis moved into the preamplifier (a cross-coupled pair on
its poly loads, with its own current), the comparator has plain diode loads, the diodes and
mirrors are 8/0.5 and 4/0.5, and the cross-coupled pair on the slow output-stage nodes was taken
out (it added its own minimum-size mismatch there): 14.4 ps sigma at +-0.15 V and 13.7 ps at
+-0.7 V (12 samples, tt), with the nominal duty-cycle error within 3.6 ps at every corner.
That sigma is not within the budget at 3 sigma; the remaining contributions are spread over
the preamplifier's pair (about 4 ps each), the ten mirror devices (about 4 ps each) and the
logic gates. Left open: a faster conversion (more current, or another gain stage before the
comparator) or a duty-cycle correction loop.

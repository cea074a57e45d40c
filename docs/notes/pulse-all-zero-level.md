# The all-0 level measured on the pulse's own edge

**Seen:** on a pulse record from a channel of almost no delay (the behavioural smoke deck of
the port-limit note), every cursor from h_4 to h_40 read -1.23 mV, and v_mid came out 25 mV low.

**Cause:** v_lo was the mean of v(din) over the UI just before the launch T_p. The driver's
edge is centred on T_p and starts half its 0-100% time (up to half a UI) before it; with no
channel delay that start is already at din, so v_lo sat 1.2 mV high, and the 39 tail cursors
summed the error into v_mid.

**Fix:** v_lo is the mean over the second UI before the launch, [T_p - 2 UI, T_p - 1 UI], before
any edge of the pulse can start (the stimulus refuses edges longer than 1 UI). Rerun: tail
cursors 0.0000 mV, v_mid 0.9972 V.

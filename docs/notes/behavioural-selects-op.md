# The behavioural lane's operating point: hard selects

**Seen:** the first whole-lane run on the behavioural placeholders (`signoff sim
signoff/lane.toml lane --corner tt`) stopped at the transient's operating point, "Timestep too
small; initial timepoint", while the same blocks in the DQS-path run converged.

**Cause:** the placeholders' selects and comparisons were hard: B-sources of the form
`(v(dm3) > vdd/2) ? v(y1) : v(y0)` and `v(x) > vdd/2` are discontinuous in their control
voltage, and the tree's selects feed back through the two phases' decision latches (each
phase's q is the other's dm1), so Newton's iteration found no slope to follow. (A throwaway
channel used for the bring-up also had a coupling capacitor on a node named twice; that was
removed too.)

**Fix:** every select and comparison in the placeholders became smooth,
0.5 (1 + tanh(25 (v - vdd/2))) and its blend, and the lane's operating point converged; the
placeholders have since been replaced by transistors, block by block, with the lane run after
each swap.

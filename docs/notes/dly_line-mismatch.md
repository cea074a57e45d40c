# dly_line and clkgen: duty cycle under mismatch

**Seen.** Without mismatch the delay line's duty-cycle error stays within 4.3 ps at every code
and corner (design bench). With the kit's mismatch it does not: `signoff sim
signoff/lane.toml dly_line_mm --corner tt --samples 8 -j 1` reads a sigma of 15.7 ps at code 0,
22.5 ps at code 64 and 21.3 ps at code 127 (8 samples; extremes -52 and +23 ps). The clock
generator's phase error, by its own bench with `--samples 12 -j 1` at tt, has a sigma of 4.2 ps.

**Cause.** The duty cycle is held by pairing: each inverter's rise-fall difference is cancelled
by an equal partner one inversion away. Mismatch makes partners unequal, and at the sizes a
low-power chain uses the kit's threshold sigma is large (its model scales it up for short and
narrow devices: about 40 mV for the chain's 0.42/0.2 NMOS). The error grows with the number of
stages a code passes, and the fixed part of the path (gate, tree, fine stage) already gives
about 16 ps.

**Not fixed.** Halving the sigma by device area takes about four times the chain's width, and
the chain's power with it (the delay line and clocks would pass their 3 mW). Together with the
receiver's 14 ps (docs/notes/dqs_rx-mismatch.md) the strobe path's phase error has a sigma of
about 27 ps against the 37 ps that the design review's R9 gives the three blocks as a whole. It
needs a plan above the blocks: a duty-cycle correction on the slicer clocks, or a fine trim of
phase 1's clock trained on its own.

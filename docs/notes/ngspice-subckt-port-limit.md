# A lane port past the 99th is taken for a parameter

**Seen:** a deck with `.param vdd=1.8` (as the corner header gives) and `xlane ... vdd vddq
vddq_odt 0 rx_lane` failed its operating point, "singular matrix: check node {vdd}"; `listing
expand` showed every block under `xlane` on a node literally named `{vdd}` (for example
`i.xlane.xbgr.i1 {vdd} xlane.ibias_dac 10u`).

**Cause:** ngspice-45's parameter pass protects only the first 99 formal nodes of a
subcircuit; a later node whose name is also a parameter's is replaced by `{name}`. Reduced to
a subcircuit `top` with N ports passing `vdd` to a child: `vdd` as port 99 of 100 works, as
port 100 (of 100 or more) fails. `rx_lane` has 115 ports with `vdd` at 112. Long port names
alone (50 ports of 15 characters) do not trigger it.

**Fix:** `cells/rx_lane.spice` now takes its supplies first (`.subckt rx_lane vdd vddq
vddq_odt vss dq ...`), and `benches/lane.sh` instantiates it so; its header comment says why.
The lane's operating point then converged on the same cells (`signoff sim signoff/lane.toml
lane --corner tt`, behavioural blocks at the time).

**Run:** a throwaway deck in `build/smoke/` (not committed): `chosel stim` (180 PRBS7 bits,
1.2 Gb/s), a 34 ohm driver and a five-section RC ladder, the behavioural `rx_lane`, then
`chosel codes` on a pulse run of the same deck (delay table: code 0 measured, the others from
the placeholder's nominal 90 ps and 11 ps steps), `chosel eye` and `chosel bits`: 177 bits
sampled, height 399.7 mV, width 0.999 UI, the model equal; 0 bit errors in 172 compared. The
ladder gives almost no ISI, so this run checks the chain and the column names, not the DFE.

# bgr: what the kit's models move over the corners

## The PNP's process factors are typical in the combined library
signoff loads the kit's combined library (libs.tech/combined). There, the subcircuit of
sky130_fd_pr__pnp_05v5_W0p68L0p68 (continuous/models_bjt.spice) sets `dkbfpp = 0.95154` and
`dkispp = 0.9284` itself, the tt values of the kit's per-corner files (libs.tech/ngspice/corners,
nonfet.spice: dkispp 0.70967 at ss, 1.1857 at ff). So at ss and ff the bgr bench moves the MOS
devices, the resistors, the supply and the temperature, not the PNP's saturation current or
gain. By the model's equations (not simulated), the per-corner factors would shift Vbe3 by
Vt ln(0.9284/0.70967) = +8.8 mV at ss (105 C) and Vt ln(0.9284/1.1857) = -4.9 mV at ff (-40 C),
moving vbg from -0.31% to about +0.4% at ss and from +0.18% to about -0.2% at ff; dVbe does not
move (a common factor).

## High-resistance poly at 2 kOhm/sq has no temperature coefficient in ngspice
A first draft used sky130_fd_pr__res_xhigh_po. Its body resistor is written with a
voltage-dependent expression, and ngspice ignored the model's tc1 (about -2.5e-3/K): a 100 um
resistor read 211.9 kOhm at -40, 27 and 105 C (a scratch op at three temperatures), where
res_high_po moved from 31.9 to 34.4 kOhm. The bias currents of a draft on xhigh_po looked flat
over temperature only for that reason. The cell uses res_high_po, whose coefficient is simulated.

# bgr: what the kit's models move over the corners

## How the combined library moves the PNP over the corners
signoff loads the kit's combined library (libs.tech/combined). There, the subcircuit of
sky130_fd_pr__pnp_05v5_W0p68L0p68 (continuous/models_bjt.spice) sets `dkbfpp = 0.95154` and
`dkispp = 0.9284` itself, the tt values of the kit's per-corner files (libs.tech/ngspice/corners,
nonfet.spice: dkispp 0.70967 at ss, 1.1857 at ff), and moves the device instead through
`sw_func_rdp` (the p-diffusion sheet, from the res corner: saturation current divided by 1.157
at res high, by 0.843 at res low) and `sw_nw_rs_mult` (the n-well sheet, from the MOS corner:
gain times 1.3^0.75 at ss, 0.8^0.75 at ff). So the bgr bench's ss and ff runs do move the PNP:
saturation current x0.86 at ss and x1.19 at ff against tt. The per-corner files would move it
further (x0.76 and x1.28); by the model's equations (not simulated), that would add
Vt ln(0.864/0.764) = +4.0 mV to Vbe3 at ss (105 C) and -1.5 mV at ff (-40 C), vbg about +0.02% at
ss and +0.06% at ff in place of -0.31% and +0.18%; dVbe does not move (a common factor).

## High-resistance poly at 2 kOhm/sq has no temperature coefficient in ngspice
A first draft used sky130_fd_pr__res_xhigh_po. Its body resistor is written with a
voltage-dependent expression, and ngspice ignored the model's tc1 (about -2.5e-3/K): a 100 um
resistor read 211.9 kOhm at -40, 27 and 105 C (a scratch op at three temperatures), where
res_high_po moved from 31.9 to 34.4 kOhm. The bias currents of a draft on xhigh_po looked flat
over temperature only for that reason. The cell uses res_high_po, whose coefficient is simulated.

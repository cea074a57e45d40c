* dram_drv: the bench DRAM driver of the Chosel lane (bench model, not product IP).
* The pin follows a normalised control voltage v(ctl) in 0..1: its open-circuit level is
* v(ctl) x vddq, behind the DRAM's 34 ohm output impedance (pull-up and pull-down alike), with
* 250 fF at the pin (the DRAM's pad and ESD). The edge shape is the control's PWL, made by the
* project's stimulus tool (raised-cosine edges); this model adds none of its own.
.subckt dram_drv ctl pin
Edrv drv 0 ctl 0 {vddq}
* 34 ohm: the DRAM's output drive strength (RZQ/7)
Rdrv drv pin 34
* 250 fF: the DRAM's pin capacitance
Cpin pin 0 250f
.ends dram_drv

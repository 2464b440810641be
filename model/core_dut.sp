* Core: the whole circuit with its input opened, under its loads
.include header.spice
.include cells.spice
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd vdd vdd vdd vdd 0 line out1 out2 out3 out4 pd hs lvf in nipper_bias_blocks
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN, LOW
* The model is fitted in low-power mode, the mode of model_bandwidth.
Vhs hs_drive 0 0
Rhs hs_drive hs 1k   ; logic driver

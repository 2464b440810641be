* Core: the whole circuit with its input opened, under its loads
.include header.spice
.include cells.spice
.include benches/open.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 lvf in nipper_bias_open
Xload line out1 out2 out3 out4 0 periphery

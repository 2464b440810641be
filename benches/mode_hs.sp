NIPPER-BIAS mode changes: hs raised and lowered while running
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE SEQUENCE
* hs is low from power-on, raised at 30 us and lowered at 45 us. 1 ns edges.
Vhs hs_drive 0 PWL(0 0 30u 0 30.001u {vdd} 45u {vdd} 45.001u 0)
Rhs hs_drive hs 1k   ; logic driver

* LINE LOAD
* A steady current into the line (negative: out of it), so the mode can also
* be changed while the line carries a peripheral's load. None in CI.
.param iload=0
Iload 0 line {iload}

* rshunt puts 1 pA per volt from every node to ground, which moves no figure
* here (the line and the outputs carry microamperes). Without it one
* fixed-seed sample at ss_cold stopped with the time step too small at the
* falling edge of fast; with it that sample's figures agree within 0.02 us,
* 0.05 mV and 0.002 % with a run at a 2 ns step limit.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(hs) v(vdd) v(line) i(Vsupply) i(v.xload.vout1) i(v.xload.vout2) i(v.xload.vout3)
+ i(v.xload.vout4)
tran 10n 60u 0 10n

let idd = -i(Vsupply)
let iout1 = i(v.xload.vout1)
let iout2 = i(v.xload.vout2)
let iout3 = i(v.xload.vout3)
let iout4 = i(v.xload.vout4)
wrdata mode_hs.dat hs vdd idd iout1 iout2 iout3 iout4 line
.endc
.end

NIPPER-BIAS power-down and release on slow pd edges
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN SEQUENCE
* pd is low from power-on, rises linearly to vdd from 40 to 50 us, stays
* high for 20 us and falls linearly from 70 to 80 us.
Vpd pd_drive 0 PWL(0 0 40u 0 50u {vdd} 70u {vdd} 80u 0)
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
* hs follows the supply up when the bench runs in high-speed mode.
.param hs=0
Vhs hs_drive 0 PWL(0 0 10u {hs*vdd})
Rhs hs_drive hs 1k   ; logic driver

.option method=gear reltol=1e-4
.control
save v(pd) v(vdd) v(line) i(Vsupply) i(v.xload.vout1) i(v.xload.vout2) i(v.xload.vout3)
+ i(v.xload.vout4) v(xdut.xblocks.xstartup.sense)
tran 10n 120u 0 20n

let idd = -i(Vsupply)
let iout1 = i(v.xload.vout1)
let iout2 = i(v.xload.vout2)
let iout3 = i(v.xload.vout3)
let iout4 = i(v.xload.vout4)
let sense = v(xdut.xblocks.xstartup.sense)
wrdata mode_slow.dat pd vdd idd iout1 iout2 iout3 iout4 line sense
.endc
.end

NIPPER-BIAS wake-up from power-down, off current and a glitch on pd
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN SEQUENCE
* pd follows the supply up and is released at 15 us, asserted at 45 us for
* 20 us, released at 65 us, then pulsed high for 200 ns at 95 us. 1 ns edges.
Vpd pd_drive 0 PWL(0 0 10u {vdd} 15u {vdd} 15.001u 0 45u 0 45.001u {vdd}
+ 65u {vdd} 65.001u 0 95u 0 95.001u {vdd} 95.2u {vdd} 95.201u 0)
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
* The 10 ns step limit resolves the wake-up and glitch recovery times to
* 10 ns, against their 5 us bound.
tran 10n 125u 0 10n

let idd = -i(Vsupply)
let iout1 = i(v.xload.vout1)
let iout2 = i(v.xload.vout2)
let iout3 = i(v.xload.vout3)
let iout4 = i(v.xload.vout4)
let sense = v(xdut.xblocks.xstartup.sense)
wrdata wake.dat pd vdd idd iout1 iout2 iout3 iout4 line sense
.endc
.end

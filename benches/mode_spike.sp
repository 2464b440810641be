NIPPER-BIAS recovery from a 2 ns and a 5 ns pulse on pd
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN SEQUENCE
* pd is low from power-on, pulsed high for 2 ns at 40 us and for 5 ns at
* 60 us. 0.2 ns edges.
Vpd pd_drive 0 PWL(0 0 40u 0 40.0002u {vdd} 40.0022u {vdd} 40.0024u 0
+ 60u 0 60.0002u {vdd} 60.0052u {vdd} 60.0054u 0)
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
* The step limit is the wake bench's. Each corner of the pd source is a
* breakpoint that the simulator steps to, so the pulses are resolved
* without a smaller limit over the whole record.
tran 10n 90u 0 10n

let idd = -i(Vsupply)
let iout1 = i(v.xload.vout1)
let iout2 = i(v.xload.vout2)
let iout3 = i(v.xload.vout3)
let iout4 = i(v.xload.vout4)
let sense = v(xdut.xblocks.xstartup.sense)
wrdata mode_spike.dat pd vdd idd iout1 iout2 iout3 iout4 line sense
.endc
.end

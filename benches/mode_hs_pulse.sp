NIPPER-BIAS mode changes: a 20 ns and a 2 us pulse on hs while running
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
* hs is low from power-on, pulsed high for 20 ns at 30 us and for 2 us at
* 45 us. 1 ns edges.
Vhs hs_drive 0 PWL(0 0 30u 0 30.001u {vdd} 30.02u {vdd} 30.021u 0
+ 45u 0 45.001u {vdd} 47u {vdd} 47.001u 0)
Rhs hs_drive hs 1k   ; logic driver

.option method=gear reltol=1e-4
.control
save v(hs) v(vdd) v(line) i(Vsupply) i(v.xload.vout1) i(v.xload.vout2) i(v.xload.vout3)
+ i(v.xload.vout4)
tran 10n 62u 0 10n

let idd = -i(Vsupply)
let iout1 = i(v.xload.vout1)
let iout2 = i(v.xload.vout2)
let iout3 = i(v.xload.vout3)
let iout4 = i(v.xload.vout4)
wrdata mode_hs_pulse.dat hs vdd idd iout1 iout2 iout3 iout4 line
.endc
.end

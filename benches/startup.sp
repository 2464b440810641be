NIPPER-BIAS start-up on a 10 us supply ramp
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
* hs follows the supply up when the bench runs in high-speed mode.
.param hs=0
Vhs hs_drive 0 PWL(0 0 10u {hs*vdd})
Rhs hs_drive hs 1k   ; logic driver

.option method=gear reltol=1e-4
.control
save v(xdut.xblocks.xstartup.sense) i(v.xload.vout1) @n.xdut.xblocks.xstartup.xmsu1.nsg13_lv_pmos[ids] @n.xdut.xblocks.xstartup.xmk.nsg13_lv_nmos[ids]
tran 20n 60u
let iref = i(v.xload.vout1)
wrdata startup.dat iref

* KICK
* The sense node must rise past the kick device's threshold on the ramp at
* every corner, so that the kick, not leakage, starts the reference.
meas tran sense_peak max v(xdut.xblocks.xstartup.sense) from=0 to=20u
echo "sense_peak_v = $&sense_peak"

* START-UP CURRENT LEFT AFTER RELEASE
meas tran ipull avg @n.xdut.xblocks.xstartup.xmsu1.nsg13_lv_pmos[ids] from=55u to=60u
meas tran ikick avg @n.xdut.xblocks.xstartup.xmk.nsg13_lv_nmos[ids] from=55u to=60u
let residual = (abs(ipull) + abs(ikick))*1e6
echo "startup_residual_ua = $&residual"
.endc
.end

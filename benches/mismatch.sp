NIPPER-BIAS neighbouring output mismatch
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
tran 20n 30u
meas tran iout1 avg i(v.xload.vout1) from=25u to=30u
meas tran iout2 avg i(v.xload.vout2) from=25u to=30u
meas tran iout3 avg i(v.xload.vout3) from=25u to=30u
meas tran iout4 avg i(v.xload.vout4) from=25u to=30u

* SIGNED DIFFERENCE OVER THE PAIR MEAN
let iref = iout1*1e6
let d12 = 200*(iout1 - iout2)/(iout1 + iout2)
let d23 = 200*(iout2 - iout3)/(iout2 + iout3)
let d34 = 200*(iout3 - iout4)/(iout3 + iout4)
echo "iref_ua = $&iref"
echo "d12_pct = $&d12"
echo "d23_pct = $&d23"
echo "d34_pct = $&d34"
.endc
.end

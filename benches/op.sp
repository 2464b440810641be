NIPPER-BIAS idle operating point after a supply ramp
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 nipper_bias
Xload line out1 out2 out3 out4 0 periphery

.option method=gear reltol=1e-4
.control
tran 20n 50u

* READ 40 US AFTER THE RAMP
meas tran isupply avg i(Vsupply) from=45u to=50u
meas tran iout1 avg i(v.xload.vout1) from=45u to=50u
meas tran iout2 avg i(v.xload.vout2) from=45u to=50u
meas tran iout3 avg i(v.xload.vout3) from=45u to=50u
meas tran iout4 avg i(v.xload.vout4) from=45u to=50u
meas tran vline avg v(line) from=45u to=50u

let idd = -isupply*1e6
let i1 = iout1*1e6
let i2 = iout2*1e6
let i3 = iout3*1e6
let i4 = iout4*1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&i1"
echo "iout_ua = $&i1"
echo "iout_ua = $&i2"
echo "iout_ua = $&i3"
echo "iout_ua = $&i4"
echo "vline_v = $&vline"
.endc
.end

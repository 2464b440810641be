NIPPER-BIAS line response to 50 mV input steps
.include benches/open.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 lvf in nipper_bias_open
Xload line out1 out2 out3 out4 0 periphery

* STEP UP, THEN DOWN
Vstim in lvf PWL(0 0 2u 0 2.001u 50m 6u 50m 6.001u 0)

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

tran 1n 10u 0 2n
let stim = v(in) - v(lvf)
let line = v(line)
let xline = v(xdut.xfollower.x) - v(line)
wrdata step.dat stim line xline
.endc
.end

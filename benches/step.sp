NIPPER-BIAS line response to 50 mV input steps
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd vdd vdd vdd vdd 0 line out1 out2 out3 out4 pd hs lvf in nipper_bias_blocks
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
.param hs=0
Vhs hs_drive 0 {hs*vdd}
Rhs hs_drive hs 1k   ; logic driver

* STEP UP, THEN DOWN
Vstim in lvf PWL(0 0 0.5u 0 0.501u 50m 2u 50m 2.001u 0)

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* The step limit sets the overshoot: at tt it reads 5.99 % with 2 ns, 5.45 %
* with 1 ns and 5.36 % with 0.5 ns and 0.25 ns alike.
tran 1n 3.5u 0 0.5n
let stim = v(in) - v(lvf)
let line = v(line)
let xline = v(xdut.xfollower.x) - v(line)
wrdata step.dat stim line xline
.endc
.end

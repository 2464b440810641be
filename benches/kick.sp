NIPPER-BIAS line recovery from load-side current steps
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* LOAD STEPS
* 2 uA into the line at 40 us, then 2 uA out of it at 45 us, 1 ns edges.
* Out of the line the follower can source at most M3's 5 uA.
Ikick 0 line PWL(0 0 40u 0 40.001u 2u 45u 2u 45.001u -2u)

.option method=gear reltol=1e-4
.control
tran 2n 50u 0 2n
meas tran iref avg i(v.xload.vout1) from=38u to=40u
meas tran vrest avg v(line) from=38u to=40u
meas tran vin_peak max v(line) from=40u to=45u
meas tran vin_end avg v(line) from=44.5u to=45u
meas tran vout_peak min v(line) from=45u to=50u
meas tran vout_end avg v(line) from=49.5u to=50u

let iref_ua = iref*1e6
let in_peak = (vin_peak - vrest)*1e3
let in_shift = (vin_end - vrest)*1e3
let out_peak = (vout_peak - vrest)*1e3
let out_shift = (vout_end - vrest)*1e3
echo "iref_ua = $&iref_ua"
echo "kick_in_peak_mv = $&in_peak"
echo "kick_in_shift_mv = $&in_shift"
echo "kick_out_peak_mv = $&out_peak"
echo "kick_out_shift_mv = $&out_shift"
.endc
.end

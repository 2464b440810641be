NIPPER-BIAS line recovery from load-side current steps
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* LOAD STEPS
* 2 uA into the line at 40 us, back to rest at 45 us, then 2 uA out of it at
* 47 us, 1 ns edges. Each step starts from rest.
Ikick 0 kick PWL(0 0 40u 0 40.001u 2u 45u 2u 45.001u 0 47u 0 47.001u -2u)
Vkick kick line 0    ; ammeter, positive into the line

.option method=gear reltol=1e-4
.control
* The 1 ns step limit holds the settling time to a nanosecond or two.
tran 1n 52u 39u 1n
meas tran iref avg i(v.xload.vout1) from=39u to=40u
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"

let ikick = i(Vkick)
let line = v(line)
wrdata kick.dat ikick line
.endc
.end

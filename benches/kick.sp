NIPPER-BIAS line recovery from load-side current steps
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
.param hs=0
Vhs hs_drive 0 {hs*vdd}
Rhs hs_drive hs 1k   ; logic driver

* LOAD STEPS
* 2 uA into the line at 0.5 us, back to rest at 2.5 us, then 2 uA out of it
* at 3.5 us, 1 ns edges. Each step starts from rest.
Ikick 0 kick PWL(0 0 0.5u 0 0.501u 2u 2.5u 2u 2.501u 0 3.5u 0 3.501u -2u)
Vkick kick line 0    ; ammeter, positive into the line

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* The run starts from the operating point, as step does, because a 1 ns step
* limit over a supply ramp cost four times the run time. The 1 ns limit holds
* the settling time to a nanosecond or two.
tran 1n 5.5u 0.25u 1n
let ikick = i(Vkick)
let line = v(line)
wrdata kick.dat ikick line
.endc
.end

NIPPER-BIAS line response, core or model
.include dut.sp

* STIMULI
* A 50 mV input step up at 2 us and down at 6 us, then 2 uA load steps into
* the line at 12 us, back to rest at 17 us and out of the line at 19 us.
Vstim in lvf dc 0 ac 0 PWL(0 0 2u 0 2.001u 50m 6u 50m 6.001u 0)
Ikick 0 kick dc 0 ac 0 PWL(0 0 12u 0 12.001u 2u 17u 2u 17.001u 0 19u 0 19.001u -2u)
Vkick kick line 0

.option method=gear reltol=1e-4
.control
pre_osdi nb_line.osdi
op

alter @Vstim[acmag] = 1
ac dec 20 1k 1g
let gain = abs(v(line))
wrdata gain.dat gain

alter @Vstim[acmag] = 0
alter @Ikick[acmag] = 1
ac dec 20 1k 1g
let zout = abs(v(line))
wrdata zout.dat zout

* The 0.5 ns step limit is the step bench's, where the overshoot converges.
tran 1n 24u 0 0.5n
let stim = v(in) - v(lvf)
let ikick = i(Vkick)
let line = v(line)
wrdata tran.dat stim ikick line
.endc
.end

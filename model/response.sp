NIPPER-BIAS line response, core or model
.include dut.sp

* STIMULI
* A 50 mV input step up at 0.5 us and down at 2 us, then 2 uA load steps
* into the line at 4 us, back to rest at 6 us and out of the line at 7 us.
Vstim in lvf dc 0 ac 0 PWL(0 0 0.5u 0 0.501u 50m 2u 50m 2.001u 0)
Ikick 0 kick dc 0 ac 0 PWL(0 0 4u 0 4.001u 2u 6u 2u 6.001u 0 7u 0 7.001u -2u)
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
tran 1n 9u 0 0.5n
let stim = v(in) - v(lvf)
let ikick = i(Vkick)
let line = v(line)
wrdata tran.dat stim ikick line
.endc
.end

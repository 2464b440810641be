NIPPER-BIAS line response to its input and to a load current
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

* STIMULI
* The input source sits in series between the level generator and the
* follower, so the generator's own impedance stays in the path.
Vstim in lvf dc 0 ac 1
Itest 0 line dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* INPUT TO LINE
ac dec 40 100 1g
let gain = abs(v(line))
let gate = abs(v(in))
wrdata ac.dat gain gate

* LINE IMPEDANCE
alter @Vstim[acmag] = 0
alter @Itest[acmag] = 1
ac dec 40 1k 1g
let zout = abs(v(line))
wrdata zout.dat zout

* OUTPUT RESISTANCE
ac lin 1 1k 1k
let rout_ohm = abs(v(line))
echo "rout_ohm = $&rout_ohm"
.endc
.end

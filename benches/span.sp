NIPPER-BIAS span of line voltage with low output resistance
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

* INPUT LEVEL AND TEST CURRENT
Vstim in lvf dc 0
Itest 0 line dc 0

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* TWO SWEEPS, WITHOUT AND WITH 1 UA INTO THE LINE
dc Vstim -0.4 0.4 2m
set without = $curplot
alter Itest dc = 1u
dc Vstim -0.4 0.4 2m
let stim = v(in) - v(lvf)
let line0 = {$without}.v(line)
let line1 = v(line)
let itest = line1*0 + 1u
wrdata span.dat stim line0 line1 itest
.endc
.end

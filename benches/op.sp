NIPPER-BIAS idle operating point after a supply ramp
.include cells/nipper_bias.sp
.include benches/loads.sp

* Ramp, then 50 mV down at 50 us for the line's supply sensitivity.
Vsupply supply 0 PWL(0 0 10u {vdd} 50u {vdd} 50.01u {vdd-0.05})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias
Xload line out1 out2 out3 out4 0 periphery

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
* hs follows the supply up when the bench runs in high-speed mode.
.param hs=0
Vhs hs_drive 0 PWL(0 0 10u {hs*vdd})
Rhs hs_drive hs 1k   ; logic driver

.option method=gear reltol=1e-4
.control
save all @n.xdut.xblocks.xmirror.xmf.nsg13_lv_pmos[ids]
tran 20n 70u

* READ 40 US AFTER THE RAMP
meas tran isupply avg i(Vsupply) from=45u to=50u
meas tran iout1 avg i(v.xload.vout1) from=45u to=50u
meas tran iout2 avg i(v.xload.vout2) from=45u to=50u
meas tran iout3 avg i(v.xload.vout3) from=45u to=50u
meas tran iout4 avg i(v.xload.vout4) from=45u to=50u
meas tran vline avg v(line) from=45u to=50u
meas tran ifeed avg @n.xdut.xblocks.xmirror.xmf.nsg13_lv_pmos[ids] from=45u to=50u
meas tran vline_low avg v(line) from=65u to=70u
meas tran iout1_low avg i(v.xload.vout1) from=65u to=70u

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

* LEVEL FEED AND SUPPLY
let feed = abs(ifeed)*1e6
let move = (vline_low - vline)*1e3
let iout_change = (iout1_low - iout1)/iout1*100
echo "ifeed_ua = $&feed"
echo "line_supply_mv = $&move"
echo "iout_supply_pct = $&iout_change"
.endc
.end

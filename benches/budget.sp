NIPPER-BIAS supply current of each block after a supply ramp
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Vreference vdd vdd_reference 0    ; ammeter, positive into the block
Vstartup   vdd vdd_startup 0      ; ammeter
Vmirror    vdd vdd_mirror 0       ; ammeter
Vfollower  vdd vdd_follower 0     ; ammeter
Vpowerdown vdd vdd_powerdown 0    ; ammeter
Xdut vdd_reference vdd_startup vdd_mirror vdd_follower vdd_powerdown 0 line out1 out2 out3 out4 pd hs lvf lvf
+ nipper_bias_blocks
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
save i(Vreference) i(Vstartup) i(Vmirror) i(Vfollower) i(Vpowerdown) i(v.xload.vout1)
+ @n.xdut.xmirror.xmf.nsg13_lv_pmos[ids]
tran 20n 50u

* IDLE READ, 45 TO 50 US
meas tran ireference avg i(Vreference) from=45u to=50u
meas tran istartup avg i(Vstartup) from=45u to=50u
meas tran imirror avg i(Vmirror) from=45u to=50u
meas tran ifollower avg i(Vfollower) from=45u to=50u
meas tran ipowerdown avg i(Vpowerdown) from=45u to=50u
meas tran iout1 avg i(v.xload.vout1) from=45u to=50u
meas tran ifeed avg @n.xdut.xmirror.xmf.nsg13_lv_pmos[ids] from=45u to=50u

let reference = ireference*1e6
let startup = istartup*1e6
let mirror = imirror*1e6
let follower = ifollower*1e6
let powerdown = ipowerdown*1e6
let total = reference + startup + mirror + follower + powerdown
let iref = iout1*1e6
let feed = abs(ifeed)*1e6
echo "iref_ua = $&iref"
echo "idd_reference_ua = $&reference"
echo "idd_startup_ua = $&startup"
echo "idd_mirror_ua = $&mirror"
echo "idd_follower_ua = $&follower"
echo "idd_powerdown_ua = $&powerdown"
echo "idd_total_ua = $&total"
echo "ifeed_ua = $&feed"
.endc
.end

NIPPER-BIAS saturation margin of every stack device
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

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* V_DS - V_DSAT IN MV
* The kit's PSP model reports both as magnitudes, PMOS included.
foreach dev mp1 mp2 mpn mpc mpx
  let m = (abs(@n.xdut.xblocks.xreference.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xreference.x{$dev}.nsg13_lv_pmos[vdss]))*1e3
  echo "margin_{$dev}_mv = $&m"
end
foreach dev mn1 mn2a mcp msm mcm mss mcs msc mnr mnrc
  let m = (abs(@n.xdut.xblocks.xreference.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xreference.x{$dev}.nsg13_lv_nmos[vdss]))*1e3
  echo "margin_{$dev}_mv = $&m"
end
foreach dev md mdc mu1 muc1 mf
  let m = (abs(@n.xdut.xblocks.xmirror.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xmirror.x{$dev}.nsg13_lv_pmos[vdss]))*1e3
  echo "margin_{$dev}_mv = $&m"
end
foreach dev mba m3a m3ca m4 m4c
  let m = (abs(@n.xdut.xblocks.xfollower.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xblocks.xfollower.x{$dev}.nsg13_lv_pmos[vdss]))*1e3
  echo "margin_{$dev}_mv = $&m"
end
foreach dev m1 m1c m2 m2b
  let m = (abs(@n.xdut.xblocks.xfollower.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xblocks.xfollower.x{$dev}.nsg13_lv_nmos[vdss]))*1e3
  echo "margin_{$dev}_mv = $&m"
end
.endc
.end

NIPPER-BIAS saturation margin of every stack device
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 nipper_bias
Xload line out1 out2 out3 out4 0 periphery

.option method=gear reltol=1e-4
.control
op
let iref = i(v.xload.vout1)*1e6
echo "iref_ua = $&iref"

* V_DS - V_DSAT IN MV
* The kit's PSP model reports both as magnitudes, PMOS included.
let m = (abs(@n.xdut.xreference.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xreference.xmp1.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mp1_mv = $&m"
let m = (abs(@n.xdut.xreference.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xreference.xmp2.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mp2_mv = $&m"
let m = (abs(@n.xdut.xreference.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xreference.xmn1.nsg13_lv_nmos[vdss]))*1e3
echo "margin_mn1_mv = $&m"
let m = (abs(@n.xdut.xreference.xmn2a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xreference.xmn2a.nsg13_lv_nmos[vdss]))*1e3
echo "margin_mn2a_mv = $&m"
let m = (abs(@n.xdut.xreference.xmsm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xreference.xmsm.nsg13_lv_nmos[vdss]))*1e3
echo "margin_msm_mv = $&m"
let m = (abs(@n.xdut.xreference.xmss.nsg13_lv_nmos[vds]) - abs(@n.xdut.xreference.xmss.nsg13_lv_nmos[vdss]))*1e3
echo "margin_mss_mv = $&m"
let m = (abs(@n.xdut.xreference.xmsc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xreference.xmsc.nsg13_lv_nmos[vdss]))*1e3
echo "margin_msc_mv = $&m"
let m = (abs(@n.xdut.xmirror.xmd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmd.nsg13_lv_pmos[vdss]))*1e3
echo "margin_md_mv = $&m"
let m = (abs(@n.xdut.xmirror.xmdc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmdc.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mdc_mv = $&m"
let m = (abs(@n.xdut.xmirror.xmu1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmu1.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mu1_mv = $&m"
let m = (abs(@n.xdut.xmirror.xmuc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmuc1.nsg13_lv_pmos[vdss]))*1e3
echo "margin_muc1_mv = $&m"
let m = (abs(@n.xdut.xmirror.xmf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmf.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mf_mv = $&m"
let m = (abs(@n.xdut.xfollower.xmb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfollower.xmb.nsg13_lv_pmos[vdss]))*1e3
echo "margin_mb_mv = $&m"
let m = (abs(@n.xdut.xfollower.xm3a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfollower.xm3a.nsg13_lv_pmos[vdss]))*1e3
echo "margin_m3a_mv = $&m"
let m = (abs(@n.xdut.xfollower.xm3ca.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfollower.xm3ca.nsg13_lv_pmos[vdss]))*1e3
echo "margin_m3ca_mv = $&m"
let m = (abs(@n.xdut.xfollower.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfollower.xm1.nsg13_lv_nmos[vdss]))*1e3
echo "margin_m1_mv = $&m"
let m = (abs(@n.xdut.xfollower.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfollower.xm1c.nsg13_lv_nmos[vdss]))*1e3
echo "margin_m1c_mv = $&m"
let m = (abs(@n.xdut.xfollower.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfollower.xm2.nsg13_lv_nmos[vdss]))*1e3
echo "margin_m2_mv = $&m"
.endc
.end

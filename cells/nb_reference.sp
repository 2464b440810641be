* Beta-multiplier current reference
.subckt nb_reference vdd vss ng pg pc nc ibm ibs on off

* PMOS MIRROR
XMP1  ng   pg  vdd vdd sg13_lv_pmos w=16u l=16u   ; long, so its unmatched V_SD costs little
XMP2  pg   pg  vdd vdd sg13_lv_pmos w=16u l=16u   ; diode, wide so pg leaves MN2's cascode room

* NMOS PAIR
* MN2 sits under a cascode eight times MNC's width, whose V_GS is lower by
* about n U_T ln 8. MN2's V_DS then sits about 50 mV above MN1's and no longer
* follows the supply through pg.
XMN1  ng   ng  foot vss sg13_lv_nmos w=10u l=4u    ; unit, weakly inverted at 1 uA, long for little DIBL
XMN2a d2   ng  rs  vss sg13_lv_nmos w=10u l=4u    ; eight units of MN1
XMN2b d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2c d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2d d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2e d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2f d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2g d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMN2h d2   ng  rs  vss sg13_lv_nmos w=10u l=4u
XMCP  pg   nc  d2  vss sg13_lv_nmos w=64u l=4u   ; MN2 cascode, eight MNC units in width
XR    rs   foot vss rppd w=0.5u l=135u b=0         ; sets 1 uA at tt

* CASCODE BIAS FOR THE SINKS
* A replica of MN1 under a replica of the sink cascode, so each sink's drain
* sits at MN1's V_GS, which is MN1's own V_DS.
XMPN  nc   pg  vdd vdd sg13_lv_pmos w=8u l=8u     ; MP2's W/L at a quarter of its area, less load on pg for a fast wake
XMNR  nr   nr  foot vss sg13_lv_nmos w=10u l=4u    ; replica of MN1
XMNRC nc   nc  nr  vss sg13_lv_nmos w=8u l=4u    ; replica of MNC

* SINKS
XMSM  sm   ng  foot vss sg13_lv_nmos w=10u l=4u    ; copy of MN1 for the peripheral mirror
XMCM  ibm  nc  sm  vss sg13_lv_nmos w=8u l=4u    ; MNC, long for gain, holds MSM at MN1's V_DS
XMSS  ss   ng  foot vss sg13_lv_nmos w=10u l=4u    ; copy of MN1 for the follower
XMCS  ibs  nc  ss  vss sg13_lv_nmos w=8u l=4u    ; MNC

* CASCODE BIAS FOR THE PMOS MIRRORS
* A 4 um / 1 um cascode replica sits on a narrow PMOS whose V_SD, about 0.2 V,
* is the room left below each cascode, so pc tracks the cascodes' threshold
* over the corners. The follower's cascodes are narrower than the replica and
* take a little of their units' room. The sink stays plain, because pc is only
* a bias voltage and a cascode there would starve at ss_cold.
XMSC  pc   ng  foot vss sg13_lv_nmos w=10u l=4u    ; copy of MN1, 1 uA
XMPC  pc   pc  pcs vdd sg13_lv_pmos w=4u l=1u    ; cascode replica
XMPX  pcs  pc  vdd vdd sg13_lv_pmos w=1u l=4u    ; sets the room below the cascodes

* POWER-DOWN
* The footer opens under every source on the foot node, which then floats up
* by tens of millivolts, so the long NMOS devices above it see a negative V_GS
* and the off current falls five to seven times. ng and nc are clamped to vss
* itself.
XMF   foot on  vss vss sg13_lv_nmos w=2u l=0.13u   ; footer, about 2 mV at 6 uA, common to MN1, the resistor and every copy
XSPG  pg   on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamps
XSPC  pc   on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSNG  ng   off vss vss sg13_lv_nmos w=0.5u l=0.13u
XSNC  nc   off vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
Cw_ng  ng  vss 5f    ; wire load, gate bus over the pair and the sinks
Cw_pg  pg  vdd 2f    ; wire load
Cw_rs  rs  vss 2f    ; wire load
Cw_nc  nc  vss 3f    ; wire load, cascode gate bus
Cw_pc  pc  vdd 2f    ; wire load
Cw_pcs pcs vdd 1f    ; wire load
Cw_foot foot vss 3f  ; wire load, footer under the pair and the sinks
.ends

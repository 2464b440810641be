* Beta-multiplier current reference
.subckt nb_reference vdd vss ng pg pc ibm ibs

* PMOS MIRROR
XMP1  ng   pg  vdd vdd sg13_lv_pmos w=2u l=4u    ; long, so the 0.5 V drain difference costs little
XMP2  pg   pg  vdd vdd sg13_lv_pmos w=2u l=4u    ; diode, same size as MP1

* NMOS PAIR
* At 1 uA the K = 8 pair is only moderately inverted and its drains sit 0.4 V
* apart, so R sees about 104 mV, not the n U_T ln(8) of weak inversion.
XMN1  ng   ng  vss vss sg13_lv_nmos w=5u l=2u    ; unit
XMN2a pg   ng  rs  vss sg13_lv_nmos w=5u l=2u    ; eight units of MN1
XMN2b pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2c pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2d pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2e pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2f pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2g pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XMN2h pg   ng  rs  vss sg13_lv_nmos w=5u l=2u
XR    rs   vss vss rppd w=0.5u l=200u b=0         ; sets 1 uA at tt

* SINKS
XMSM  ibm  ng  vss vss sg13_lv_nmos w=5u l=2u    ; copy of MN1 for the peripheral mirror
XMSS  ibs  ng  vss vss sg13_lv_nmos w=5u l=2u    ; copy of MN1 for the follower

* CASCODE BIAS
* A replica of the 4 um / 1 um cascodes sits on a narrow PMOS whose V_SD, about
* 0.2 V, is the room left below each cascode. pc then tracks the cascodes'
* threshold over the corners.
XMSC  pc   ng  vss vss sg13_lv_nmos w=5u l=2u    ; copy of MN1, 1 uA
XMPC  pc   pc  pcs vdd sg13_lv_pmos w=4u l=1u    ; replica of the follower's cascodes
XMPX  pcs  pc  vdd vdd sg13_lv_pmos w=1u l=4u    ; sets the room below the cascodes

* WIRE LOADS
Cw_ng  ng  vss 5f    ; wire load, gate bus over the pair and the sinks
Cw_pg  pg  vdd 2f    ; wire load
Cw_rs  rs  vss 2f    ; wire load
Cw_pc  pc  vdd 2f    ; wire load
Cw_pcs pcs vdd 1f    ; wire load
.ends

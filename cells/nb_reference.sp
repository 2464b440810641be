* Beta-multiplier current reference
.subckt nb_reference vdd vss ng pg pc ibm ibs

* PMOS MIRROR
XMP1  ng   pg  vdd vdd sg13_lv_pmos w=2u l=4u    ; long, so the 0.5 V drain difference costs little
XMP2  pg   pg  vdd vdd sg13_lv_pmos w=2u l=4u    ; diode, same size as MP1

* NMOS PAIR
* K = 8 at 1 uA keeps both sides weakly inverted, so I = n U_T ln(8) / R.
XMN1  ng   ng  vss vss sg13_lv_nmos w=5u l=2u    ; unit, weakly inverted at 1 uA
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
XMSC  pc   ng  vss vss sg13_lv_nmos w=2.5u l=2u  ; half of MN1, 0.5 uA
XMPC  pc   pc  vdd vdd sg13_lv_pmos w=0.5u l=8u  ; narrow diode, vdd - pc near 0.65 V

* WIRE LOADS
Cw_ng  ng  vss 5f    ; wire load, gate bus over eleven units
Cw_pg  pg  vdd 2f    ; wire load
Cw_rs  rs  vss 2f    ; wire load
Cw_pc  pc  vdd 2f    ; wire load
.ends

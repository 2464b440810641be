* Reference start-up
.subckt nb_startup vdd vss ng pg

* ZERO-CURRENT SENSE
* The sense node is pulled up by a weak always-on PMOS and pulled down by a copy
* of the reference's NMOS diode, so it sits high only while the reference is off.
XMSU1 su    vss   vdd vdd sg13_lv_pmos w=0.15u l=40u  ; weak pull-up in two halves, 0.07 uA at tt
XMSU2 sense vss   su  vdd sg13_lv_pmos w=0.15u l=40u  ; and at most 0.13 uA at ff_cold
XMSD  sense ng    vss vss sg13_lv_nmos w=10u l=4u      ; copy of MN1, sinks 1 uA once running

* KICK
XMK   pg    sense vss vss sg13_lv_nmos w=1u l=1u      ; pulls the PMOS gates low until released

* WIRE LOADS
Cw_sense sense vss 1f    ; wire load
Cw_su    su    vss 1f    ; wire load
.ends

* Power-down buffer
.subckt nb_powerdown vdd vss pd on off

* Long channels keep the leakage of the device left off low at ff_hot.
XMP1 on  pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u   ; on low while powered down
XMN1 on  pd vss vss sg13_lv_nmos w=0.5u l=0.3u
XMP2 off on vdd vdd sg13_lv_pmos w=1u l=0.3u     ; off high while powered down, drives the NMOS clamps
XMN2 off on vss vss sg13_lv_nmos w=0.5u l=0.3u

* WIRE LOADS
Cw_on  on  vss 2f    ; wire load
Cw_off off vss 2f    ; wire load
.ends

* Power-down buffer
.subckt nb_powerdown vdd vss pd on off

* GLITCH FILTER
* A slow first stage on a MOS capacitor keeps pulses on pd shorter than
* about 20 ns from the clamps, and the Schmitt trigger's hysteresis keeps
* any pulse that gets through at least 18 ns long. A clamp pulse of a few
* nanoseconds resets the reference but not lvf, and the kick then pumps lvf
* and the line 5 to 50 mV high.
XMPF slow  pd    vdd vdd sg13_lv_pmos w=0.3u l=10u ; weak, 30 to 80 ns over the corners
XMNF slow  pd    vss vss sg13_lv_nmos w=0.3u l=20u ; balanced with the PMOS
XMCF vss   slow  vss vss sg13_lv_nmos w=3u l=3u    ; MOS capacitor, about 0.1 pF
XMS1 sp    slow  vdd vdd sg13_lv_pmos w=1u l=0.3u  ; Schmitt trigger
XMS2 clean slow  sp  vdd sg13_lv_pmos w=1u l=0.3u
XMS3 sp    clean vss vdd sg13_lv_pmos w=0.3u l=2u    ; weak feedback, so the trigger does not snap faster than the solver follows
XMS4 sn    slow  vss vss sg13_lv_nmos w=0.5u l=0.3u
XMS5 clean slow  sn  vss sg13_lv_nmos w=0.5u l=0.3u
XMS6 sn    clean vdd vss sg13_lv_nmos w=0.3u l=2u    ; weak feedback

* OUTPUTS
* Weak drivers give on and off edges of several nanoseconds, so the clamps
* do not all dump their nodes' charge into the supply within one. With
* nanosecond edges the solver stopped at the clamps' switching, which the
* filter moves off the pd source's own breakpoints.
XMP1 on  clean vdd vdd sg13_lv_pmos w=0.3u l=2u ; on low while powered down
XMN1 on  clean vss vss sg13_lv_nmos w=0.3u l=4u
XMP2 off on    vdd vdd sg13_lv_pmos w=0.3u l=2u ; off high while powered down, drives the NMOS clamps
XMN2 off on    vss vss sg13_lv_nmos w=0.3u l=4u

* WIRE LOADS
Cw_slow  slow  vss 1f    ; wire load
Cw_clean clean vss 1f    ; wire load
Cw_on    on    vss 2f    ; wire load
Cw_off   off   vss 2f    ; wire load
.ends

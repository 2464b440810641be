* Power-down and mode buffer
.subckt nb_powerdown vdd vss pd hs on off fast

* GLITCH FILTER ON PD
* A slow first stage on a MOS capacitor keeps pulses on pd shorter than
* about 20 ns from the clamps, and the Schmitt trigger's hysteresis keeps
* any pulse that gets through at least 18 ns long. A clamp pulse of a few
* nanoseconds resets the reference but not lvf, and the kick then pumps lvf
* and the line 5 to 50 mV high.
XMPF lag   pd    vdd vdd sg13_lv_pmos w=0.3u l=10u ; weak, so lag moves slowly on XMCF
XMNF lag   pd    vss vss sg13_lv_nmos w=0.3u l=20u ; balanced with the PMOS
XMCF vss   lag   vss vss sg13_lv_nmos w=3u l=3u    ; MOS capacitor, about 0.1 pF
XMS1 sp    lag   vdd vdd sg13_lv_pmos w=1u l=0.3u  ; Schmitt trigger
XMS2 clean lag   sp  vdd sg13_lv_pmos w=1u l=0.3u
XMS3 sp    clean vss vdd sg13_lv_pmos w=0.3u l=2u    ; weak feedback, so the trigger does not snap faster than the solver follows
XMS4 sn    lag   vss vss sg13_lv_nmos w=0.5u l=0.3u
XMS5 clean lag   sn  vss sg13_lv_nmos w=0.5u l=0.3u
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

* GLITCH FILTER ON HS
* Built like the filter on pd but slower. A pulse on hs shorter than about
* 20 ns does not reach the mode switches. The trigger's stacks are long, so
* a slow edge on hs costs little current at mid-supply. hs is low most of
* the time, also through the microcontroller's stop modes, when hlag sits at
* vdd, so its capacitor is a MIM capacitor and not an NMOS one.
XMPH hlag   hs     vdd vdd sg13_lv_pmos w=0.3u l=10u ; as on pd
XMNH hlag   hs     vss vss sg13_lv_nmos w=0.3u l=20u
XCH  hlag   vss    cap_cmim w=8u l=8u               ; MIM, 96 fF, rejects the same pulses as pd's filter; a MOS capacitor here held the full supply across its thin oxide while hs is low, and leaked 3.9 nA at tt, powered down too
XMH1 hp     hlag   vdd vdd sg13_lv_pmos w=0.3u l=2u  ; Schmitt trigger, long stacks
XMH2 hclean hlag   hp  vdd sg13_lv_pmos w=0.3u l=2u
XMH3 hp     hclean vss vdd sg13_lv_pmos w=0.3u l=4u  ; weak feedback
XMH4 hn     hlag   vss vss sg13_lv_nmos w=0.3u l=4u
XMH5 hclean hlag   hn  vss sg13_lv_nmos w=0.3u l=4u
XMH6 hn     hclean vdd vss sg13_lv_nmos w=0.3u l=4u  ; weak feedback

* MODE GATE
* fast is high only while hs is high and the chip runs, so every mode switch
* sits in its low-power state while powered down. fast rises with on, so a
* wake-up with hs high runs in high-speed mode from the start.
XMG1 fastb hclean vdd vdd sg13_lv_pmos w=0.3u l=1u ; NAND of hs and on
XMG2 fastb on     vdd vdd sg13_lv_pmos w=0.3u l=1u
XMG3 fastb hclean gn  vss sg13_lv_nmos w=0.3u l=1u
XMG4 gn    on     vss vss sg13_lv_nmos w=0.3u l=1u
XMP3 fast  fastb  vdd vdd sg13_lv_pmos w=0.3u l=2u ; fast high in high-speed mode, drives the mode switches
XMN3 fast  fastb  vss vss sg13_lv_nmos w=0.3u l=4u

* WIRE LOADS
Cw_lag    lag    vss 1f    ; wire load
Cw_clean  clean  vss 1f    ; wire load
Cw_on     on     vss 2f    ; wire load
Cw_off    off    vss 2f    ; wire load
Cw_hlag   hlag   vss 1f    ; wire load
Cw_hclean hclean vss 1f    ; wire load
Cw_fastb  fastb  vss 1f    ; wire load
Cw_fast   fast   vss 2f    ; wire load
.ends

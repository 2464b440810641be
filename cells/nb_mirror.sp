* Peripheral current mirror
.subckt nb_mirror vdd ibm ibs pc out1 out2 out3 out4 lvf on

* REFERENCE DIODE
* MD's gate is taken below its cascode (wide-swing diode), so MD sits at the
* same V_SD as the output units and the copies carry no systematic error.
XMD   md    ibm vdd vdd sg13_lv_pmos w=2u l=4u    ; unit size, 8 um2 for matching, 0.2 V overdrive
XMDC  ibm   pc  md  vdd sg13_lv_pmos w=12u l=1u   ; wide, so its low V_SG leaves MD 0.25 V from the shared pc

* PERIPHERAL OUTPUTS
XMU1  mu1   ibm vdd vdd sg13_lv_pmos w=2u l=4u    ; 8 um2 unit, 3 % neighbour mismatch at 3 sigma
XMUC1 out1  pc  mu1 vdd sg13_lv_pmos w=12u l=1u   ; same as MDC, so MU sits at MD's V_SD
XMU2  mu2   ibm vdd vdd sg13_lv_pmos w=2u l=4u    ; 8 um2 unit
XMUC2 out2  pc  mu2 vdd sg13_lv_pmos w=12u l=1u   ; same as MDC
XMU3  mu3   ibm vdd vdd sg13_lv_pmos w=2u l=4u    ; 8 um2 unit
XMUC3 out3  pc  mu3 vdd sg13_lv_pmos w=12u l=1u   ; same as MDC
XMU4  mu4   ibm vdd vdd sg13_lv_pmos w=2u l=4u    ; 8 um2 unit
XMUC4 out4  pc  mu4 vdd sg13_lv_pmos w=12u l=1u   ; same as MDC

* LEVEL FEED
* Plain copy of the follower's diode MB with no cascode. MB runs at about
* 0.1 V overdrive, so the feed keeps saturated with lvf within 0.25 V of vdd
* at ss_cold, and the level generator's current tracks the follower's.
XMF   lvf   ibs vdd vdd sg13_lv_pmos w=16u l=4u   ; MB's W/L at four times its length, so lvf moves its current less
XMF2  lvf   ibs vdd vdd sg13_lv_pmos w=16u l=4u   ; second unit, 2 uA

* POWER-DOWN
XSM   ibm   on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamp, MD and the outputs off

* WIRE LOADS
Cw_ibm  ibm  vdd 6f    ; wire load, gate bus over six units
Cw_pc   pc   vdd 3f    ; wire load
Cw_md   md   vdd 1f    ; wire load
Cw_mu1  mu1  vdd 1f    ; wire load
Cw_mu2  mu2  vdd 1f    ; wire load
Cw_mu3  mu3  vdd 1f    ; wire load
Cw_mu4  mu4  vdd 1f    ; wire load
Cw_out1 out1 vdd 3f    ; wire load, route to the peripheral
Cw_out2 out2 vdd 3f    ; wire load
Cw_out3 out3 vdd 3f    ; wire load
Cw_out4 out4 vdd 3f    ; wire load
Cw_lvf  lvf  vdd 2f    ; wire load
.ends

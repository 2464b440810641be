* Super source follower
.subckt nb_ssf vdd vss ibs pc in line on off fast

* REFERENCE DIODE
* MB is a plain diode. A cascoded one could not keep its cascode saturated at
* ff_hot, and the few percent that MB's larger V_SD costs only moves M1's current.
* In high-speed mode the second half is switched out in its drain, so every
* copy on ibs doubles its current and no gate on ibs is switched.
XMBa  ibs  ibs vdd vdd sg13_lv_pmos w=2u l=1u    ; half of MB, 0.1 V overdrive, leaves headroom for x
XMBb  mbd  ibs vdd vdd sg13_lv_pmos w=2u l=1u    ; other half
XSMB  ibs  fast mbd vdd sg13_lv_pmos w=2u l=0.13u ; mode switch, a few mV in low-power mode

* FOLLOWER CURRENT
* Five units of MB, 5 uA into x.
XM3a  m3a  ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM3Ca x    pc  m3a vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode, narrow to give it room at ss_fastp_hot and little drain on x
XM3b  m3b  ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM3Cb x    pc  m3b vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode
XM3c  m3c  ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM3Cc x    pc  m3c vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode
XM3d  m3d  ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM3Cd x    pc  m3d vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode
XM3e  m3e  ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM3Ce x    pc  m3e vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode

* LINE BIAS
* One more unit of MB into the line, so M2 idles at 6 uA and a 2 uA step out
* of the line leaves it enough current at ss_cold.
XM4   m4   ibs vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; unit of MB
XM4C  line pc  m4  vdd sg13_lv_pmos w=2u l=1u ng=2 ; cascode, as the M3 units'

* FOLLOWER
* M1 is a self-cascode. A plain M1 gives r_o1 near 160 kohm at this current and
* a loop gain near 10, far short of 500 ohm. The wide upper half runs at a lower
* V_GS, so the lower half keeps 80 to 100 mV of V_DS and r_o1 is multiplied by
* the upper half's gain, while x needs only about 0.25 V above the line.
XM1   d1   in  line vss sg13_lv_nmos w=6u l=0.3u   ; short, its halo threshold sets V_DS of M1
XM1C  x    in  d1   vss sg13_lv_nmos w=20u l=1u ng=2 ; weakly inverted at 5 uA, two fingers share one drain on x

* FEEDBACK
* The second M2 is switched in at its drain, so in high-speed mode M2 keeps
* its current density, g_m2 doubles and x stays where it is. In low-power
* mode M2b pulls its own drain to vss and is off. Switched at the source
* instead, it floated and loaded the line enough to spoil the line model's
* fit.
XM2   line x   vss  vss sg13_lv_nmos w=0.7u l=0.13u ; short, x near 0.6 V for M1's headroom and vdd - x for M3's
XM2b  d2   x   vss  vss sg13_lv_nmos w=0.7u l=0.13u ; copy of M2, its gate is all the mode adds to x
XS2   line fast d2  vss sg13_lv_nmos w=4u l=0.13u   ; mode switch, a few mV at 6 uA with the line's 0.4 V at ss_cold

* COMPENSATION
* The Rz-Cc network raises the loop's slow pole by about 1 + g_m2 Rz at the
* same damping, so the line stays low-ohmic up to the kickback's frequencies.
* Cc sits between the two parts of Rz. The part below it sits at vss, so the
* bypass that shortens Rz in high-speed mode, where g_m2 doubles, is an NMOS
* with full gate drive. The part above it keeps Cc's bottom plate off x and
* off the bypassed part. Drawn in the order x, Cc, z, Rz, vss, that plate's
* capacitance to the substrate cost a point of overshoot at ss_fastp_cold.
XRz1  x    z    vss rppd w=0.5u l=29.375u b=0 ; 15 kohm, left alone in high-speed mode, set on overshoot with hs high at ss_cold
XCc   r    z    cap_cmim w=27u l=27u            ; 1.09 pF, set between overshoot and kick settling under mismatch at the slow cold corners; bottom plate on z
XRz2  r    vss  vss rppd w=0.5u l=17.625u b=0 ; 9 kohm, 24 kohm with XRz1, the same string as drawn
XSR   r    fast vss vss sg13_lv_nmos w=4u l=0.13u  ; mode switch, about 0.2 kohm

* POWER-DOWN
* ibs to vdd turns off MB, the M3 and line bias units and the level feed.
XSB   ibs  on   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ; clamps
XSX   x    off  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; M2 off
XSL   line off  vss  vss sg13_lv_nmos w=1u l=0.13u   ; line to vss

.ends

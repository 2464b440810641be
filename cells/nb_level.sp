* Follower input level
.subckt nb_level vdd vss ibs lvf on off

* DIODE STACK
* Two copies of M1 and M1C at a fifth of their width on a 2 uA feed, so each
* runs at M1's current density and their V_GS, body effect included, cancels
* M1's. Two copies rather than one of twice the width keep the narrow devices'
* threshold, which the line's level was set on, and halve the stack's
* resistance, whose time constant with the bypass sets the wake-up.
XMUCa lvf  lvf  mu  vss sg13_lv_nmos w=4u l=1u     ; 1:5 replica of M1C
XMUCb lvf  lvf  mu  vss sg13_lv_nmos w=4u l=1u
XMUa  mu   lvf  mid vss sg13_lv_nmos w=1.2u l=0.3u ; 1:5 replica of M1
XMUb  mu   lvf  mid vss sg13_lv_nmos w=1.2u l=0.3u
XMLa  mid  mid  vss vss sg13_lv_nmos w=2.1u l=0.5u ; sets the line, low enough to leave the feed room at ss_cold
XMLb  mid  mid  vss vss sg13_lv_nmos w=2.1u l=0.5u

* BYPASS
XMC   vss  lvf  vss vss sg13_lv_nmos w=26u l=24u ng=4   ; MOS capacitor, 7.4 pF, 119 times M1 and M1C's gates

* WAKE BOOST
* A power-down arms the latch (starved high, bg low) and the boost source
* adds five times the reference into lvf. Once a copy of ML carries more than
* the 0.75 uA of a copy of the feed, the stack has 75 % of the feed and the
* latch falls, cutting both the boost and its own current until the next
* power-down. A threshold with no latch chatters at ss_cold, where the copy
* of ML sits in triode.
XMLS  starved mid  vss vss sg13_lv_nmos w=2.1u l=0.5u  ; copy of one ML
XMCS  comp    ibs  vdd vdd sg13_lv_pmos w=12u l=4u     ; three quarters of one feed unit
XMCW  starved bg   comp vdd sg13_lv_pmos w=0.5u l=0.13u
XMLK  starved bg   vss vss sg13_lv_nmos w=0.3u l=2u    ; keeper, weaker than the arming switch
XMIP  bg      starved vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; inverter
XMIN  bg      starved vss vss sg13_lv_nmos w=0.5u l=0.5u
XMFB  fb      ibs  vdd vdd sg13_lv_pmos w=20u l=1u     ; boost source, five MB units
XMBS  lvf     bg   fb  vdd sg13_lv_pmos w=2u l=0.13u   ; boost switch
XSS   starved on   vdd vdd sg13_lv_pmos w=1u l=0.13u   ; arms the latch while powered down

* POWER-DOWN
XSV   lvf  off  vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp, the bypass tunnels too much to hold lvf
.ends

* Follower input level
.subckt nb_level lvf vss off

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

* POWER-DOWN
XSV   lvf  off  vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp, the bypass tunnels too much to hold lvf
.ends

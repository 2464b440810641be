* Follower input level
.subckt nb_level lvf vss off fast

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
* The line's diodes are stacks of four, so each stack is a 12 um / 2 um
* device with the threshold of the 0.5 um halves, and its area keeps the
* line's step between modes, set by the two stacks' mismatch, small.
XMLa  mid  mid  mla vss sg13_lv_nmos w=12u l=0.5u ng=2 ; sets the line, low enough to leave the feed room at ss_cold
XMLb  mla  mid  mlb vss sg13_lv_nmos w=12u l=0.5u ng=2
XMLc  mlb  mid  mlc vss sg13_lv_nmos w=12u l=0.5u ng=2
XMLd  mlc  mid  vss vss sg13_lv_nmos w=12u l=0.5u ng=2

* HIGH-SPEED STACK
* The feed doubles in high-speed mode, and a second stack keeps the diodes'
* current density, so the line holds its level across modes.
XMHa  mid  mid  mha vss sg13_lv_nmos w=12u l=0.5u ng=2 ; copy of the stack above
XMHb  mha  mid  mhb vss sg13_lv_nmos w=12u l=0.5u ng=2
XMHc  mhb  mid  mhc vss sg13_lv_nmos w=12u l=0.5u ng=2
XMHd  mhc  mid  ml  vss sg13_lv_nmos w=12u l=0.5u ng=2
XSL   ml   fast vss vss sg13_lv_nmos w=4u l=0.13u  ; mode switch, under a millivolt at 2 uA

* BYPASS
XMC   vss  lvf  vss vss sg13_lv_nmos w=26u l=24u ng=4   ; MOS capacitor, 7.4 pF, 119 times M1 and M1C's gates

* POWER-DOWN
XSV   lvf  off  vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp, the bypass tunnels too much to hold lvf
.ends

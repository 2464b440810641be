* Follower input level
.subckt nb_level lvf vss

* DIODE STACK
* MU and MUC are M1 and M1C at a fifth of their width, so at 1 uA they run at
* M1's current density and their V_GS, body effect included, cancels M1's.
XMUC  lvf  lvf  mu  vss sg13_lv_nmos w=4u l=1u     ; 1:5 replica of M1C
XMU   mu   lvf  mid vss sg13_lv_nmos w=1.2u l=0.3u ; 1:5 replica of M1
XML   mid  mid  vss vss sg13_lv_nmos w=2.1u l=0.5u ; sets the line, low enough to leave the feed room at ss_cold

* BYPASS
XMC   vss  lvf  vss vss sg13_lv_nmos w=26u l=24u ng=4   ; MOS capacitor, 7.4 pF, 119 times M1 and M1C's gates
.ends

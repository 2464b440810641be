* NIPPER-BIAS top level
.subckt nipper_bias vdd vss line out1 out2 out3 out4
Xreference vdd vss ng pg pc ibm ibs nb_reference
Xstartup   vdd vss ng pg nb_startup
Xmirror    vdd ibm ibs pc out1 out2 out3 out4 lvf nb_mirror
Xlevel     lvf vss nb_level
Xfollower  vdd vss ibs pc lvf line nb_ssf

* WIRE LOADS BETWEEN BLOCKS
Cw_ibm ibm vss 5f    ; wire load, reference to mirror
Cw_ibs ibs vss 5f    ; wire load, reference to follower
Cw_pc  pc  vss 10f   ; wire load, cascode bias to both mirrors
Cw_lvf lvf vss 5f    ; wire load, level generator to follower
.ends

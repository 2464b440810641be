* Top level with its input opened
* The same five blocks and wires as nipper_bias, with lvf and in brought out
* separately so a bench can put its stimulus between them.
.subckt nipper_bias_open vdd vss line out1 out2 out3 out4 lvf in
Xreference vdd vss ng pg pc ibm ibs nb_reference
Xstartup   vdd vss ng pg nb_startup
Xmirror    vdd ibm ibs pc out1 out2 out3 out4 lvf nb_mirror
Xlevel     lvf vss nb_level
Xfollower  vdd vss ibs pc in line nb_ssf
Cw_ibm ibm vss 5f
Cw_ibs ibs vss 5f
Cw_pc  pc  vss 10f
Cw_lvf lvf vss 5f
.ends

* NIPPER-BIAS top level

* BLOCKS AND THEIR JOINS
* One supply pin per block and the follower's input apart from the level
* generator's output, so that benches can meter each block or open the input.
.subckt nipper_bias_blocks vdd_reference vdd_startup vdd_mirror vdd_follower vdd_powerdown vss
+ line out1 out2 out3 out4 pd hs lvf in
Xpowerdown vdd_powerdown vss pd hs on off fast nb_powerdown
Xreference vdd_reference vss ng pg pc nc ibm ibs on off nb_reference
Xstartup   vdd_startup vss nc pg off nb_startup
Xmirror    vdd_mirror ibm ibs pc out1 out2 out3 out4 lvf on nb_mirror
Xlevel     lvf vss off fast nb_level
Xfollower  vdd_follower vss ibs pc in line on off fast nb_ssf

* WIRE LOADS BETWEEN BLOCKS
Cw_ibm ibm vss 5f    ; wire load, reference to mirror
Cw_ibs ibs vss 5f    ; wire load, reference to follower
Cw_pc  pc  vss 10f   ; wire load, cascode bias to both mirrors
Cw_nc  nc  vss 3f    ; wire load, reference to start-up
Cw_lvf lvf vss 5f    ; wire load, level generator to follower
Cw_on  on  vss 10f   ; wire load, power-down buffer to every block
Cw_off off vss 10f   ; wire load
Cw_fast fast vss 8f  ; wire load, power-down buffer to the follower and the level generator
.ends

.subckt nipper_bias vdd vss line out1 out2 out3 out4 pd hs
Xblocks vdd vdd vdd vdd vdd vss line out1 out2 out3 out4 pd hs lvf lvf nipper_bias_blocks
.ends

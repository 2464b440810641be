* Next-stage loads

* LINE
* The peripherals' switched-capacitor low reference: 1 pF of cap_cmim and four
* gates of their input devices.
.subckt line_load line vss
Xcap  line vss cap_cmim w=25.82u l=25.82u
Xg1   vss line vss vss sg13_lv_nmos w=4u l=0.5u
Xg2   vss line vss vss sg13_lv_nmos w=4u l=0.5u
Xg3   vss line vss vss sg13_lv_nmos w=4u l=0.5u
Xg4   vss line vss vss sg13_lv_nmos w=4u l=0.5u
.ends

* PERIPHERAL INPUT
* The NMOS mirror diode that each 1 uA output feeds.
.subckt output_load out vss
Xdiode out out vss vss sg13_lv_nmos w=2u l=2u
.ends

* ALL LOADS
* Line load and the four peripheral diodes, each output through a 0 V ammeter
* (read as i(v.xload.vout1) and so on).
.subckt periphery line out1 out2 out3 out4 vss
Xline  line vss line_load
Vout1  out1 in1 0
Xin1   in1 vss output_load
Vout2  out2 in2 0
Xin2   in2 vss output_load
Vout3  out3 in3 0
Xin3   in3 vss output_load
Vout4  out4 in4 0
Xin4   in4 vss output_load
.ends

* Switched-capacitor peripherals on the line

* ONE PERIPHERAL
* The sampling capacitor takes its input in phase 1 and shares its charge
* with the line in phase 2. 200 fF holds kT/C near 140 uV rms, a usual size
* for a sampled input of a few hundred millivolts, and four of them add 0.8 pF
* to the line's 1 pF load.
.subckt sc_sampler line phi1 phi2 in vss
Xsample  in   phi1 top  vss sg13_lv_nmos w=1u l=0.13u ; 19 kohm at 0.45 V at ss_cold, 4 ns with 200 fF in an 88 ns phase
Xconnect top  phi2 line vss sg13_lv_nmos w=1u l=0.13u ; 8 kohm at the ss_cold line, channel charge under 1 fC
Xcap     top  vss  cap_cmim w=11.55u l=11.55u          ; 200 fF
.ends

* FOUR PERIPHERALS
.subckt sc_periphery line phi1 phi2 in1 in2 in3 in4 vss
Xsampler1 line phi1 phi2 in1 vss sc_sampler
Xsampler2 line phi1 phi2 in2 vss sc_sampler
Xsampler3 line phi1 phi2 in3 vss sc_sampler
Xsampler4 line phi1 phi2 in4 vss sc_sampler
.ends

NIPPER-BIAS output compliance of out1 on a slow voltage ramp
.include cells/nipper_bias.sp
.include benches/loads.sp

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Xdut vdd 0 line out1 out2 out3 out4 pd hs nipper_bias

* POWER-DOWN PIN, HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k   ; logic driver

* MODE PIN
* hs follows the supply up when the bench runs in high-speed mode.
.param hs=0
Vhs hs_drive 0 PWL(0 0 10u {hs*vdd})
Rhs hs_drive hs 1k   ; logic driver

* LOADS
* The line and outputs 2 to 4 keep their loads. Out2's diode carries the same
* current as out1's would, so its voltage is the one out1 sees in the chip.
Xline line 0 line_load
Vout2 out2 in2 0
Xin2  in2 0 output_load
Vout3 out3 in3 0
Xin3  in3 0 output_load
Vout4 out4 in4 0
Xin4  in4 0 output_load

* OUT1 DRIVE
* Held at 0 V while the reference settles, then ramped to vdd over 200 us. At
* that rate the output's few tens of fF take under 1 nA, well inside the band.
Vdrive drive 0 PWL(0 0 50u 0 250u {vdd})
Vout1  out1 drive 0    ; ammeter, positive out of the output

* rshunt puts 1 pA per volt from every node to ground, against the 1 % of
* out1's current (at least 7 nA) that the bench resolves. Without it the run
* at ss_cold stopped with the time step too small on the supply ramp; with
* it that run reads the same compliance within 0.01 mV as one at a 20 ns
* step limit.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(out1) v(out2) v(vdd) i(Vout1) i(Vout2)

* The record starts with the ramp, so it holds the sweep alone.
tran 100n 250u 50u
meas tran iref avg i(Vout2) from=50u to=55u
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"

let vout1 = v(out1)
let iout1 = i(Vout1)
let vdiode = v(out2)
let vdd_pin = v(vdd)
wrdata compliance.dat vout1 iout1 vdiode vdd_pin
.endc
.end

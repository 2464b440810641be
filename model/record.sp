NIPPER-BIAS line under switched-capacitor kickback, core or model
.include dut.sp
.include model/kickback.sp
.include pattern.sp

* CLOCKS
* Two non-overlapping phases at 5 MHz from 1 us, 1 ns edges and 10 ns
* between phases. At 5 MHz each connect phase lasts 88 ns, less than the
* 200 ns the line is sized to settle a 2 uA step in, so what is left of each
* kick shows when phase 2 falls and the peripherals hold their samples.
.param period=200n start=1u
.csparam stop={start + cycles*period + 10n}
Vclock1 clock1 0 PULSE(0 {vdd} {start + 5n} 1n 1n 88n {period})
Rclock1 clock1 phi1 1k   ; clock driver
Vclock2 clock2 0 PULSE(0 {vdd} {start + 105n} 1n 1n 88n {period})
Rclock2 clock2 phi2 1k   ; clock driver

* PERIPHERALS
* Sources source1 to source4 come with the pattern, each input changing in
* the middle of phase 2 while its sampling switch is open.
Rsource1 source1 in1 1k   ; input driver
Rsource2 source2 in2 1k   ; input driver
Rsource3 source3 in3 1k   ; input driver
Rsource4 source4 in4 1k   ; input driver
Xperiphery line phi1 phi2 in1 in2 in3 in4 0 sc_periphery

Vquiet in lvf 0

.option method=gear reltol=1e-4
.save v(line) v(phi1) v(phi2)
.control
pre_osdi nb_line.osdi

* The 0.5 ns step limit resolves the charge sharing through the switches,
* which lasts a few nanoseconds.
tran 0.1n $&stop 0 0.5n
let phi1 = v(phi1)
let phi2 = v(phi2)
let line = v(line)
wrdata record.dat phi1 phi2 line
.endc
.end

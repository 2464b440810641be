NIPPER-BIAS follower core alone, line output resistance
.include cells/nb_level.sp
.include benches/loads.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut vdd 0 ibs pc in line vdd 0 0 nb_ssf  ; fast low, low-power mode
Xload line 0 line_load

* BIAS AS IN THE CHIP
* The reference's 1 uA sink on MB, pc from a replica of the reference's
* cascode branch, and the level generator on the mirror's feed, a copy of MB.
Ibs   ibs  0   1u                              ; the reference's follower sink
Ipc   pc   0   1u                              ; the reference's pc sink
XMPC  pc   pc  pcs vdd sg13_lv_pmos w=4u l=1u   ; replica of the follower's cascodes
XMPX  pcs  pc  vdd vdd sg13_lv_pmos w=1u l=4u   ; sets the room below them
XMF   in   ibs vdd vdd sg13_lv_pmos w=16u l=4u  ; the mirror's level feed
XMF2  in   ibs vdd vdd sg13_lv_pmos w=16u l=4u
Xlevel in 0 0 0 nb_level

* TEST CURRENT
Itest 0 line dc 0 ac 1

.option method=gear reltol=1e-4
.control
op
let vline = v(line)
let vx = v(xdut.x)
echo "vline_v = $&vline"
echo "vx_v = $&vx"
ac lin 1 1k 1k
let rout_ohm = abs(v(line))
echo "rout_ohm = $&rout_ohm"
.endc
.end

NIPPER-BIAS level generator alone, output level
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut lvf 0 0 0 nb_level  ; fast low, low-power mode

* FEED AS IN THE CHIP
* A PMOS copy of the follower's diode MB, as the mirror's two feed devices
* drive lvf, and the power-down clamp off.
Ifeed mb  0   1u                               ; the reference's follower sink
XMB   mb  mb  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; the follower's diode
XMF   lvf mb  vdd vdd sg13_lv_pmos w=16u l=4u  ; the mirror's level feed
XMF2  lvf mb  vdd vdd sg13_lv_pmos w=16u l=4u

.option method=gear reltol=1e-4
.control
op
let lvf = v(lvf)
let mid = v(xdut.mid)
echo "lvf_v = $&lvf"
echo "mid_v = $&mid"
.endc
.end

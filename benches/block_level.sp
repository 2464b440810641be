NIPPER-BIAS level generator alone, output level
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xdut lvf 0 nb_level

* FEED AS IN THE CHIP
* A PMOS copy of the mirror's diode, as the mirror's feed device drives lvf.
Ifeed md  0   1u                               ; the reference's mirror sink
XMD   md  md  vdd vdd sg13_lv_pmos w=2u l=4u   ; the mirror's diode
XMF   lvf md  vdd vdd sg13_lv_pmos w=4u l=8u   ; the mirror's level feed

.option method=gear reltol=1e-4
.control
op
let lvf = v(lvf)
let mid = v(xdut.mid)
echo "lvf_v = $&lvf"
echo "mid_v = $&mid"
.endc
.end

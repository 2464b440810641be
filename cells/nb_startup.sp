* Reference start-up
.subckt nb_startup vdd vss nc pg off

* ZERO-CURRENT SENSE
* The sense node is pulled up by a weak PMOS pair and pulled down by a narrow
* device on nc, which sits at 0 V while the reference is off and at two V_GS
* once it runs. A device on ng would switch by only about 15 times at ff_hot,
* where a long NMOS leaks nearly as much as the pull-up gives.
XMSU1 su    off   vdd vdd sg13_lv_pmos w=0.15u l=44u  ; weak pull-up in two halves, opened while powered down
XMSU2 sense vss   su  vdd sg13_lv_pmos w=0.15u l=44u  ; 0.12 uA at ff_cold
XMSD  sense nc    vss vss sg13_lv_nmos w=1u l=4u      ; narrow, leaks a seventh of the pull-up at ff_hot_lowv
XMSC  sense off   vss vss sg13_lv_nmos w=0.5u l=0.13u ; sense clamp, so the kick is off while powered down

* KICK
* The resistor sets the kick's current instead of the device, so the kick is
* about as strong at ss_cold, where the reference needs it, as at ff cold,
* where a strong device drove the outputs to twelve times their current.
XMK   pg    sense kick vss sg13_lv_nmos w=2u l=0.13u  ; short, so it leaks little into pg at ff_hot, where that follows the supply
XRK   kick  vss   vss rppd w=0.5u l=96u b=0           ; 50 kohm, about 20 uA at most

* WIRE LOADS
Cw_sense sense vss 1f    ; wire load
Cw_su    su    vss 1f    ; wire load
Cw_kick  kick  vss 2f    ; wire load
.ends

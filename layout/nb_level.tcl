source [file join [file dirname [info script]] draw.tcl]

# SIZES
set muc_w 4;     set muc_l 1                       ;# XMUCa, XMUCb
set mu_w 1.2;    set mu_l 0.3                      ;# XMUa, XMUb
set ml_w 2.1;    set ml_l 0.5                      ;# XMLa, XMLb, XMLS
set mc_w 26;     set mc_l 24;    set mc_fingers 4  ;# XMC, whole width, even fingers of at most 10 um
set lk_w 0.3;    set lk_l 2                        ;# XMLK
set in_w 0.5;    set in_l 0.5                      ;# XMIN
set sv_w 0.5;    set sv_l 0.13                     ;# XSV
set cs_w 12;     set cs_l 4;     set cs_fingers 2  ;# XMCS, whole width
set cw_w 0.5;    set cw_l 0.13                     ;# XMCW
set ip_w 0.5;    set ip_l 0.5                      ;# XMIP
set fb_w 20;     set fb_l 1;     set fb_fingers 4  ;# XMFB, whole width
set bs_w 2;      set bs_l 0.13                     ;# XMBS
set ss_w 1;      set ss_l 0.13                     ;# XSS

load nb_level
units microns
set tie 0.36                      ;# height of a tie strip
set track 0.6                     ;# pitch of Metal3 tracks
set up {topc 1 botc 0 viagate 0}
set down {topc 0 botc 1 viagate 0}

# NMOS ROW
# Diffusion tops in line and gates up, so that gates of one net share a
# straight bar. Columns leave downwards to the mid and mu tracks and upwards
# to the channel. In both rows, a column wired on Metal1 alone gets no Metal2,
# which would be under its minimum area on the narrow devices.
set mid_track [expr {$tie + 0.54}]
set mu_track [expr {$mid_track + $track}]
set nmos_top [expr {$mu_track + 0.5 + max($muc_w, $mu_w, $ml_w, $lk_w, $in_w, $sv_w)}]
set x [expr {$tie + 0.6}]
foreach {name w l extra} [list \
        xsv $sv_w $sv_l {viadrn 0 viasrc 0} \
        xmuca $muc_w $muc_l {} xmucb $muc_w $muc_l {} \
        xmua $mu_w $mu_l {} xmub $mu_w $mu_l {} \
        xmla $ml_w $ml_l {} xmlb $ml_w $ml_l {} xmls $ml_w $ml_l {} \
        xmlk $lk_w $lk_l {viadrn 0} \
        xmin $in_w $in_l {viadrn 0}] {
    set cell($name) [mos $name sg13_lv_nmos [dict merge $up [list w $w l $l] $extra] $x [expr {$nmos_top - $w}]]
    set x [expr {[lindex [extent $name] 2] + 0.4}]
}
set nmos_gate [gate $cell(xmuca)]

# PMOS ROW
# Diffusion bottoms in line and gates down, facing the NMOS gates across a
# channel of three Metal3 tracks.
set lvf_track [expr {$nmos_top + 0.9}]
set starved_track [expr {$lvf_track + $track}]
set bg_track [expr {$starved_track + $track}]
set pmos_bottom [expr {$bg_track + 0.9}]
set well_left [expr {$tie + 0.64}]
set x [expr {$well_left + 0.3}]
foreach {name w l fingers extra} [list \
        xmbs $bs_w $bs_l 1 {} \
        xmfb $fb_w $fb_l $fb_fingers {} \
        xmcs $cs_w $cs_l $cs_fingers {} \
        xmcw $cw_w $cw_l 1 {} \
        xmip $ip_w $ip_l 1 {viasrc 0} \
        xss $ss_w $ss_l 1 {viadrn 0}] {
    set parameters [dict merge $down [list w [expr {double($w) / $fingers}] l $l nf $fingers] $extra]
    set cell($name) [mos $name sg13_lv_pmos $parameters $x $pmos_bottom]
    set x [expr {[lindex [extent $name] 2] + 0.2}]
}
set pmos_gate [gate $cell(xmbs)]
set pmos_top [expr {$pmos_bottom + max(double($cs_w) / $cs_fingers, double($fb_w) / $fb_fingers, \
    $bs_w, $cw_w, $ip_w, $ss_w)}]

# Well and its n+ ties
set well_right [expr {$x + 0.2}]
set well_tie [expr {$pmos_top + 0.6}]
set well_top [expr {$well_tie + $tie + 0.4}]
rect nwell $well_left [expr {$pmos_bottom - 0.6}] $well_right $well_top
tie n [expr {$well_left + 0.4}] $well_tie [expr {$well_right - 0.4}] [expr {$well_tie + $tie}]
set vdd_y [expr {$well_tie + $tie / 2.0}]

# BYPASS
# Two rows of fingers whose gate contacts face each other across a channel
# that carries lvf on Metal2.
set row [expr {$mc_fingers / 2}]
set finger [expr {double($mc_w) / $mc_fingers}]
if {$mc_fingers % 2 || $finger > 10} {
    error "XMC needs an even number of fingers of at most 10 um, not $mc_fingers of $finger um"
}
set mc_x [expr {$well_right + 1.0}]
set mc_y [expr {$tie + 1.0}]
set lower [mos xmc0 sg13_lv_nmos [dict merge $up [list w $finger l $mc_l nf $row]] $mc_x $mc_y]
set upper [device xmc1 sg13_lv_nmos 0 0 [dict merge $down [list w $finger l $mc_l nf $row]]]
set upper [shift xmc1 $upper [expr {$mc_x - [lindex [extent xmc1] 0]}] \
    [expr {[gate $lower] + 0.6 - [gate $upper]}]]
set channel [expr {[gate $lower] + 0.3}]

# OUTLINE
set right [expr {max([lindex [extent xmc0] 2], [lindex [extent xmc1] 2]) + 0.6}]
set ceiling [expr {max([lindex [extent xmc1] 3], $well_top) + 0.6}]
tie p 0 0 $right $tie
tie p 0 $ceiling $right [expr {$ceiling + $tie}]
tie p 0 0 $tie [expr {$ceiling + $tie}]
tie p [expr {$right - $tie}] 0 $right [expr {$ceiling + $tie}]

# COLUMNS
lassign [columns $cell(xsv) 1] sv_vss sv_lvf
lassign [columns $cell(xmla) 1] mla_mid mla_vss
lassign [columns $cell(xmlb) 1] mlb_mid mlb_vss
lassign [columns $cell(xmls) 1] ls_starved ls_vss
lassign [columns $cell(xmlk) 1] lk_vss lk_starved
lassign [columns $cell(xmin) 1] in_vss in_bg
lassign [columns $cell(xmbs) 1] bs_lvf bs_fb
lassign [columns $cell(xmcw) 1] cw_comp cw_starved
lassign [columns $cell(xmip) 1] ip_bg ip_vdd
lassign [columns $cell(xss) 1] ss_vdd ss_starved
set muc_drains [list [lindex [columns $cell(xmuca) 1] 0] [lindex [columns $cell(xmucb) 1] 0]]
set fb_columns [columns $cell(xmfb) $fb_fingers]
set cs_columns [columns $cell(xmcs) $cs_fingers]

# VSS
foreach {name x} [list xsv $sv_vss xmla $mla_vss xmlb $mlb_vss xmls $ls_vss xmlk $lk_vss xmin $in_vss] {
    vwire m1 $x [middle $cell($name)] $tie 0.3
}
foreach x [columns $lower $row] {
    vwire m1 $x [middle $lower] $tie 0.3
}
foreach x [columns $upper $row] {
    vwire m1 $x [middle $upper] $ceiling 0.3
}

# VDD
# Odd columns of XMFB and even columns of XMCS are sources.
set vdd_columns [list xmip $ip_vdd xss $ss_vdd]
foreach {name columns first} [list xmfb $fb_columns 1 xmcs $cs_columns 0] {
    for {set k $first} {$k < [llength $columns]} {incr k 2} {
        lappend vdd_columns $name [lindex $columns $k]
    }
}
foreach {name x} $vdd_columns {
    vwire m1 $x [middle $cell($name)] $vdd_y 0.3
}

# MU AND MID
# Metal3 tracks under the NMOS row
set mu_x [list [lindex [columns $cell(xmuca) 1] 1] [lindex [columns $cell(xmucb) 1] 1]]
set mid_x {}
foreach name {xmua xmub} {
    lassign [columns $cell($name) 1] drain source
    lappend mu_x $drain
    lappend mid_x $source
}
lappend mid_x $mla_mid $mlb_mid
foreach x $mu_x name {xmuca xmucb xmua xmub} {
    riser $x [middle $cell($name)] $mu_track
}
foreach x $mid_x name {xmua xmub xmla xmlb} {
    riser $x [middle $cell($name)] $mid_track
}
hwire m3 [expr {[lindex $mu_x 0] - 0.15}] [expr {[lindex $mu_x end] + 0.15}] $mu_track 0.3
hwire m3 [expr {[lindex $mid_x 0] - 0.15}] [expr {[lindex $mid_x end] + 0.15}] $mid_track 0.3

# GATE BARS
gate_bar $cell(xmuca) [expr {[lindex $muc_drains 0] - 0.15}] \
    [expr {[lindex [dict get $cell(xmub) G] 0] + $mu_l / 2.0}]
foreach x $muc_drains {
    diode $cell(xmuca) $x
}
gate_bar $cell(xmla) [expr {$mla_mid - 0.15}] [expr {[lindex [dict get $cell(xmls) G] 0] + $ml_l / 2.0}]
foreach x [list $mla_mid $mlb_mid] {
    diode $cell(xmla) $x
}
set ibs_left [expr {([lindex $fb_columns 0] + [lindex $fb_columns 1] - $fb_l) / 2.0}]
set ibs_right [expr {([lindex $cs_columns end-1] + [lindex $cs_columns end] + $cs_l) / 2.0}]
gate_bar $cell(xmfb) $ibs_left $ibs_right

# LVF
# XSV's drain meets XMUCa's beside the stack, and XMUCb's drain column
# climbs to the track, which joins the bypass channel past the well.
hwire m1 [expr {$sv_lvf - 0.15}] [expr {[lindex $muc_drains 0] + 0.15}] [middle $cell(xsv)] 0.3
riser [lindex $muc_drains 1] [middle $cell(xmucb)] $lvf_track
riser $bs_lvf [middle $cell(xmbs)] $lvf_track
set lvf_riser [expr {$well_right + 0.5}]
hwire m3 [expr {$bs_lvf - 0.15}] [expr {$lvf_riser + 0.15}] $lvf_track 0.3
via 2 $lvf_riser $lvf_track
vwire m2 $lvf_riser $lvf_track $channel 0.3
set mc_columns [columns $lower $row]
set lvf_right [lindex $mc_columns end]
rect m1 [lindex $mc_columns 0] [expr {[gate $lower] - 0.105}] $lvf_right [expr {[gate $upper] + 0.105}]
hwire m2 [expr {$lvf_riser - 0.15}] $lvf_right $channel 0.3
for {set x [expr {$mc_x + 1.0}]} {$x < $lvf_right} {set x [expr {$x + 4.0}]} {
    via 1 $x $channel
}

# FB AND COMP
# Metal2 jumpers over the PMOS row
hwire m1 [expr {$bs_fb - 0.15}] [expr {[lindex $fb_columns 0] + 0.15}] [middle $cell(xmbs)] 0.3
set jumper [expr {$pmos_bottom + double($fb_w) / $fb_fingers + 0.4}]
for {set k 0} {$k < [llength $fb_columns]} {incr k 2} {
    vwire m2 [lindex $fb_columns $k] [middle $cell(xmfb)] [expr {$jumper + 0.15}] 0.2
}
hwire m2 [expr {[lindex $fb_columns 0] - 0.1}] [expr {[lindex $fb_columns end] + 0.1}] $jumper 0.3
set jumper [expr {$pmos_top + 0.4}]
for {set k 1} {$k < [llength $cs_columns]} {incr k 2} {
    vwire m2 [lindex $cs_columns $k] [middle $cell(xmcs)] [expr {$jumper + 0.15}] 0.2
}
vwire m2 $cw_comp [middle $cell(xmcw)] [expr {$jumper + 0.15}] 0.2
hwire m2 [expr {[lindex $cs_columns 1] - 0.1}] [expr {$cw_comp + 0.1}] $jumper 0.3

# STARVED AND BG
# Gate vias keep clear of the risers beside them: on XMLK's long gate itself,
# elsewhere over a column that has no riser of its own.
foreach {name x} [list xmls $ls_starved xmlk $lk_starved xmcw $cw_starved xss $ss_starved] {
    riser $x [middle $cell($name)] $starved_track
}
foreach {name x} [list xmin $in_bg xmip $ip_bg] {
    riser $x [middle $cell($name)] $bg_track
}
set lk_gate [lindex [dict get $cell(xmlk) G] 0]
riser $lk_gate [gate_via $cell(xmlk) $lk_gate] $bg_track
riser $in_vss [gate_via $cell(xmin) $in_vss] $starved_track
riser $bs_fb [gate_via $cell(xmbs) $bs_fb] $bg_track
riser $cw_comp [gate_via $cell(xmcw) $cw_comp] $bg_track
riser $ip_vdd [gate_via $cell(xmip) $ip_vdd] $starved_track
hwire m3 [expr {$ls_starved - 0.15}] [expr {$ss_starved + 0.15}] $starved_track 0.3
hwire m3 [expr {$bs_fb - 0.15}] [expr {$ip_bg + 0.15}] $bg_track 0.3

# XMLK's drain contact is smaller than Metal1's minimum area
vwire m1 $lk_starved [expr {[middle $cell(xmlk)] - 0.3}] [middle $cell(xmlk)] 0.3

# ON AND OFF
set off_x [lindex [dict get $cell(xsv) G] 0]
set off_y [expr {$nmos_gate + 0.5}]
vwire m1 $off_x $nmos_gate [expr {$off_y + 0.15}] 0.26
set on_x [lindex [dict get $cell(xss) G] 0]
set on_y [expr {$pmos_gate - 0.5}]
vwire m1 $on_x $pmos_gate [expr {$on_y - 0.15}] 0.26

# LABELS
pin vdd m1 [expr {$well_left + 1.0}] $vdd_y
pin vss m1 [expr {$tie + 1.0}] [expr {$tie / 2.0}]
pin ibs m1 [expr {$ibs_left + 0.3}] [expr {$pmos_gate - 0.15}]
pin lvf m3 [expr {$lvf_riser - 0.5}] $lvf_track
pin on m1 $on_x $on_y
pin off m1 $off_x $off_y
pin mid m3 [lindex $mid_x 0] $mid_track 0
pin starved m3 [expr {$ls_starved + 0.5}] $starved_track 0
pin bg m3 [expr {$bs_fb + 0.5}] $bg_track 0

# OUTPUT
file mkdir build/gds
gds write build/gds/nb_level.gds
puts "nb_level: [format %.2f $right] x [format %.2f [expr {$ceiling + $tie}]] um"
quit -noprompt

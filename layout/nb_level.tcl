source [file join [file dirname [info script]] draw.tcl]

# SIZES
set muc_w 4;     set muc_l 1                       ;# XMUCa, XMUCb
set mu_w 1.2;    set mu_l 0.3                      ;# XMUa, XMUb
set ml_w 12;     set ml_l 0.5                      ;# XMLa..d and XMHa..d, two fingers each
set sl_w 4;      set sl_l 0.13                     ;# XSL
set mc_w 26;     set mc_l 24;    set mc_fingers 4  ;# XMC, whole width, even fingers of at most 10 um
set sv_w 0.5;    set sv_l 0.13                     ;# XSV

load nb_level
units microns
set tie 0.36                      ;# height of a tie strip
set track 0.6                     ;# pitch of Metal3 tracks
set up {topc 1 botc 0 viagate 0}
set down {topc 0 botc 1 viagate 0}

# NMOS ROW
# Diffusion tops in line and gates up, so that gates of one net share a
# straight bar. Columns leave downwards to the mid and mu tracks and upwards
# to the lvf track, and XMUb's source and XSL's drain climb on to the diode
# stacks. A column wired on Metal1 alone gets no Metal2, which would be under
# its minimum area on the narrow devices.
set mid_track [expr {$tie + 0.54}]
set mu_track [expr {$mid_track + $track}]
set nmos_top [expr {$mu_track + 0.5 + max($muc_w, $mu_w, $sv_w, $sl_w)}]
set nmos_row {xsv xmuca xmucb xmua xmub}
set x [expr {$tie + 0.6}]
foreach name $nmos_row {w l extra} [list \
        $sv_w $sv_l {viadrn 0 viasrc 0} \
        $muc_w $muc_l {} $muc_w $muc_l {} \
        $mu_w $mu_l {} $mu_w $mu_l {}] {
    set cell($name) [mos $name sg13_lv_nmos [dict merge $up [list w $w l $l] $extra] $x [expr {$nmos_top - $w}]]
    set x [expr {[lindex [extent $name] 2] + 0.4}]
}
set nmos_gate [gate $cell(xmuca)]
set lvf_track [expr {$nmos_top + 0.9}]

# DIODE STACKS
# Stacks L and H stand side by side over the row, each one strip of eight
# fingers with its gates up on the mid bar. A strip's columns are mid, a, b,
# c, foot, c, b, a and mid, so that each stack device has one finger on either
# side of the centre. The inner nets join their two columns on nested Metal3
# tracks under the strip, the innermost nearest.
set stack [dict merge $up [list w [expr {$ml_w / 2.0}] l $ml_l nf 8]]
set inner_tracks [list [expr {$lvf_track + 3 * $track}] [expr {$lvf_track + 2 * $track}] [expr {$lvf_track + $track}]]
set stack_y [expr {[lindex $inner_tracks 0] + 0.4}]
set cell(xml) [mos xml sg13_lv_nmos $stack [expr {$tie + 0.6}] $stack_y]
set cell(xmh) [mos xmh sg13_lv_nmos $stack [expr {[lindex [extent xml] 2] + 0.4}] $stack_y]
set stack_l [columns $cell(xml) 8]
set stack_h [columns $cell(xmh) 8]

# XMUb's source climbs to stack H's left mid column, so the row moves under it.
set offset [expr {[lindex $stack_h 0] - [lindex [columns $cell(xmub) 1] 1]}]
if {$offset < 0} {
    error "the NMOS row reaches past stack H's left column by [expr {-$offset}] um"
}
foreach name $nmos_row {
    set cell($name) [shift $name $cell($name) $offset 0]
}

# Mode switch under stack H's foot
set cell(xsl) [mos xsl sg13_lv_nmos [dict merge $up [list w $sl_w l $sl_l]] 0 [expr {$nmos_top - $sl_w}]]
set cell(xsl) [shift xsl $cell(xsl) [expr {[lindex $stack_h 4] - [lindex [columns $cell(xsl) 1] 0]}] 0]

# BYPASS
# Two rows of fingers whose gate contacts face each other across a channel
# that carries lvf on Metal2.
set row [expr {$mc_fingers / 2}]
set finger [expr {double($mc_w) / $mc_fingers}]
if {$mc_fingers % 2 || $finger > 10} {
    error "XMC needs an even number of fingers of at most 10 um, not $mc_fingers of $finger um"
}
set mc_x [expr {max([lindex [extent xmh] 2], [lindex [extent xsl] 2]) + 1.0}]
set mc_y [expr {$tie + 1.0}]
set lower [mos xmc0 sg13_lv_nmos [dict merge $up [list w $finger l $mc_l nf $row]] $mc_x $mc_y]
set upper [device xmc1 sg13_lv_nmos 0 0 [dict merge $down [list w $finger l $mc_l nf $row]]]
set upper [shift xmc1 $upper [expr {$mc_x - [lindex [extent xmc1] 0]}] \
    [expr {[gate $lower] + 0.6 - [gate $upper]}]]
set channel [expr {[gate $lower] + 0.3}]

# OUTLINE
set stack_bar [expr {[gate $cell(xml)] + 0.22}]
set right [expr {max([lindex [extent xmc0] 2], [lindex [extent xmc1] 2]) + 0.6}]
set ceiling [expr {max([lindex [extent xmc1] 3], $stack_bar) + 0.6}]
tie p 0 0 $right $tie
tie p 0 $ceiling $right [expr {$ceiling + $tie}]
tie p 0 0 $tie [expr {$ceiling + $tie}]
tie p [expr {$right - $tie}] 0 $right [expr {$ceiling + $tie}]
set vss_high [expr {$ceiling + $tie / 2.0}]

# COLUMNS
lassign [columns $cell(xsv) 1] sv_vss sv_lvf
lassign [columns $cell(xsl) 1] sl_ml sl_vss
set muc_drains [list [lindex [columns $cell(xmuca) 1] 0] [lindex [columns $cell(xmucb) 1] 0]]

# VSS
foreach {name x} [list xsv $sv_vss xsl $sl_vss] {
    vwire m1 $x [middle $cell($name)] $tie 0.3
}
foreach x [columns $lower $row] {
    vwire m1 $x [middle $lower] $tie 0.3
}
foreach x [columns $upper $row] {
    vwire m1 $x [middle $upper] $ceiling 0.3
}

# Stack L's foot climbs over the mid bar to the upper tie.
vwire m2 [lindex $stack_l 4] [middle $cell(xml)] $vss_high 0.2
via 1 [lindex $stack_l 4] $vss_high

# MU AND MID
# Metal3 tracks under the NMOS row
set mu_x [list [lindex [columns $cell(xmuca) 1] 1] [lindex [columns $cell(xmucb) 1] 1]]
set mid_x {}
foreach name {xmua xmub} {
    lassign [columns $cell($name) 1] drain source
    lappend mu_x $drain
    lappend mid_x $source
}
foreach x $mu_x name {xmuca xmucb xmua xmub} {
    riser $x [middle $cell($name)] $mu_track
}
foreach x $mid_x name {xmua xmub} {
    riser $x [middle $cell($name)] $mid_track
}
hwire m3 [expr {[lindex $mu_x 0] - 0.15}] [expr {[lindex $mu_x end] + 0.15}] $mu_track 0.3
hwire m3 [expr {[lindex $mid_x 0] - 0.15}] [expr {[lindex $mid_x end] + 0.15}] $mid_track 0.3
vwire m2 [lindex $mid_x end] [middle $cell(xmub)] [middle $cell(xmh)] 0.2

# STACK NETS
foreach name {xml xmh} {
    set columns [columns $cell($name) 8]
    foreach k {3 2 1} y $inner_tracks {
        set first [lindex $columns $k]
        set last [lindex $columns [expr {8 - $k}]]
        riser $first [middle $cell($name)] $y
        riser $last [middle $cell($name)] $y
        hwire m3 [expr {$first - 0.15}] [expr {$last + 0.15}] $y 0.3
    }
}

# ML
vwire m2 $sl_ml [middle $cell(xsl)] [middle $cell(xmh)] 0.2

# GATE BARS
gate_bar $cell(xmuca) [expr {[lindex $muc_drains 0] - 0.15}] \
    [expr {[lindex [dict get $cell(xmub) G] 0] + $mu_l / 2.0}]
foreach x $muc_drains {
    diode $cell(xmuca) $x
}
gate_bar $cell(xml) [expr {[lindex $stack_l 0] - 0.15}] [expr {[lindex $stack_h end] + 0.15}]
foreach name {xml xmh} columns [list $stack_l $stack_h] {
    diode $cell($name) [lindex $columns 0]
    diode $cell($name) [lindex $columns end]
}

# LVF
# XSV's drain meets XMUCa's beside the stack, and XMUCb's drain column
# climbs to a Metal3 track over the row, which joins the bypass channel.
hwire m1 [expr {$sv_lvf - 0.15}] [expr {[lindex $muc_drains 0] + 0.15}] [middle $cell(xsv)] 0.3
riser [lindex $muc_drains 1] [middle $cell(xmucb)] $lvf_track
set lvf_riser [expr {$mc_x - 0.5}]
hwire m3 [expr {[lindex $muc_drains 1] - 0.15}] [expr {$lvf_riser + 0.15}] $lvf_track 0.3
via 2 $lvf_riser $lvf_track
vwire m2 $lvf_riser $lvf_track $channel 0.3
set mc_columns [columns $lower $row]
set lvf_right [lindex $mc_columns end]
rect m1 [lindex $mc_columns 0] [expr {[gate $lower] - 0.105}] $lvf_right [expr {[gate $upper] + 0.105}]
hwire m2 [expr {$lvf_riser - 0.15}] $lvf_right $channel 0.3
for {set x [expr {$mc_x + 1.0}]} {$x < $lvf_right} {set x [expr {$x + 4.0}]} {
    via 1 $x $channel
}

# OFF AND FAST
set off_x [lindex [dict get $cell(xsv) G] 0]
set fast_x [lindex [dict get $cell(xsl) G] 0]
set pad_y [expr {$nmos_gate + 0.5}]
vwire m1 $off_x $nmos_gate [expr {$pad_y + 0.15}] 0.26
vwire m1 $fast_x $nmos_gate [expr {$pad_y + 0.15}] 0.26

# LABELS
pin vss m1 [expr {$tie + 1.0}] [expr {$tie / 2.0}]
pin lvf m3 [expr {$lvf_riser - 0.5}] $lvf_track
pin off m1 $off_x $pad_y
pin fast m1 $fast_x $pad_y
pin mid m3 [lindex $mid_x 0] $mid_track 0
pin ml m2 $sl_ml [expr {$lvf_track + $track / 2.0}] 0

# OUTPUT
file mkdir build/gds
gds write build/gds/nb_level.gds
puts "nb_level: [format %.2f $right] x [format %.2f [expr {$ceiling + $tie}]] um"
quit -noprompt

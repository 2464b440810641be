source [file join [file dirname [info script]] draw.tcl]

# SIZES
set muc_w 4;     set muc_l 1      ;# XMUC
set mu_w 1.2;    set mu_l 0.3     ;# XMU
set ml_w 2.1;    set ml_l 0.5     ;# XML
set mc_w 26;     set mc_l 24      ;# XMC, whole width
set mc_fingers 4                  ;# XMC, even, at most 10 um each

load nb_level
units microns
set tie 0.36                      ;# height of a substrate tie strip
set below 1.0                     ;# room under the devices for Metal2 bridges

# DIODE STACK
# Gates contact at the top only, so the drain and source columns are free to
# leave downwards.
set top {topc 1 botc 0 viagate 0}
set y0 [expr {$tie + $below}]
set muc [mos xmuc sg13_lv_nmos [dict merge $top [list w $muc_w l $muc_l]] [expr {$tie + 0.6}] $y0]
set mu [mos xmu sg13_lv_nmos [dict merge $top [list w $mu_w l $mu_l]] [expr {[lindex [extent xmuc] 2] + 0.4}] $y0]
set ml [mos xml sg13_lv_nmos [dict merge $top [list w $ml_w l $ml_l]] [expr {[lindex [extent xmu] 2] + 0.4}] $y0]

# BYPASS
# Two rows of fingers whose gate contacts face each other across a channel
# that carries lvf on Metal2. The lower row starts high enough for the channel
# to clear the diode stack.
set row [expr {$mc_fingers / 2}]
set finger [expr {double($mc_w) / $mc_fingers}]
if {$mc_fingers % 2 || $finger > 10} {
    error "XMC needs an even number of fingers of at most 10 um, not $mc_fingers of $finger um"
}
set stack [expr {max($muc_w, $mu_w, $ml_w) + 1.2}]
set mc_y [expr {$y0 + max(0.0, $stack - $finger)}]
set mc_x [expr {[lindex [extent xml] 2] + 1.0}]
set lower [mos xmc0 sg13_lv_nmos [dict merge $top [list w $finger l $mc_l nf $row]] $mc_x $mc_y]
set upper [device xmc1 sg13_lv_nmos 0 0 [list w $finger l $mc_l nf $row topc 0 botc 1 viagate 0]]
set upper [shift xmc1 $upper [expr {$mc_x - [lindex [extent xmc1] 0]}] \
    [expr {[gate $lower] + 0.6 - [gate $upper]}]]
set channel [expr {[gate $lower] + 0.3}]

# OUTLINE
set right [expr {max([lindex [extent xmc0] 2], [lindex [extent xmc1] 2]) + 0.6}]
set ceiling [expr {[lindex [extent xmc1] 3] + 0.6}]
tie p 0 0 $right $tie
tie p 0 $ceiling $right [expr {$ceiling + $tie}]
tie p 0 0 $tie [expr {$ceiling + $tie}]
tie p [expr {$right - $tie}] 0 $right [expr {$ceiling + $tie}]

# VSS
set ml_columns [columns $ml 1]
vwire m1 [lindex $ml_columns 1] [middle $ml] $tie 0.3
foreach x [columns $lower $row] {
    vwire m1 $x [middle $lower] $tie 0.3
}
foreach x [columns $upper $row] {
    vwire m1 $x [middle $upper] $ceiling 0.3
}

# MU AND MID
# Bridges on Metal2 under the stack.
set bridge [expr {$tie + $below / 2.0}]
set muc_columns [columns $muc 1]
set mu_columns [columns $mu 1]
foreach {from to} [list [lindex $muc_columns 1] [lindex $mu_columns 0] \
        [lindex $mu_columns 1] [lindex $ml_columns 0]] {
    vwire m2 $from [expr {$bridge - 0.15}] [expr {$y0 + 0.3}] 0.2
    vwire m2 $to [expr {$bridge - 0.15}] [expr {$y0 + 0.3}] 0.2
    hwire m2 [expr {$from - 0.1}] [expr {$to + 0.1}] $bridge 0.3
}

# DIODES
# Drain to gate on Metal1, beside the gate contact.
foreach {labels columns} [list $muc $muc_columns $ml $ml_columns] {
    set drain [lindex $columns 0]
    set x [lindex [dict get $labels G] 0]
    vwire m1 $drain [middle $labels] [expr {[gate $labels] + 0.105}] 0.3
    hwire m1 [expr {$drain - 0.15}] $x [gate $labels] 0.21
}

# LVF
# Gate vias sit 0.4 um above their contacts, clear of the drain and source
# columns' Metal2.
foreach labels [list $muc $mu] {
    set x [lindex [dict get $labels G] 0]
    set y [expr {[gate $labels] + 0.4}]
    vwire m1 $x [gate $labels] $y 0.3
    via 1 $x $y
    vwire m2 $x $y $channel 0.3
}
set mc_columns [columns $lower $row]
set lvf_right [lindex $mc_columns end]
rect m1 [lindex $mc_columns 0] [expr {[gate $lower] - 0.105}] $lvf_right [expr {[gate $upper] + 0.105}]
set lvf_left [expr {[lindex [dict get $muc G] 0] - 0.15}]
hwire m2 $lvf_left $lvf_right $channel 0.3
for {set x [expr {$mc_x + 1.0}]} {$x < $lvf_right} {set x [expr {$x + 4.0}]} {
    via 1 $x $channel
}

# PORTS
box values [snap [expr {$mc_x + 0.2}]] [snap [expr {$channel - 0.1}]] [snap [expr {$mc_x + 0.4}]] [snap [expr {$channel + 0.1}]]
label lvf c m2
port make
box values 0.05 0.05 0.3 0.3
label vss c m1
port make

# OUTPUT
file mkdir build/gds
gds write build/gds/nb_level.gds
puts "nb_level: [format %.2f $right] x [format %.2f [expr {$ceiling + $tie}]] um"
quit -noprompt

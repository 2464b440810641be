source [file join [file dirname [info script]] draw.tcl]

# SIZES
set mirror_w 4;    set mirror_l 1     ;# XM3a..e and XM4, two fingers each; XMBa and XMBb, one finger each
set cascode_w 2;   set cascode_l 1    ;# XM3Ca..e and XM4C, two fingers each
set m1_w 6;        set m1_l 0.3       ;# XM1
set m1c_w 20;      set m1c_l 1        ;# XM1C, two fingers
set m2_w 0.7;      set m2_l 0.13      ;# XM2 and XM2b, one finger each
set rz_w 0.5;      set rz_seg 5.875   ;# XRz1 and XRz2, body length of each straight segment
set rz_low 3;      set rz_high 5      ;# segments of XRz2 (17.625 um) and of XRz1 (29.375 um), odd
set cc_w 27;       set cc_l 27        ;# XCc, each unit
set cc_units 1                        ;# XCc, units in parallel
set sb_w 0.5;      set sb_l 0.13      ;# XSB
set smb_w 2;       set smb_l 0.13     ;# XSMB
set sx_w 0.5;      set sx_l 0.13      ;# XSX
set sl_w 1;        set sl_l 0.13      ;# XSL
set s2_w 4;        set s2_l 0.13      ;# XS2
set sr_w 4;        set sr_l 0.13      ;# XSR, two fingers

load nb_ssf
units microns
set tie 0.36                          ;# height of a tie strip
set track 0.6                         ;# pitch of Metal3 tracks

# MIRROR ROW ORDER
# Fingers from left to right, in pairs that share a source. Each unit has one
# finger in each half, so every unit's centroid is the row's centre. The end
# dummies share a source with their neighbours and are tied to vdd. Units a to
# e feed x, and f is the line's bias. MB's two halves, XMBa on ibs and XMBb on
# mbd, are the two fingers at the centre.
set fingers {dummy f a b c d e mba mbb e d c b a f dummy}
set units {a b c d e f}
set line_units {f}

# PMOS CELLS
set mirror [list w [expr {$mirror_w / 2.0}] l $mirror_l nf 2 topc 1 botc 0 viagate 0]
set cascode [list w [expr {$cascode_w / 2.0}] l $cascode_l nf 2 topc 0 botc 1 viagate 0]
set single [dict replace $cascode nf 1]
# Both rows take the wider cell's pitch, so each cascode sits under its unit.
set pitch 0
foreach {name parameters} [list probe_m $mirror probe_c $cascode] {
    device $name sg13_lv_pmos 0 0 $parameters
    set here [extent $name]
    set pitch [expr {max($pitch, [lindex $here 2] - [lindex $here 0])}]
    select cell $name
    delete
}
set pairs [expr {[llength $fingers] / 2}]

# Cascode row at the bottom of the well, gates facing down onto pc.
set x0 2.0
set cascode_y 3.0
set channel [expr {$cascode_y + $cascode_w / 2.0}]
set mirror_y [expr {$channel + ([llength $units] + 1) * $track}]

# MIRROR ROW
set mirror_cells {}
for {set k 0} {$k < $pairs} {incr k} {
    set centre [expr {$x0 + ($k + 0.5) * $pitch}]
    set labels [mos xmir$k sg13_lv_pmos $mirror [expr {$centre - $pitch / 2.0}] $mirror_y]
    set labels [shift xmir$k $labels [expr {$centre - [lindex [columns $labels 2] 1]}] 0]
    lappend mirror_cells $labels
}
set mirror_pad [gate [lindex $mirror_cells 0]]

# CASCODE ROW
# Each unit finger has its cascode finger below it. The pairs at the ends and
# the ones under MB hold a single cascode finger or none, and a dummy closes
# each end.
set cascode_cells {}
for {set k 0} {$k < $pairs} {incr k} {
    set left [lindex $fingers [expr {2 * $k}]]
    set right [lindex $fingers [expr {2 * $k + 1}]]
    set centre [expr {$x0 + ($k + 0.5) * $pitch}]
    set mirror_columns [columns [lindex $mirror_cells $k] 2]
    if {$left in $units && $right in $units} {
        set labels [mos xcas$k sg13_lv_pmos $cascode 0 $cascode_y]
        set labels [shift xcas$k $labels [expr {$centre - [lindex [columns $labels 2] 1]}] 0]
        lappend cascode_cells [list pair $left $right $labels]
    } elseif {$left in $units || $right in $units} {
        set owner [expr {$left in $units ? $left : $right}]
        set finger [expr {$left in $units ? ([lindex $mirror_columns 0] + [lindex $mirror_columns 1]) / 2.0 \
            : ([lindex $mirror_columns 1] + [lindex $mirror_columns 2]) / 2.0}]
        set labels [mos xcas$k sg13_lv_pmos $single 0 $cascode_y]
        set labels [shift xcas$k $labels [expr {$finger - [lindex [dict get $labels G] 0]}] 0]
        lappend cascode_cells [list [expr {$left in $units ? "left" : "right"}] $owner $owner $labels]
    } else {
        lappend cascode_cells [list none {} {} {}]
    }
}
set cascode_pad [gate [lindex $cascode_cells 1 3]]

# Dummies beside the outer cascode fingers
set first [extent xcas0]
set labels [mos xcdl sg13_lv_pmos $single 0 $cascode_y]
set labels [shift xcdl $labels [expr {[lindex $first 0] - [lindex [extent xcdl] 2]}] 0]
set cascode_dummies [list $labels]
set last [extent xcas[expr {$pairs - 1}]]
set labels [mos xcdr sg13_lv_pmos $single 0 $cascode_y]
set labels [shift xcdr $labels [expr {[lindex $last 2] - [lindex [extent xcdr] 0]}] 0]
lappend cascode_dummies $labels

# WELL AND ITS TIES
# A ring of n+ ties, vdd on Metal1
set well_left [expr {[lindex [extent xcdl] 0] - 1.2}]
set well_right [expr {[lindex [extent xcdr] 2] + 1.2}]
set lower_tie [expr {$cascode_pad - 0.08 - 0.3 - 0.5 - $tie}]
set upper_tie [expr {$mirror_pad + 0.08 + 0.3 + 0.5}]
set ring_left [expr {$well_left + 0.4}]
set ring_right [expr {$well_right - 0.4}]
tie n $ring_left $lower_tie $ring_right [expr {$lower_tie + $tie}]
tie n $ring_left $upper_tie $ring_right [expr {$upper_tie + $tie}]
tie n $ring_left $lower_tie [expr {$ring_left + $tie}] [expr {$upper_tie + $tie}]
tie n [expr {$ring_right - $tie}] $lower_tie $ring_right [expr {$upper_tie + $tie}]
rect nwell $well_left [expr {$lower_tie - 0.4}] $well_right [expr {$upper_tie + $tie + 0.4}]
set vdd_low [expr {$lower_tie + $tie / 2.0}]
set vdd_high [expr {$upper_tie + $tie / 2.0}]

# IBS
# Gate bar over the real mirror fingers. XMBa's drain joins it; XMBb's drain,
# mbd, climbs past it to the mode switch above the well.
set gates {}
for {set k 0} {$k < $pairs} {incr k} {
    set columns [columns [lindex $mirror_cells $k] 2]
    foreach side {0 1} {
        set owner [lindex $fingers [expr {2 * $k + $side}]]
        set x [expr {([lindex $columns $side] + [lindex $columns [expr {$side + 1}]]) / 2.0}]
        if {$owner eq "dummy"} {
            vwire m1 $x $mirror_pad $vdd_high 0.3
        } else {
            lappend gates $x
        }
        set drain [lindex $columns [expr {2 * $side}]]
        if {$owner eq "mba"} {
            vwire m1 $drain [middle [lindex $mirror_cells $k]] $mirror_pad 0.3
            set mba_drain $drain
        } elseif {$owner eq "mbb"} {
            set mbb_drain $drain
            set mbb_middle [middle [lindex $mirror_cells $k]]
        }
    }
}
set ibs_left [expr {[lindex $gates 0] - $mirror_l / 2.0}]
set ibs_right [expr {[lindex $gates end] + $mirror_l / 2.0}]
rect m1 $ibs_left [expr {$mirror_pad - 0.08}] $ibs_right [expr {$mirror_pad + 0.22}]

# MIRROR SOURCES AND DUMMIES
for {set k 0} {$k < $pairs} {incr k} {
    set labels [lindex $mirror_cells $k]
    set columns [columns $labels 2]
    set tied [list [lindex $columns 1]]
    if {[lindex $fingers [expr {2 * $k}]] eq "dummy"} {lappend tied [lindex $columns 0]}
    if {[lindex $fingers [expr {2 * $k + 1}]] eq "dummy"} {lappend tied [lindex $columns 2]}
    foreach x $tied {
        vwire m2 $x [middle $labels] $vdd_high 0.2
        via 1 $x $vdd_high
    }
}

# UNIT NETS
# Each mirror drain meets the cascode source below it, and a Metal3 track per
# unit joins the unit's two halves.
for {set k 0} {$k < $pairs} {incr k} {
    set entry [lindex $cascode_cells $k]
    if {[lindex $entry 0] eq "none"} continue
    set mirror_columns [columns [lindex $mirror_cells $k] 2]
    set labels [lindex $entry 3]
    switch [lindex $entry 0] {
        pair {
            set links [list [lindex $entry 1] [lindex $mirror_columns 0] [lindex [columns $labels 2] 0] \
                [lindex $entry 2] [lindex $mirror_columns 2] [lindex [columns $labels 2] 2]]
        }
        left {
            set links [list [lindex $entry 1] [lindex $mirror_columns 0] [lindex [columns $labels 1] 0]]
        }
        right {
            set links [list [lindex $entry 1] [lindex $mirror_columns 2] [lindex [columns $labels 1] 1]]
        }
    }
    foreach {owner upper lower} $links {
        set y [expr {$channel + (1 + [lsearch $units $owner]) * $track}]
        rect m2 [expr {min($upper, $lower) - 0.1}] [middle $labels] \
            [expr {max($upper, $lower) + 0.1}] [middle [lindex $mirror_cells $k]]
        via 2 $upper $y
        if {abs($upper - $lower) > 0.45} {via 2 $lower $y}
    }
}
set track_left [lindex [columns [lindex $mirror_cells 0] 2] 2]
set track_right [lindex [columns [lindex $mirror_cells end] 2] 0]
foreach owner $units {
    hwire m3 [expr {$track_left - 0.15}] [expr {$track_right + 0.15}] \
        [expr {$channel + (1 + [lsearch $units $owner]) * $track}] 0.3
}

# PC AND X
# Cascode gates on a bar over pc, cascode drains down to the x bus, which runs
# over the lower well tie on Metal3.
set pc {}
set x_columns {}
set line_columns {}
foreach entry $cascode_cells {
    set labels [lindex $entry 3]
    set bus [expr {[lindex $entry 1] in $line_units ? "line_columns" : "x_columns"}]
    switch [lindex $entry 0] {
        pair {
            set columns [columns $labels 2]
            lappend pc [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}] \
                [expr {([lindex $columns 1] + [lindex $columns 2]) / 2.0}]
            lappend $bus [list [lindex $columns 1] [middle $labels]]
        }
        left {
            lappend pc [lindex [dict get $labels G] 0]
            lappend $bus [list [lindex [columns $labels 1] 1] [middle $labels]]
        }
        right {
            lappend pc [lindex [dict get $labels G] 0]
            lappend $bus [list [lindex [columns $labels 1] 0] [middle $labels]]
        }
    }
}
rect m1 [expr {[lindex $pc 0] - $cascode_l / 2.0}] [expr {$cascode_pad - 0.22}] \
    [expr {[lindex $pc end] + $cascode_l / 2.0}] [expr {$cascode_pad + 0.08}]
foreach column $x_columns {
    lassign $column x y
    vwire m2 $x $y $vdd_low 0.2
    via 2 $x $vdd_low
}
hwire m3 $well_left $well_right $vdd_low 0.3

# Cascode dummies, gate and both sides on the lower well tie
foreach labels $cascode_dummies {
    vwire m1 [lindex [dict get $labels G] 0] [gate $labels] $vdd_low 0.3
    foreach x [columns $labels 1] {
        vwire m2 $x [middle $labels] $vdd_low 0.2
        via 1 $x $vdd_low
    }
}

# NMOS ROW
# Under the well, gates facing down onto a bar over in. Drains and sources
# leave upwards to three Metal3 tracks, d1, line and x. XM2 and XM2b are the
# two fingers of one cell, line, vss and d2 from left to right, so that they
# share the vss source and the mode adds to x only XM2b's gate and the short
# bar that joins it to XM2's.
set n_tie [expr {$lower_tie - 0.4 - 0.8 - $tie}]
set d1_track [expr {$n_tie - 0.6}]
set line_track [expr {$d1_track - $track}]
set x_track [expr {$line_track - $track}]
set n_top [expr {$x_track - 0.6}]
set n_y [expr {$n_top - max($m1c_w / 2.0, $m1_w, $m2_w)}]
set bottom {topc 0 botc 1 viagate 0}
set m2 [mos xm2 sg13_lv_nmos [dict merge $bottom [list w $m2_w l $m2_l nf 2]] [expr {$x0 + 1.0}] $n_y]
set m1 [mos xm1 sg13_lv_nmos [dict merge $bottom [list w $m1_w l $m1_l]] [expr {[lindex [extent xm2] 2] + 0.8}] $n_y]
set m1c [mos xm1c sg13_lv_nmos [dict merge $bottom [list w [expr {$m1c_w / 2.0}] l $m1c_l nf 2]] \
    [expr {[lindex [extent xm1] 2] + 0.6}] $n_y]

# M1C's drain column continues a cascode drain column up to the x bus
set natural [lindex [columns $m1c 2] 1]
foreach column $x_columns {
    set x_riser [lindex $column 0]
    if {$x_riser >= $natural} break
}
set m1c [shift xm1c $m1c [expr {$x_riser - $natural}] 0]
set m2_columns [columns $m2 2]
set m1_columns [columns $m1 1]
set m1c_columns [columns $m1c 2]

foreach {x labels y} [list \
        [lindex $m2_columns 0] $m2 $line_track \
        [lindex $m1_columns 0] $m1 $line_track \
        [lindex $m1_columns 1] $m1 $d1_track \
        [lindex $m1c_columns 0] $m1c $d1_track \
        [lindex $m1c_columns 2] $m1c $d1_track \
        [lindex $m1c_columns 1] $m1c $x_track] {
    vwire m2 $x [middle $labels] $y 0.2
    via 2 $x $y
}
set n_left [expr {[lindex $m2_columns 0] - 1.0}]
set n_right [expr {[lindex $m1c_columns 2] + 0.15}]
hwire m3 [lindex $m2_columns 0] $n_right $line_track 0.3
hwire m3 [lindex $m1_columns 1] $n_right $d1_track 0.3

vwire m2 $x_riser $x_track $vdd_low 0.2

# LINE BIAS
# The bias unit's cascode drains go up to a Metal4 bar over the cascode row
# and down onto the line track at its right end.
set line_drop [expr {$n_right - 0.3}]
foreach column $line_columns {
    lassign $column x y
    stack 2 4 $x $y
}
set bar_y [lindex $line_columns 0 1]
set bar_xs [concat [lmap column $line_columns {lindex $column 0}] $line_drop]
hwire m4 [expr {[tcl::mathfunc::min {*}$bar_xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$bar_xs] + 0.15}] $bar_y 0.3
vwire m4 $line_drop $bar_y $line_track 0.3
via 3 $line_drop $line_track

# M2's and M2b's drain and source contacts are smaller than Metal1's minimum area
foreach x $m2_columns {
    vwire m1 $x [middle $m2] [expr {[middle $m2] + 0.3}] 0.3
}

# M2's gate is x, brought from below the row up the left side; M2b's gate
# joins it on a bar between the two pads.
set m2_gate [lindex [dict get $m2 G0] 0]
set m2b_gate [lindex [dict get $m2 G1] 0]
gate_bar $m2 [expr {$m2_gate - 0.13}] [expr {$m2b_gate + 0.13}]
set below [expr {[gate $m2] - 0.45}]
vwire m1 $m2_gate [gate $m2] $below 0.3
via 1 $m2_gate $below
hwire m2 $n_left $m2_gate $below 0.3
vwire m2 $n_left $below $x_track 0.3
via 2 $n_left $x_track
hwire m3 $n_left $x_riser $x_track 0.3

# in bar under M1 and M1C
set in_left [expr {[lindex [dict get $m1 G] 0] - 0.2}]
set in_right [expr {[lindex $m1c_columns 2] - 0.4}]
rect m1 $in_left [expr {[gate $m1] - 0.38}] $in_right [expr {[gate $m1] + 0.08}]

# Substrate ties above and below, vss from M2's source
set n_floor [expr {$below - 0.5 - $tie}]
set n_vss [expr {$n_floor + $tie / 2.0}]
tie p [expr {$n_left - 1.0}] $n_tie $well_right [expr {$n_tie + $tie}]
vwire m2 [lindex $m2_columns 1] [middle $m2] [expr {$n_tie + $tie / 2.0}] 0.2
via 1 [lindex $m2_columns 1] [expr {$n_tie + $tie / 2.0}]

tie p [expr {$n_left - 1.0}] $n_floor $well_right [expr {$n_floor + $tie}]
tie p [expr {$n_left - 1.0}] $n_floor [expr {$n_left - 1.0 + $tie}] [expr {$n_tie + $tie}]

# MODE SWITCHES XS2 AND XSR
# Beside M1C, gates down on one bar over fast, which leaves to the right on
# a Metal2 channel along the bottom of the row. d2 comes from M2b's drain on
# the same channel from the left, under M1 and M1C and clear of every x wire,
# and XS2's other column climbs to the line track. XSR's vss columns drop
# onto the substrate tie below, and its r column climbs to XRz2's top end.
set s2 [mos xs2 sg13_lv_nmos [dict merge $bottom [list w $s2_w l $s2_l]] [expr {[lindex [extent xm1c] 2] + 1.0}] $n_y]
set sr [mos xsr sg13_lv_nmos [dict merge $bottom [list w [expr {$sr_w / 2.0}] l $sr_l nf 2]] \
    [expr {[lindex [extent xs2] 2] + 0.4}] $n_y]
lassign [columns $s2 1] s2_d2 s2_line
lassign [columns $sr 2] sr_vss0 sr_r sr_vss1
set channel_y $below
set fast_via [expr {$sr_vss1 + 0.5}]
gate_bar $s2 [expr {[lindex [dict get $s2 G] 0] - 0.13}] [expr {$fast_via + 0.15}]
vwire m1 $fast_via [gate $s2] $channel_y 0.3
via 1 $fast_via $channel_y
foreach {x labels} [list $sr_vss0 $sr $sr_vss1 $sr] {
    vwire m2 $x [middle $labels] $n_vss 0.2
    via 1 $x $n_vss
}
set m2_d2 [lindex $m2_columns 2]
vwire m2 $m2_d2 [middle $m2] $channel_y 0.2
hwire m2 [expr {$m2_d2 - 0.15}] [expr {$s2_d2 + 0.15}] $channel_y 0.3
vwire m2 $s2_d2 $channel_y [middle $s2] 0.2
vwire m2 $s2_line [middle $s2] $line_track 0.2
via 2 $s2_line $line_track
hwire m3 $n_right [expr {$s2_line + 0.15}] $line_track 0.3

# RZ
# Straight rppd segments beside the switches, XRz2's three on the left and
# XRz1's five on the right, all of one length. An odd number in each part puts
# the vss and z ends at the bottom and the r and x ends at the top, where the
# two parts stand apart.
set rz_x [expr {[lindex [extent xsr] 2] + 1.5}]
set room [expr {$n_tie - $n_floor - $tie - 3.0}]
if {$rz_seg > $room} {
    error "Rz segments of $rz_seg um do not fit the $room um beside the switches"
}
set segments [expr {$rz_low + $rz_high}]
set rz [device xrz rppd 0 0 [list w $rz_w l $rz_seg nx $segments guard 0 bar 0]]
set rz [shift xrz $rz [expr {$rz_x - [lindex [extent xrz] 0]}] \
    [expr {$n_floor + $tie + 1.5 - [lindex [extent xrz] 1]}]]
for {set i 0} {$i < $segments - 1} {incr i} {
    if {$i == $rz_low - 1} continue
    set end [expr {$i % 2 == 0 ? "R1" : "R2"}]
    lassign [dict get $rz ${end}_$i] xa ya
    lassign [dict get $rz ${end}_[expr {$i + 1}]] xb yb
    hwire m2 [expr {$xa - 0.18}] [expr {$xb + 0.18}] $ya 0.36
}
# The free ends' Metal2 pads are grown to Metal2's minimum area.
lassign [dict get $rz R2_0] rz_vss y
rect m2 [expr {$rz_vss - 0.18}] [expr {$y - 0.22}] [expr {$rz_vss + 0.18}] [expr {$y + 0.22}]
vwire m1 $rz_vss $y $n_vss 0.3
lassign [dict get $rz R1_[expr {$rz_low - 1}]] r_x r_y
rect m2 [expr {$r_x - 0.18}] [expr {$r_y - 0.22}] [expr {$r_x + 0.18}] [expr {$r_y + 0.22}]
via 2 $r_x $r_y
vwire m2 $sr_r [middle $sr] $r_y 0.2
via 2 $sr_r $r_y
lassign [dict get $rz R2_[expr {$segments - 1}]] z_x z_y

# x down to XRz1's top end
# On Metal4 straight down from the x bus, so that x runs beside no line
# track. A Metal3 run beside the line track put 1.2 fF between the two.
lassign [dict get $rz R1_$rz_low] rz_in y
if {abs($y - $x_track) < 0.6} {
    error "Rz's top ends at $y um run into the x track at $x_track um"
}
if {$rz_in > $well_right - 0.3} {
    error "XRz1's top end at $rz_in um lies beyond the x bus, which ends at $well_right um"
}
rect m2 [expr {$rz_in - 0.2}] [expr {min($y, $x_track) - 0.2}] [expr {$rz_in + 0.2}] [expr {max($y, $x_track) + 0.2}]
stack 2 4 $rz_in $x_track
vwire m4 $rz_in $x_track $vdd_low 0.3
via 3 $rz_in $vdd_low

# CC
# Units side by side, bottom plates on z, each reached from a Metal3 track
# under the units by a stack and a tab beside its left edge, and top plates
# strapped on TopMetal1 to r. The bottom plate's capacitance to the
# substrate then sits beside Cc on z, where it does no harm, and r carries
# only the strap.
set cc_x [expr {max($well_right, [lindex [extent xrz] 2]) + 3.0}]
set plates {}
for {set j 0} {$j < $cc_units} {incr j} {
    set labels [device xcc$j cap_cmim 0 0 [list w $cc_w l $cc_l]]
    set here [extent xcc$j]
    set labels [shift xcc$j $labels [expr {$cc_x - [lindex $here 0]}] [expr {$n_floor + $tie + 1.0 - [lindex $here 1]}]]
    lappend plates $labels
    set cc_x [expr {[lindex [extent xcc$j] 2] + 1.5}]
}
set cc_right [lindex [extent xcc[expr {$cc_units - 1}]] 2]
tie p $well_right $n_floor $cc_right [expr {$n_floor + $tie}]

# z under the units
for {set j 0} {$j < $cc_units} {incr j} {
    set edge [lindex [extent xcc$j] 0]
    set z_stack [expr {$edge - 0.45}]
    stack 3 5 $z_stack $z_y
    rect m5 [expr {$z_stack - 0.15}] [expr {$z_y - 0.15}] [expr {$edge + 0.3}] [expr {$z_y + 0.15}]
}
rect m2 [expr {$z_x - 0.18}] [expr {$z_y - 0.22}] [expr {$z_x + 0.18}] [expr {$z_y + 0.22}]
via 2 $z_x $z_y
hwire m3 [expr {$z_x - 0.15}] [expr {$z_stack + 0.15}] $z_y 0.3

# r on TopMetal1
set r_pad [expr {[lindex [extent xcc0] 0] - 1.5}]
hwire m3 [expr {$sr_r - 0.15}] $r_pad $r_y 0.3
stack 3 5 $r_pad $r_y
via 5 $r_pad $r_y
hwire m6 [expr {$r_pad - 0.82}] $cc_right $r_y 2.0

# POWER-DOWN
# XSL and XSX stand between M1 and M1C under the tracks, gates down on an off
# bar. XSX's vss column has no Metal2 and reaches the substrate tie through
# XSL's source on Metal1, so that no vss riser runs beside the one on x.
set switch_y [expr {$n_top - max($sx_w, $sl_w)}]
set sl [mos xsl sg13_lv_nmos [dict merge $bottom [list w $sl_w l $sl_l]] [expr {[lindex [extent xm1] 2] + 0.6}] $switch_y]
set sx [mos xsx sg13_lv_nmos [dict merge $bottom [list w $sx_w l $sx_l viadrn 0]] \
    [expr {[lindex [extent xsl] 2] + 0.4}] $switch_y]
lassign [columns $sl 1] sl_line sl_source
lassign [columns $sx 1] sx_source sx_x
vwire m2 $sl_line [middle $sl] $line_track 0.2
via 2 $sl_line $line_track
vwire m2 $sx_x [middle $sx] $x_track 0.2
via 2 $sx_x $x_track
vwire m2 $sl_source [middle $sl] [expr {$n_tie + $tie / 2.0}] 0.2
via 1 $sl_source [expr {$n_tie + $tie / 2.0}]
hwire m1 $sl_source $sx_source [expr {[middle $sx] + 0.15}] 0.3
set off_y [gate $sl]
set off_left [expr {[lindex [dict get $sl G] 0] - 0.13}]
set off_right [expr {[lindex [dict get $sx G] 0] + 0.13}]
rect m1 $off_left [expr {$off_y - 0.22}] $off_right [expr {$off_y + 0.08}]

# XSB and XSMB above the upper well tie, in a strip added to the well. XSB's
# drain stands over XMBa's and XSMB's mbd column over XMBb's drain, which
# climbs to it on Metal2. Both drains land on the ibs bar above its centre
# line.
set strip_y [expr {$upper_tie + $tie + 0.6}]
set sb [mos xsb sg13_lv_pmos [list w $sb_w l $sb_l nf 1 topc 1 botc 0 viagate 0] 0 $strip_y]
set sb [shift xsb $sb [expr {$mba_drain - [lindex [columns $sb 1] 1]}] 0]
lassign [columns $sb 1] sb_source sb_drain
set smb [mos xsmb sg13_lv_pmos [list w $smb_w l $smb_l nf 1 topc 1 botc 0 viagate 0] 0 $strip_y]
set smb [shift xsmb $smb [expr {$mbb_drain - [lindex [columns $smb 1] 0]}] 0]
lassign [columns $smb 1] smb_mbd smb_ibs
rect nwell [lindex [extent xsb] 0] $upper_tie [lindex [extent xsmb] 2] \
    [expr {max([lindex [extent xsb] 3], [lindex [extent xsmb] 3])}]
vwire m2 $sb_source [middle $sb] $vdd_high 0.2
via 1 $sb_source $vdd_high
set ibs_landing [expr {$mirror_pad + 0.2}]
foreach {x labels} [list $sb_drain $sb $smb_ibs $smb] {
    vwire m2 $x [middle $labels] $ibs_landing 0.2
    via 1 $x $ibs_landing
}
vwire m2 $mbb_drain $mbb_middle [middle $smb] 0.2
set on_y [expr {[gate $sb] + 0.3}]
vwire m1 [lindex [dict get $sb G] 0] [gate $sb] [expr {$on_y + 0.1}] 0.26

# FAST
# From XSMB's gate along the top, down the gap between the well and Cc, and
# along the channel at the bottom of the row to the switches' gate bar.
set smb_gate [lindex [dict get $smb G] 0]
set fast_top [expr {[gate $smb] + 0.45}]
set fast_x [expr {[lindex [extent xcc0] 0] - 0.7}]
vwire m1 $smb_gate [gate $smb] $fast_top 0.26
via 1 $smb_gate $fast_top
hwire m2 [expr {$smb_gate - 0.15}] [expr {$fast_x + 0.15}] $fast_top 0.3
vwire m2 $fast_x $channel_y $fast_top 0.3
hwire m2 [expr {$fast_via - 0.15}] [expr {$fast_x + 0.15}] $channel_y 0.3

# LABELS
pin vdd m1 [expr {$well_left + 1.0}] $vdd_high
pin vss m1 [expr {$n_left + 1.0}] $n_vss
pin ibs m1 [expr {$ibs_left + 0.2}] [expr {$mirror_pad + 0.07}]
pin pc m1 [expr {[lindex $pc 0]}] [expr {$cascode_pad - 0.07}]
pin in m1 [expr {$in_left + 0.2}] [expr {[gate $m1] - 0.15}]
pin line m3 [expr {$n_right - 0.3}] $line_track
pin on m1 [lindex [dict get $sb G] 0] $on_y
pin off m1 [expr {($off_left + $off_right) / 2.0}] [expr {$off_y - 0.07}]
pin fast m2 [expr {$smb_gate + 1.0}] $fast_top
pin x m3 [expr {$well_left + 0.5}] $vdd_low 0
pin z m3 [expr {$z_x + 1.0}] $z_y 0
pin r m3 [expr {$r_x - 1.0}] $r_y 0

# OUTPUT
file mkdir build/gds
gds write build/gds/nb_ssf.gds
quit -noprompt

# GRID
# Coordinates are in um, snapped to Magic's 5 nm grid.
proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# WIRES
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# VIAS
# One cut from metal n to metal n+1, with 0.05 um of metal on every side.
# Above Metal4 the cut is TopVia1, which needs its own enclosures.
proc via {n x y} {
    if {$n == 5} {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        return
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$n + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Inner landing pads of a stack are 0.4 um square, for the 0.144 um2 minimum area.
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from && $n < 5} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TIES
# A row of contacts on p+ (substrate) or n+ (well) diffusion under a Metal1 strip.
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

# LABELS
# A label on metal at (x, y); a port unless told otherwise.
proc pin {name layer x y {port 1}} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port} {
        port make
    }
}

# DEVICES
# Places a kit generator's cell with its own origin at (x, y) and returns the
# positions of its labels in the parent, as a dict of label name to {x y}.
proc device {name type x y parameters} {
    set values [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $parameters]]
    set cell [magic::gencell_makecell sg13g2::$type {*}$values]
    set parent [cellname list self]
    box values $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name

    load $cell
    select top cell
    select area
    set labels {}
    foreach entry [lindex [what -list] 1] {
        lappend labels [lindex $entry 0]
    }
    set found [dict create]
    foreach label [lsort -unique $labels] {
        findlabel $label
        set where [box values]
        dict set found $label [list [expr {[lindex $where 0] + $x}] [expr {[lindex $where 1] + $y}]]
    }
    select clear
    load $parent
    return $found
}

# Drain and source columns of a MOS cell, left to right, from its labels.
proc columns {labels nf} {
    if {$nf == 1} {
        return [list [lindex [dict get $labels D] 0] [lindex [dict get $labels S] 0]]
    }
    set first [lindex [dict get $labels D0] 0]
    set pitch [expr {[lindex [dict get $labels S1] 0] - $first}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$first + $k * $pitch}]
    }
    return $result
}

# Height of the middle of a MOS cell's drain and source contacts.
proc middle {labels} {
    if {[dict exists $labels D]} {
        return [lindex [dict get $labels D] 1]
    }
    return [lindex [dict get $labels D0] 1]
}

# Height of a MOS cell's gate contacts.
proc gate {labels} {
    if {[dict exists $labels G]} {
        return [lindex [dict get $labels G] 1]
    }
    return [lindex [dict get $labels G0] 1]
}

# Moves a placed cell by (dx, dy) and returns its labels moved with it.
proc shift {name labels dx dy} {
    set dx [snap $dx]
    set dy [snap $dy]
    select cell $name
    if {$dx > 0} {move e ${dx}um}
    if {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um}
    if {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    set moved [dict create]
    dict for {label where} $labels {
        dict set moved $label [list [expr {[lindex $where 0] + $dx}] [expr {[lindex $where 1] + $dy}]]
    }
    return $moved
}

# Bounding box of a placed cell, {x1 y1 x2 y2}.
proc extent {name} {
    select cell $name
    set result [box values]
    select clear
    return $result
}

# Places a MOS cell with its left edge at x and the bottom of its diffusion at y.
proc mos {name type parameters x y} {
    set labels [device $name $type 0 0 $parameters]
    set bottom [expr {[middle $labels] - [dict get $parameters w] / 2.0}]
    return [shift $name $labels [expr {$x - [lindex [extent $name] 0]}] [expr {$y - $bottom}]]
}

# GATE WIRING
# A Metal1 bar over a MOS cell's gate pads from x1 to x2, running from the
# pads away from the diffusion so that it keeps the pads' space to the columns.
proc gate_bar {labels x1 x2} {
    set y [gate $labels]
    set away [expr {[middle $labels] < $y ? 1 : -1}]
    rect m1 $x1 [expr {$y - 0.08 * $away}] $x2 [expr {$y + 0.22 * $away}]
}

# A diode's drain column on Metal1 into its gate bar.
proc diode {labels x} {
    vwire m1 $x [middle $labels] [gate $labels] 0.3
}

# Metal2 from y1 to a via onto a Metal3 track at y2.
proc riser {x y1 y2} {
    vwire m2 $x $y1 $y2 0.2
    via 2 $x $y2
}

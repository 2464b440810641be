namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# COMPLEX NUMBERS
# A complex number is a list {real imaginary}.

proc fit::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc fit::cscale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc fit::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# j omega times a
proc fit::jw {omega a} {
    return [list [expr {-$omega * [lindex $a 1]}] [expr {$omega * [lindex $a 0]}]]
}

# LEAST SQUARES
# Rows of real equations, solved through the normal equations after each
# column is scaled to unit norm, since the unknowns span twelve decades.

proc fit::least_squares {rows rhs} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "[llength $rows] equations for $count unknowns"
    }
    set scale {}
    for {set j 0} {$j < $count} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0.0} {
            error "unknown $j appears in no equation"
        }
        lappend scale [expr {sqrt($sum)}]
    }

    set normal {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scale $i] * [lindex $scale $j])}]
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scale $i]}]
        lappend normal $line
    }

    set solution [solve $normal]
    return [lmap value $solution factor $scale {expr {$value / $factor}}]
}

# Gaussian elimination with partial pivoting on an augmented matrix.
proc fit::solve {matrix} {
    set count [llength $matrix]
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "equations are singular, unknown $k is not determined"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set top [lindex $matrix $k]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $top $k]}]
            set row [lindex $matrix $i]
            for {set j $k} {$j <= $count} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $row
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Each complex equation sum(coefficient * unknown) = value, weighted, gives
# two real rows.
proc fit::add_equation {rows_name rhs_name coefficients value weight} {
    upvar 1 $rows_name rows $rhs_name rhs
    lappend rows [lmap c $coefficients {expr {[lindex $c 0] * $weight}}]
    lappend rows [lmap c $coefficients {expr {[lindex $c 1] * $weight}}]
    lappend rhs [expr {[lindex $value 0] * $weight}] [expr {[lindex $value 1] * $weight}]
}

# AC DATA

# Complex node voltages from a table that holds NAME_re and NAME_im columns.
proc fit::read_response {path names} {
    set columns {frequency}
    foreach name $names {
        lappend columns ${name}_re ${name}_im
    }
    set table [measure::read_table $path $columns]
    set frequency [dict get $table frequency]
    measure::check_increasing "frequency in $path" $frequency
    if {[lindex $frequency 0] <= 0} {
        error "$path: frequency must be positive"
    }
    set response [dict create frequency $frequency]
    foreach name $names {
        dict set response $name [lmap re [dict get $table ${name}_re] im [dict get $table ${name}_im] {list $re $im}]
    }
    return $response
}

# Sample indices with frequency up to the band's top.
proc fit::band {frequency top} {
    set indices {}
    for {set i 0} {$i < [llength $frequency]} {incr i} {
        if {[lindex $frequency $i] <= $top} {
            lappend indices $i
        }
    }
    if {[llength $indices] < 5} {
        error "[llength $indices] points up to [format %.4g $top] Hz, at least 5 needed for a fit"
    }
    return $indices
}

proc fit::same_frequencies {args} {
    set first [dict get [lindex $args 0] frequency]
    foreach response [lrange $args 1 end] {
        set other [dict get $response frequency]
        if {[llength $other] != [llength $first]} {
            error "responses differ in their frequency points"
        }
        foreach a $first b $other {
            if {abs($a - $b) > 1e-9 * abs($a)} {
                error "responses differ in their frequency points"
            }
        }
    }
}

# FOLLOWER AND LINE
# The input run drives the follower's gate, the line run puts a test current
# into the line. With the gate's input vi, the line vl and x vx, the line
# and x nodes obey
#   -gin vi + g1 vl + s cgs (vl - vi) + s cxl (vl - vx) + gm2 vx + (gl + s cl) vl = itest
#    gin vi - g1 vl + s cxl (vx - vl) + Yx vx = 0
# The ratio g1/gin follows from Yx being the same in both runs, and the
# line equation is then linear in gin, cgs, cxl, gm2, gl and cl. cxl is M2's
# gate-to-drain capacitance with the wiring between x and the line; left
# out, it pulls cgs below zero once x and the line couple by a few fF.

proc fit::follower {input line top} {
    variable pi
    same_frequencies $input $line
    set frequency [dict get $input frequency]
    set indices [band $frequency $top]

    set sum 0.0
    foreach i $indices {
        set vi1 [lindex [dict get $input in] $i]
        set vl1 [lindex [dict get $input line] $i]
        set vx1 [lindex [dict get $input x] $i]
        set vi2 [lindex [dict get $line in] $i]
        set vl2 [lindex [dict get $line line] $i]
        set vx2 [lindex [dict get $line x] $i]
        set ratio [cdiv [csub [cdiv $vi1 $vx1] [cdiv $vi2 $vx2]] [csub [cdiv $vl1 $vx1] [cdiv $vl2 $vx2]]]
        set sum [expr {$sum + [lindex $ratio 0]}]
    }
    set ratio [expr {$sum / [llength $indices]}]
    if {$ratio <= 0} {
        error "g1/gin is [format %.4g $ratio], the follower does not follow"
    }

    set rows {}
    set rhs {}
    foreach response [list $input $line] itest {0.0 1.0} {
        foreach i $indices {
            set omega [expr {2.0 * $pi * [lindex $frequency $i]}]
            set vi [lindex [dict get $response in] $i]
            set vl [lindex [dict get $response line] $i]
            set vx [lindex [dict get $response x] $i]
            set coefficients [list \
                [csub [cscale $vl $ratio] $vi] \
                [jw $omega [csub $vl $vi]] \
                [jw $omega [csub $vl $vx]] \
                $vx \
                $vl \
                [jw $omega $vl]]
            set weight [expr {1.0 / [tcl::mathfunc::max {*}[lmap c $coefficients {cabs $c}]]}]
            add_equation rows rhs $coefficients [list $itest 0.0] $weight
        }
    }
    lassign [least_squares $rows $rhs] gin cgs cxl gm2 gl cl
    foreach name {gin gm2} value [list $gin $gm2] {
        if {$value <= 0} {
            error "$name fitted as [format %.4g $value], not a transconductance"
        }
    }
    return [dict create gin $gin g1 [expr {$ratio * $gin}] cgs $cgs cxl $cxl gm2 $gm2 gl $gl cl $cl]
}

# X NODE
# Yx = gx + s cx + s cc / (1 + s rz cc), seen from M1's drain current in
# both runs. gx is set by the output resistance at the lowest frequency,
# which the fit would leave to a rounding error, the time constant rz cc by
# a search, and cx and cc by least squares at each time constant.

proc fit::x_admittance {input line parameters index} {
    variable pi
    dict with parameters {}
    set omega [expr {2.0 * $pi * [lindex [dict get $input frequency] $index]}]
    set cxl [expr {[dict exists $parameters cxl] ? [dict get $parameters cxl] : 0.0}]
    set list {}
    foreach response [list $input $line] {
        set vi [lindex [dict get $response in] $index]
        set vl [lindex [dict get $response line] $index]
        set vx [lindex [dict get $response x] $index]
        set current [csub [cscale $vl $g1] [cscale $vi $gin]]
        set current [csub $current [jw $omega [cscale [csub $vx $vl] $cxl]]]
        lappend list [cdiv $current $vx]
    }
    return $list
}

proc fit::x_node {input line parameters top} {
    set frequency [dict get $input frequency]
    set indices [band $frequency $top]
    dict with parameters {}

    # gx from the output resistance at the first point
    set rout [cabs [lindex [dict get $line line] 0]]
    set loop [expr {1.0 / $rout - $g1 - $gl}]
    if {$loop <= 0} {
        error "output resistance [format %.4g $rout] ohm leaves no loop gain to fit"
    }
    set gx [expr {$gm2 * $g1 / $loop}]

    set admittances {}
    foreach i $indices {
        lappend admittances {*}[lmap y [x_admittance $input $line $parameters $i] {list [lindex $frequency $i] $y}]
    }

    # Grid over five decades around the band, then a golden-section search
    # between the best point's neighbours.
    set lowest [expr {-log10([lindex $frequency [lindex $indices end]]) - 2.0}]
    set step [expr {(log10([lindex $frequency [lindex $indices end]] / [lindex $frequency [lindex $indices 0]]) + 3.0) / 240.0}]
    set best {}
    for {set k 0} {$k <= 240} {incr k} {
        set trial [lead_fit $admittances $gx [expr {$lowest + $k * $step}]]
        if {$trial ne "" && ($best eq "" || [lindex $trial 0] < [lindex $best 0])} {
            set best $trial
            set best_k $k
        }
    }
    if {$best eq ""} {
        error "no time constant gives x a positive capacitance and Rz-Cc network"
    }
    if {$best_k == 0 || $best_k == 240} {
        error "the Rz-Cc network's time constant lies at the edge of the search, [format %.4g [expr {10.0 ** [lindex $best 1]}]] s"
    }
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$lowest + ($best_k - 1) * $step}]
    set b [expr {$lowest + ($best_k + 1) * $step}]
    for {set n 0} {$n < 40} {incr n} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        set fc [lead_fit $admittances $gx $c]
        set fd [lead_fit $admittances $gx $d]
        if {$fc eq "" || $fd eq ""} {
            break
        }
        if {[lindex $fc 0] < [lindex $fd 0]} {
            set b $d
        } else {
            set a $c
        }
        if {[lindex $fc 0] < [lindex $best 0]} { set best $fc }
        if {[lindex $fd 0] < [lindex $best 0]} { set best $fd }
    }
    lassign $best residual log_tau cx cc
    return [dict create gx $gx cx $cx cc $cc rz [expr {10.0 ** $log_tau / $cc}]]
}

# Least squares for cx and cc at one time constant, given as its log10.
# Returns {residual log_tau cx cc}, or nothing when either comes out negative.
proc fit::lead_fit {admittances gx log_tau} {
    variable pi
    set tau [expr {10.0 ** $log_tau}]
    set rows {}
    set rhs {}
    foreach pair $admittances {
        lassign $pair f y
        set omega [expr {2.0 * $pi * $f}]
        set branch [cdiv [list 0.0 $omega] [list 1.0 [expr {$omega * $tau}]]]
        add_equation rows rhs [list [list 0.0 $omega] $branch] [csub $y [list $gx 0.0]] [expr {1.0 / [cabs $y]}]
    }
    lassign [least_squares $rows $rhs] cx cc
    if {$cx < 0 || $cc <= 0} {
        return ""
    }
    set residual 0.0
    foreach row $rows value $rhs {
        set residual [expr {$residual + ([lindex $row 0] * $cx + [lindex $row 1] * $cc - $value) ** 2}]
    }
    return [list $residual $log_tau $cx $cc]
}

# INPUT NETWORK AND LOAD

# Admittance g + s c of a one-port from its voltage per unit current,
# less a known current drawn through cgs towards the line.
proc fit::shunt {response node top {cgs 0.0}} {
    variable pi
    set frequency [dict get $response frequency]
    set rows {}
    set rhs {}
    foreach i [band $frequency $top] {
        set omega [expr {2.0 * $pi * [lindex $frequency $i]}]
        set v [lindex [dict get $response $node] $i]
        set gate [jw $omega [cscale [csub $v [lindex [dict get $response line] $i]] $cgs]]
        set y [cdiv [csub {1.0 0.0} $gate] $v]
        set weight [expr {1.0 / [cabs $y]}]
        add_equation rows rhs [list {1.0 0.0} [list 0.0 $omega]] $y $weight
    }
    lassign [least_squares $rows $rhs] g c
    return [dict create g $g c $c]
}

# Admittance of the load alone from its current at 1 V.
proc fit::load {path top} {
    variable pi
    set response [read_response $path copy]
    set frequency [dict get $response frequency]
    set rows {}
    set rhs {}
    foreach i [band $frequency $top] {
        set omega [expr {2.0 * $pi * [lindex $frequency $i]}]
        # the source's current flows out of the load
        set y [cscale [lindex [dict get $response copy] $i] -1.0]
        set weight [expr {1.0 / [cabs $y]}]
        add_equation rows rhs [list {1.0 0.0} [list 0.0 $omega]] $y $weight
    }
    lassign [least_squares $rows $rhs] g c
    return [dict create g $g c $c]
}

# DC LIMITS
# Current at which the line has moved by the given amount from its value
# at zero current, interpolated. The sweep must start at zero.
proc fit::limit {path move} {
    set table [measure::read_table $path {i-sweep line}]
    set current [lmap value [dict get $table i-sweep] {expr {abs($value)}}]
    set line [dict get $table line]
    if {[lindex $current 0] != 0.0} {
        error "$path: the sweep does not start at zero current"
    }
    set rest [lindex $line 0]
    for {set i 1} {$i < [llength $line]} {incr i} {
        set now [expr {abs([lindex $line $i] - $rest)}]
        if {$now >= $move} {
            set before [expr {abs([lindex $line $i-1] - $rest)}]
            set fraction [expr {($move - $before) / ($now - $before)}]
            set i0 [lindex $current $i-1]
            return [expr {$i0 + $fraction * ([lindex $current $i] - $i0)}]
        }
    }
    error "$path: the line moves less than [format %.3g [expr {$move * 1e3}]] mV over the sweep"
}

# OPERATING POINT
# Lines of "name value" written by the core's deck.
proc fit::read_point {path names} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set point [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: not a name and a number: $line"
        }
        dict set point {*}$line
    }
    foreach name $names {
        if {![dict exists $point $name]} {
            error "$path: no value of $name"
        }
    }
    return $point
}

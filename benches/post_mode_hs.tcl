source [file join [file dirname [info script]] measure.tcl]

# hs edges each case's deck drives, after the supply has risen
set sequences {
    hs       {rise fall}
    hs_pulse {rise fall rise fall}
}
set outputs {iout1 iout2 iout3 iout4}

proc microseconds {seconds} {
    return [format %.6g [expr {$seconds * 1e6}]]
}

# A settled value is the mean over the 2 us before an edge starts. When the
# previous edge is less than 4 us earlier, the window is the later half of
# the time since that edge instead, because the 2 us before the fall of a
# 2 us pulse still hold the line's step after its rise.
proc settled_window {since stop} {
    return [list [expr {max($stop - 2e-6, 0.5 * ($since + $stop))}] $stop]
}

measure::main {
    lassign [measure::case_path mode_ [dict keys $sequences] $argv] case path
    set table [measure::read_table $path {time hs vdd idd iout1 iout2 iout3 iout4 line} 10]
    set time [dict get $table time]
    set line [dict get $table line]
    set signals [list {*}$outputs line]

    # HS EDGES

    set edges [measure::edge_sequence hs $time [dict get $table hs] [dict get $table vdd] \
        [dict get $sequences $case]]

    # SETTLED VALUES

    # One window before each edge and one at the end of the record
    set first_edge [lindex $edges 0]
    set stop [lindex $time [dict get $first_edge start]]
    if {$stop - 2e-6 < [lindex $time 0]} {
        error "less than 2 us of record before the first hs edge at\
            [microseconds [dict get $first_edge time]] us"
    }
    set windows [list [list [expr {$stop - 2e-6}] $stop]]
    set places [list "before the hs edge at [microseconds [dict get $first_edge time]] us"]
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lappend windows [settled_window [dict get $edge time] [lindex $time [dict get $next start]]]
        lappend places "before the hs edge at [microseconds [dict get $next time]] us"
    }

    set end [lindex $time end]
    set last_edge [lindex $edges end]
    if {$end - 2e-6 <= [dict get $last_edge time]} {
        error "record ends less than 2 us after the last hs edge at\
            [microseconds [dict get $last_edge time]] us"
    }
    lappend windows [list [expr {$end - 2e-6}] $end]
    lappend places "over the last 2 us of the record"

    set settled [lmap window $windows {measure::window_means $time $table $signals {*}$window}]

    # RUNNING REFERENCE AND OUTPUTS

    set iref [expr {[lindex $settled end 0] * 1e6}]
    set problem [measure::reference_problem $iref]
    if {$problem ne ""} {
        error "no mode figure: $problem"
    }

    # A change in percent needs every output above zero in every window.
    foreach means $settled place $places {
        foreach name $outputs value [lrange $means 0 3] {
            if {$value <= 0} {
                error "no mode figure: $name is [format %.4g [expr {$value * 1e6}]] uA $place, not positive"
            }
        }
    }

    # SETTLING AND PEAKS AFTER EACH EDGE

    # Each edge is searched from its first sample past the crossing to where
    # the next edge starts, the last one to the end of the record. Peaks are
    # taken from the values before the edge and are never negative.
    set last_sample [expr {[llength $time] - 1}]
    set settle {}
    set line_peak {}
    set out_peak {}
    foreach edge $edges next [lrange $edges 1 end] \
            before [lrange $settled 0 end-1] after [lrange $settled 1 end] {
        set first [dict get $edge after]
        set last [expr {$next eq "" ? $last_sample : [dict get $next start]}]

        set signal [list line $line [lindex $after end] 1e-3]
        lappend settle [dict get [measure::wake $time [list $signal] [dict get $edge time] $first $last] settle]
        lappend line_peak [expr {1000.0 * [measure::deviation $line [lindex $before end] $first $last]}]

        set worst 0.0
        foreach name $outputs reference [lrange $before 0 3] {
            set change [measure::deviation [dict get $table $name] $reference $first $last]
            set worst [expr {max($worst, 100.0 * $change / $reference)}]
        }
        lappend out_peak $worst
    }

    # LEVEL WITH HS HIGH

    if {$case eq "hs"} {
        set line_step [expr {1000.0 * ([lindex $settled 1 end] - [lindex $settled 0 end])}]
    }

    # FIGURES

    measure::emit iref_ua $iref
    set order 0
    foreach value $settle peak $line_peak change $out_peak {
        incr order
        measure::emit settle_${order}_us [expr {$value * 1e6}]
        measure::emit line_peak_${order}_mv $peak
        measure::emit out_peak_${order}_pct $change
    }
    measure::emit settle_us [expr {[measure::max $settle] * 1e6}]
    measure::emit line_peak_mv [measure::max $line_peak]
    measure::emit out_peak_pct [measure::max $out_peak]
    if {$case eq "hs"} {
        measure::emit line_step_mv $line_step
    }
}

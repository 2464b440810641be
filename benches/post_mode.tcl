source [file join [file dirname [info script]] measure.tcl]

# pd edges each case's deck drives, after the supply has risen
set sequences {
    glitch {rise fall rise fall}
    spike  {rise fall rise fall}
    slow   {rise fall}
    ramp   {fall}
    long   {rise fall}
}

# The case and its data file: as arguments, or the one mode_CASE.dat that
# the bench wrote into SIGNOFF_DIR.
proc mode_case {arguments} {
    if {[llength $arguments] == 2} {
        lassign $arguments case path
        if {![dict exists $::sequences $case]} {
            error "unknown case $case; expected one of: [join [dict keys $::sequences] {, }]"
        }
        return $arguments
    }
    if {[llength $arguments] != 0} {
        error "usage: tclsh benches/post_mode.tcl ?CASE FILE?"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "no data file given and SIGNOFF_DIR is not set"
    }
    set found {}
    foreach case [dict keys $::sequences] {
        set path [file join $::env(SIGNOFF_DIR) mode_$case.dat]
        if {[file exists $path]} {
            lappend found $case $path
        }
    }
    if {[llength $found] != 2} {
        set names [lmap {case path} $found {file tail $path}]
        error "expected one mode data file in $::env(SIGNOFF_DIR), found\
            [expr {$names eq "" ? "none" : [join $names {, }]}]"
    }
    return $found
}

measure::main {
    lassign [mode_case $argv] case path
    set table [measure::read_table $path {time pd vdd idd iout1 iout2 iout3 iout4 line sense} 10]
    set time [dict get $table time]
    set signals {iout1 iout2 iout3 iout4 line}
    set last_sample [expr {[llength $time] - 1}]

    # POWER-DOWN EDGES

    set edges [measure::pd_edges $time [dict get $table pd] [dict get $table vdd] [dict get $sequences $case]]
    set releases [lsearch -all -exact [dict get $sequences $case] fall]

    # RUNNING VALUES

    set final_end [lindex $time end]
    set final_start [expr {$final_end - 2e-6}]
    if {$final_start <= [dict get [lindex $edges end] time]} {
        error "record ends less than 2 us after the last pd edge, no running values"
    }
    set running [measure::window_means $time $table $signals $final_start $final_end]
    set recovery_signals [measure::banded $table $signals $running]
    set iref [expr {[lindex $running 0] * 1e6}]
    set problem [measure::reference_problem $iref]
    if {$problem ne ""} {
        error "no mode figure: $problem"
    }

    # An overshoot in percent needs a running output above zero.
    foreach signal $recovery_signals {
        lassign $signal name values value
        if {$name ne "line" && $value <= 0} {
            error "no mode figure: running $name is [format %.4g [expr {$value * 1e6}]] uA, not positive"
        }
    }

    # RUNNING BEFORE THE FIRST EDGE

    # A circuit that runs from power-on must come back to the values it had
    # before pd first moved. The window ends where that edge starts.
    set first [lindex $edges 0]
    if {[dict get $first direction] eq "rise"} {
        set before_end [lindex $time [dict get $first start]]
        set before_start [expr {$before_end - 2e-6}]
        if {$before_start < [lindex $time 0]} {
            error "less than 2 us before the first pd edge, no running values to come back to"
        }
        set before [measure::window_means $time $table $signals $before_start $before_end]
        foreach signal $recovery_signals value $before {
            lassign $signal name values target band
            if {abs($value - $target) > $band} {
                error "$name did not come back to its running values: [format %.6g $value]\
                    over the 2 us before the first pd edge, [format %.6g $target] over the last 2 us"
            }
        }
    }

    # RECOVERY AND OVERSHOOT AFTER EACH RELEASE

    # Each search ends at the sample before the one where the next edge
    # starts, the last one at the end of the record, and the last recovery
    # must be over before the window that gave the running values. On the
    # 0.2 ns edges of the spike bench that sample already lies inside the
    # edge, where the charge it kicks through lifts the outputs 1 % at tt.
    # Overshoot is never negative, as the sign-off tool refuses a negative
    # figure against a maximum.
    set recoveries {}
    set windows {}
    foreach index $releases {
        set edge [lindex $edges $index]
        set next [lindex $edges $index+1]
        set first [dict get $edge after]
        set stop [expr {$next eq "" ? $last_sample : [dict get $next start] - 1}]
        set recovery [measure::wake $time $recovery_signals [dict get $edge time] $first $stop]
        lappend recoveries [dict get $recovery settle]
        lappend windows [list $first $stop]
    }
    lassign [measure::worst_excess $recovery_signals $windows] peak_pct line_peak_mv
    set settled [expr {[dict get [lindex $edges end] time] + [lindex $recoveries end]}]
    if {$settled > $final_start} {
        error "last release settles at [format %.6g [expr {$settled * 1e6}]] us, inside the last\
            2 us of the record that give the running values"
    }

    # OFF CURRENT

    if {$case eq "long"} {
        set power_down [lindex $edges 0]
        set off_end [lindex $time [dict get [lindex $edges 1] start]]
        set off_start [expr {$off_end - 5e-6}]
        if {$off_start < [dict get $power_down time]} {
            error "less than 5 us of power-down before the release, no off current"
        }
        set idd_off [measure::off_current_na $time [dict get $table idd] $off_start $off_end]
    }

    # FIGURES

    measure::emit iref_ua $iref
    set order 0
    foreach value $recoveries {
        measure::emit recover_[incr order]_us [expr {$value * 1e6}]
    }
    if {$case eq "long"} {
        measure::emit idd_off_na $idd_off
    }
    measure::emit peak_pct $peak_pct
    measure::emit line_peak_mv $line_peak_mv
}

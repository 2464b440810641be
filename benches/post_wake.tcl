source [file join [file dirname [info script]] measure.tcl]

# Why the circuit gives no wake figure, or empty when it has a running
# reference, every signal returns at the end and settles after each release.
# Each signal is a list {name values running band}.
proc wake_failure {time iref signals final windows} {
    set problem [measure::reference_problem $iref]
    if {$problem ne ""} {
        return $problem
    }

    # An overshoot in percent needs a running output above zero.
    foreach signal $signals {
        lassign $signal name values running
        if {$name ne "line" && $running <= 0} {
            return "running $name is [format %.4g [expr {$running * 1e6}]] uA, not positive"
        }
    }

    foreach signal $signals value $final {
        lassign $signal name values running band
        if {abs($value - $running) > $band} {
            return "$name did not return to its running values:\
                [format %.6g $value] over the last 2 us, [format %.6g $running] running"
        }
    }

    foreach window $windows {
        lassign $window edge first last
        set reason [measure::unsettled $time $signals $edge $last]
        if {$reason ne ""} {
            return $reason
        }
    }
    return ""
}

measure::main {
    set path [measure::data_path wake $argv]
    set table [measure::read_table $path {time pd vdd idd iout1 iout2 iout3 iout4 line sense} 10]
    set time [dict get $table time]
    set signals {iout1 iout2 iout3 iout4 line}

    # POWER-DOWN EDGES

    set edges [measure::pd_edges $time [dict get $table pd] [dict get $table vdd] {fall rise fall rise fall}]
    lassign $edges first_release power_down release glitch glitch_end

    # WINDOWS

    # Windows end where the next pd edge starts, ahead of its crossing, so
    # that charge kicked through by the edge is not read as unsettled.
    set running_end [lindex $time [dict get $power_down start]]
    set running_start [expr {$running_end - 2e-6}]
    if {$running_start < [dict get $first_release time]} {
        error "less than 2 us between the first release and the power-down, no running values"
    }

    set final_end [lindex $time end]
    set final_start [expr {$final_end - 2e-6}]
    if {$final_start < [dict get $glitch_end time]} {
        error "record ends less than 2 us after the glitch"
    }

    set off_end [lindex $time [dict get $release start]]
    set off_start [expr {$off_end - 5e-6}]
    if {$off_start < [dict get $power_down time]} {
        error "less than 5 us of power-down before the release, no off current"
    }

    # Each release is searched from its first sample past the crossing to
    # where the next edge starts, the last one to the end of the record.
    set windows {}
    foreach {edge next} [list $first_release $power_down $release $glitch $glitch_end {}] {
        set first [dict get $edge after]
        set last [expr {$next eq "" ? [llength $time] - 1 : [dict get $next start]}]
        if {$last <= $first} {
            error "no search window after the release at\
                [format %.6g [expr {[dict get $edge time] * 1e6}]] us: the next pd edge starts at once"
        }
        lappend windows [list [dict get $edge time] $first $last]
    }

    # OFF CURRENT

    set idd_off [measure::off_current_na $time [dict get $table idd] $off_start $off_end]

    # START-UP AT A STEADY SUPPLY

    set sense [lrange [dict get $table sense] [dict get $release after] [dict get $glitch after]-1]
    set sense_peak [measure::max $sense]

    # RUNNING VALUES

    set running [measure::window_means $time $table $signals $running_start $running_end]
    set iref [expr {[lindex $running 0] * 1e6}]
    set wake_signals [measure::banded $table $signals $running]
    set final [measure::window_means $time $table $signals $final_start $final_end]
    set failure [wake_failure $time $iref $wake_signals $final $windows]

    # WAKE TIMES AND OVERSHOOT

    # Overshoot is read in each release's search window. It is never
    # negative, as the sign-off tool refuses a negative figure against a
    # maximum.
    if {$failure eq ""} {
        set settle {}
        foreach window $windows {
            lassign $window edge first last
            lappend settle [dict get [measure::wake $time $wake_signals $edge $first $last] settle]
        }
        lassign [measure::worst_excess $wake_signals [lmap window $windows {lrange $window 1 2}]] \
            peak_pct line_peak_mv
    }

    # FIGURES

    # Withheld figures are named one by one, in the form the run checks read.
    measure::emit iref_ua $iref
    if {$failure ne ""} {
        foreach name {wake_first_us wake_us glitch_us} {
            puts "$name not printed: $failure"
        }
    } else {
        foreach name {wake_first_us wake_us glitch_us} value $settle {
            measure::emit $name [expr {$value * 1e6}]
        }
    }
    measure::emit idd_off_na $idd_off
    measure::emit wake_sense_peak_v $sense_peak
    if {$failure ne ""} {
        foreach name {wake_peak_pct wake_line_peak_mv} {
            puts "$name not printed: $failure"
        }
    } else {
        measure::emit wake_peak_pct $peak_pct
        measure::emit wake_line_peak_mv $line_peak_mv
    }
}

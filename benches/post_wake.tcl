source [file join [file dirname [info script]] measure.tcl]

proc window_means {time table names start stop} {
    lmap name $names {
        measure::mean_between $time [dict get $table $name] $start $stop
    }
}

measure::main {
    set path [measure::data_path wake $argv]
    set table [measure::read_table $path {time pd vdd idd iout1 iout2 iout3 iout4 line sense} 10]
    set time [dict get $table time]
    set signals {iout1 iout2 iout3 iout4 line}

    # POWER-DOWN EDGES

    set edges [measure::logic_edges $time [dict get $table pd] [dict get $table vdd]]
    set directions [lmap edge $edges {dict get $edge direction}]
    if {$directions ne {fall rise fall rise fall}} {
        set found [lmap edge $edges {
            format "%s at %.6g us" [dict get $edge direction] [expr {[dict get $edge time] * 1e6}]
        }]
        error "pd edges in the record to [format %.6g [expr {[lindex $time end] * 1e6}]] us:\
            [expr {$found eq "" ? "none" : [join $found ", "]}]; expected fall, rise, fall, rise, fall"
    }
    lassign $edges first_release power_down release glitch glitch_end

    # RUNNING VALUES

    # Windows end where the next pd edge starts, ahead of its crossing, so
    # that charge kicked through by the edge is not read as unsettled.
    set running_end [lindex $time [dict get $power_down start]]
    set running_start [expr {$running_end - 2e-6}]
    if {$running_start < [dict get $first_release time]} {
        error "less than 2 us between the first release and the power-down, no running values"
    }
    set running [window_means $time $table $signals $running_start $running_end]
    set bands [lmap name $signals value $running {
        expr {$name eq "line" ? 1e-3 : 0.01 * abs($value)}
    }]

    # Compare in uA with a little slack so 0.5 and 2 themselves are inside.
    set iref [expr {[lindex $running 0] * 1e6}]
    if {$iref < 0.5 * (1 - 1e-9) || $iref > 2.0 * (1 + 1e-9)} {
        error "no wake figure: running iout1 is [format %.4g $iref] uA, outside 0.5-2 uA"
    }

    # RETURN AT THE END

    set final_end [lindex $time end]
    set final_start [expr {$final_end - 2e-6}]
    if {$final_start < [dict get $glitch_end time]} {
        error "record ends less than 2 us after the glitch"
    }
    set final [window_means $time $table $signals $final_start $final_end]
    foreach name $signals value $final target $running band $bands {
        if {abs($value - $target) > $band} {
            error "$name did not return to its running values:\
                [format %.6g $value] over the last 2 us, [format %.6g $target] running"
        }
    }

    # WAKE TIMES

    set wake_signals [lmap name $signals value $running band $bands {
        list $name [dict get $table $name] $value $band
    }]
    set settle {}
    foreach {edge next} [list $first_release $power_down $release $glitch $glitch_end {}] {
        set last [expr {$next eq "" ? [llength $time] - 1 : [dict get $next start]}]
        set wake [measure::wake $time $wake_signals [dict get $edge time] [dict get $edge after] $last]
        lappend settle [dict get $wake settle]
    }

    # OFF CURRENT

    set off_end [lindex $time [dict get $release start]]
    set off_start [expr {$off_end - 5e-6}]
    if {$off_start < [dict get $power_down time]} {
        error "less than 5 us of power-down before the release, no off current"
    }
    set idd_off [expr {[measure::mean_between $time [dict get $table idd] $off_start $off_end] * 1e9}]
    if {$idd_off < 0} {
        error "mean supply current while powered down is [format %.4g $idd_off] nA,\
            negative: idd has the wrong sign"
    }

    # START-UP AT A STEADY SUPPLY

    set sense [lrange [dict get $table sense] [dict get $release after] [dict get $glitch after]-1]
    set sense_peak [measure::max $sense]

    # FIGURES

    measure::emit iref_ua $iref
    foreach name {wake_first_us wake_us glitch_us} value $settle {
        measure::emit $name [expr {$value * 1e6}]
    }
    measure::emit idd_off_na $idd_off
    measure::emit wake_sense_peak_v $sense_peak
}

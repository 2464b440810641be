source [file join [file dirname [info script]] case_files.tcl]
cases::from [info script]

set columns {time pd vdd idd iout1 iout2 iout3 iout4 line sense}
set signals {iout1 iout2 iout3 iout4 line}

# RECORD MODEL

# The supply ramps to 1.2 V over 10 us and pd follows it. pd edges start
# at the times given in ns, as in the bench: released at 15 us, powered
# down at 45 us, released at 65 us, a glitch from 95 to 95.2 us, the
# record ending at 125 us. Each edge takes 1 ns and is sampled at its
# start and end only, so its crossing lies 0.5 ns after its start.
set standard_edges {15000 fall 45000 rise 65000 fall 95000 rise 95200 fall}

proc supply {ns} {
    return [expr {$ns >= 10000 ? 1.2 : 1.2 * $ns / 10000.0}]
}

proc pd_level {ns edges} {
    set high 1
    foreach {start direction} [lsort -integer -stride 2 -index 0 $edges] {
        if {$ns > $start} {
            set high [expr {$direction eq "rise"}]
        }
    }
    return [expr {$high ? [supply $ns] : 0.0}]
}

# Which release of the standard sequence the circuit runs after, counted
# from 0, and the edge's start in ns; -1 while it is off.
proc phase {ns} {
    set release -1
    set running 0
    set edge 0
    foreach {start direction} $::standard_edges {
        if {$ns > $start} {
            set running [expr {$direction eq "fall"}]
            if {$running} {
                incr release
                set edge $start
            }
        }
    }
    return [expr {$running ? [list $release $edge] : [list -1 0]}]
}

# After each release every signal recovers exponentially from its start
# to its running value, with its time constant from that release's list.
# Starts are multiples of the running value: 0 from below, 2 from above
# with the same settling, and between 1 and 2 a smaller overshoot. A drift
# scales a running value after the glitch.
proc signal_values {ns case} {
    lassign [phase $ns] release edge
    if {$release < 0} {
        return [lrepeat [llength $::signals] 0.0]
    }
    set since [expr {($ns - $edge - 0.5) * 1e-3}]
    set values {}
    foreach name $::signals tau [lindex [dict get $case taus] $release] \
            start [lindex [dict get $case starts] $release] {
        set target [dict get $case running $name]
        if {$release == 2 && [dict exists $case drift $name]} {
            set target [expr {$target * [dict get $case drift $name]}]
        }
        lappend values [expr {$target + ($start - 1.0) * $target * exp(-$since / $tau)}]
    }
    return $values
}

# sense rests at 3.7 mV while running and peaks 0.5 us after each release
# edge starts, at that release's height, in a triangle 0.3 us to a side.
proc sense_value {ns case} {
    lassign [phase $ns] release edge
    if {$release < 0} {
        return 0.0
    }
    set peak [lindex [dict get $case sense] $release]
    set distance [expr {abs($ns - $edge - 500) / 300.0}]
    return [expr {3.7e-3 + ($peak - 3.7e-3) * max(0.0, 1.0 - $distance)}]
}

# Samples every 1 us, at both ends of every pd edge, every 50 ns for
# 3.5 us after each release and once during the glitch.
proc sample_times {edges} {
    set times {}
    for {set ns 0} {$ns <= 125000} {incr ns 1000} {
        lappend times $ns
    }
    foreach {start direction} [concat $::standard_edges $edges] {
        lappend times $start [expr {$start + 1}]
        if {$direction eq "fall"} {
            for {set step 50} {$step <= 3500} {incr step 50} {
                lappend times [expr {$start + $step}]
            }
        }
    }
    lappend times 95100
    return [lsort -integer -unique $times]
}

proc record {case} {
    lassign [dict get $case idd] idd_running idd_off
    set edges [dict get $case edges]
    set rows {}
    foreach ns [sample_times $edges] {
        if {$ns > [dict get $case end]} {
            break
        }
        set idd [expr {[lindex [phase $ns] 0] < 0 ? $idd_off : $idd_running}]
        lappend rows [list [expr {$ns * 1e-9}] [pd_level $ns $edges] [supply $ns] $idd \
            {*}[signal_values $ns $case] [sense_value $ns $case]]
    }
    return $rows
}

proc wake_case {name base args} {
    cases::write $name $::columns [record [dict merge $base $args]]
}

# KNOWN ANSWERS

# Time constants in us and starts, in the order iout1 iout2 iout3 iout4
# line. The line is last to settle after both releases and iout2 after the
# glitch, iout2 always later than iout3. The highest output is iout4 after
# the first release, the highest line after the glitch.
set line_last [dict create \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.3} \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.2 0.1 0.35} {0.05 0.25 0.1 0.05 0.15}} \
    starts {{1.3 0 0 2 0} {0 0 0 1.5 0} {0 0 1.6 1.2 1.1}} \
    idd {17.4e-6 50e-9} \
    sense {0.55 0.45 0.6} \
    edges $standard_edges \
    end 125000]
wake_case wake_line_last.dat $line_last

# An output is last after each release: iout3 (later than iout2), iout4,
# then iout1 from above. The highest output is iout1 after the glitch, the
# highest line after the release that ends the power-down.
wake_case wake_output_last.dat $line_last \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.35} \
    taus {{0.2 0.25 0.45 0.3 0.2} {0.15 0.2 0.1 0.3 0.1} {0.25 0.1 0.05 0.1 0.05}} \
    starts {{0 1.5 0 1.4 1.05} {0 1.3 0 0 1.2} {2 0 1.7 1.2 1.1}}

# Every signal comes up from below and never passes its running value.
wake_case wake_from_below.dat $line_last starts [lrepeat 3 {0 0 0 0 0}]

# FAILURES OF THE CIRCUIT

wake_case wake_supply_reversed.dat $line_last idd {-17.4e-6 -50e-9}
wake_case wake_dead.dat $line_last \
    running {iout1 2e-12 iout2 1e-12 iout3 2e-12 iout4 1e-12 line 1e-4}
wake_case wake_high_reference.dat $line_last \
    running {iout1 2.5e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.3}
wake_case wake_unsettled.dat $line_last \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 20.0 0.1 0.35} {0.05 0.25 0.1 0.05 0.15}}
wake_case wake_no_return.dat $line_last drift {iout2 0.95}
wake_case wake_dead_output.dat $line_last \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 0.0 iout4 1.4e-6 line 0.3}

# A dead reference read with idd of the wrong sign
wake_case wake_dead_supply_reversed.dat $line_last idd {-17.4e-6 -50e-9} \
    running {iout1 2e-12 iout2 1e-12 iout3 2e-12 iout4 1e-12 line 1e-4}

# WRONG pd SEQUENCES

wake_case wake_no_glitch.dat $line_last edges {15000 fall 45000 rise 65000 fall}
wake_case wake_extra_edge.dat $line_last edges [concat $standard_edges {30000 rise 30500 fall}]

# BAD FILES

set rows [record $line_last]
cases::write wake_missing_column.dat [lrange $columns 0 end-1] [lmap row $rows {lrange $row 0 end-1}]
cases::write wake_unsorted.dat $columns [lreplace $rows 40 41 [lindex $rows 41] [lindex $rows 40]]
wake_case wake_short.dat $line_last end 80000
cases::write wake_empty.dat {} {}

# A letter in the running iout1 of one row
cases::write wake_garbled.dat $columns $rows
cases::garble wake_garbled.dat 100 4 1.10000x0000e-06

source [file join [file dirname [info script]] case_files.tcl]
cases::from [info script]

set columns {time pd vdd idd iout1 iout2 iout3 iout4 line sense}
set signals {iout1 iout2 iout3 iout4 line}

# RECORD MODEL

# The supply ramps to 1.2 V over 10 us. pd is a fraction of the supply,
# given at corner times in ns and linear between them, so it crosses half
# the supply where the fraction crosses one half.
proc supply {ns} {
    return [expr {$ns >= 10000 ? 1.2 : 1.2 * $ns / 10000.0}]
}

proc pd_fraction {ns corners} {
    set fraction [lindex $corners 1]
    foreach {t0 f0} [lrange $corners 0 end-2] {t1 f1} [lrange $corners 2 end] {
        if {$ns >= $t0 && $ns <= $t1} {
            return [expr {$f0 + ($f1 - $f0) * ($ns - $t0) / double($t1 - $t0)}]
        }
        set fraction $f1
    }
    return $fraction
}

# Crossings of one half as {ns direction} pairs, in time order
proc crossings {corners} {
    set found {}
    foreach {t0 f0} [lrange $corners 0 end-2] {t1 f1} [lrange $corners 2 end] {
        if {($f0 - 0.5) * ($f1 - 0.5) < 0} {
            lappend found [expr {$t0 + (0.5 - $f0) / ($f1 - $f0) * ($t1 - $t0)}] \
                [expr {$f1 > $f0 ? "rise" : "fall"}]
        }
    }
    return $found
}

# State at ns: before (running before any edge), off, or on with the
# release counted from 0 and the time since its crossing in ns
proc phase {ns case} {
    set corners [dict get $case pd]
    set state [expr {[lindex $corners 1] < 0.5 ? "before" : "off"}]
    set release -1
    set since 0.0
    foreach {time direction} [crossings $corners] {
        if {$ns <= $time} {
            break
        }
        if {$direction eq "rise"} {
            set state off
        } else {
            set state on
            incr release
            set since [expr {$ns - $time}]
        }
    }
    return [list $state $release $since]
}

# Running values, each scaled by its drift factors from their times on
proc target {name ns case} {
    set value [dict get $case running $name]
    foreach {signal time factor} [dict get $case drift] {
        if {$signal eq $name && $ns > $time} {
            set value [expr {$value * $factor}]
        }
    }
    return $value
}

# After each release every signal recovers exponentially to its running
# value with its time constant in us from that release's list. It starts
# at a multiple of its running value from that release's list in starts,
# or else outputs start at zero and iout4 at twice its running value, from
# above. The line rings by a few mV from the time given in ring on. At the
# times given in kicks every signal reads 1.5 % high, as at the first
# sample inside a fast pd edge.
proc signal_values {ns case} {
    lassign [phase $ns $case] state release since
    set values {}
    foreach name $::signals index {0 1 2 3 4} {
        set value [target $name $ns $case]
        if {$state eq "off"} {
            set value 0.0
        } elseif {$state eq "on"} {
            set tau [lindex [dict get $case taus] $release $index]
            set multiple [expr {$name eq "iout4" ? 2.0 : 0.0}]
            if {[dict exists $case starts]} {
                set multiple [lindex [dict get $case starts] $release $index]
            }
            set start [expr {$multiple * $value}]
            set value [expr {$value + ($start - $value) * exp(-$since * 1e-3 / $tau)}]
        }
        if {$name eq "line" && [dict exists $case ring] && $ns > [dict get $case ring]} {
            set value [expr {$value + 5e-3 * cos(2.0 * acos(-1) * ($ns - [dict get $case end]) / 1000.0)}]
        }
        if {[dict exists $case kicks]} {
            foreach time [dict get $case kicks] {
                if {$ns == $time} {
                    set value [expr {1.015 * $value}]
                }
            }
        }
        lappend values $value
    }
    return $values
}

# idd spikes to 5 uA at each power-down and decays with 2 us to the off
# current, so that only the end of a power-down gives the off current.
proc supply_current {ns case} {
    lassign [dict get $case idd] running off
    lassign [phase $ns $case] state
    if {$state ne "off"} {
        return $running
    }
    set spike 0.0
    foreach {time direction} [crossings [dict get $case pd]] {
        if {$direction eq "rise" && $ns > $time} {
            set spike [expr {5e-6 * exp(-($ns - $time) / 2000.0)}]
        }
    }
    return [expr {$off + ($running < 0 ? -$spike : $spike)}]
}

# Samples on a grid, at every corner of pd and every 50 ns for 3.5 us
# after each release crossing
proc sample_times {case} {
    set times {}
    for {set ns 0} {$ns <= [dict get $case end]} {incr ns [dict get $case grid]} {
        lappend times $ns
    }
    foreach {ns fraction} [dict get $case pd] {
        lappend times $ns
    }
    foreach {time direction} [crossings [dict get $case pd]] {
        if {$direction eq "fall"} {
            for {set step 50} {$step <= 3500} {incr step 50} {
                lappend times [expr {$time + $step}]
            }
        }
    }
    return [lsort -real -unique [lmap ns $times {
        if {$ns > [dict get $case end]} continue
        set ns
    }]]
}

proc record {case} {
    set rows {}
    foreach ns [sample_times $case] {
        set level [supply $ns]
        lassign [phase $ns $case] state
        lappend rows [list [expr {$ns * 1e-9}] [expr {[pd_fraction $ns [dict get $case pd]] * $level}] \
            $level [supply_current $ns $case] {*}[signal_values $ns $case] \
            [expr {$state eq "off" ? 0.0 : 3.7e-3}]]
    }
    return $rows
}

proc mode_case {name base args} {
    cases::write $name $::columns [record [dict merge $base $args]]
}

# CASES AS THE DECKS DRIVE THEM

set running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.3}

set glitch [dict create \
    pd {0 0 40000 0 40001 1 40020 1 40021 0 80000 0 80001 1 82000 1 82001 0} \
    running $running drift {} idd {17.4e-6 50e-9} grid 1000 end 122000]

# Pulses of 2 ns at 40 us and 5 ns at 60 us with 0.2 ns edges. A rising
# edge is also sampled 20 ps in, as the simulator steps past a corner of
# the source, so that the edge starts at that sample.
set spike [dict create \
    pd {0 0 40000 0 40000.02 0.03 40000.2 1 40002.2 1 40002.4 0
        60000 0 60000.02 0.03 60000.2 1 60005.2 1 60005.4 0} \
    running $running drift {} idd {17.4e-6 50e-9} grid 1000 end 90000]

# The release edge is offset from the grid so that its crossing, at
# 74.6 us, lies between samples.
set slow [dict create \
    pd {0 0 40000 0 50000 1 69600 1 79600 0} \
    running $running drift {} idd {17.4e-6 50e-9} grid 1000 end 120000]

set ramp [dict create \
    pd {0 1 5000 1 5001 0} \
    running $running drift {} idd {17.4e-6 50e-9} grid 250 end 50000]

set long [dict create \
    pd {0 0 40000 0 40001 1 1040000 1 1040001 0} \
    running $running drift {} idd {17.4e-6 50e-9} grid 10000 end 1080000]

# KNOWN ANSWERS

# Time constants in us, in the order iout1 iout2 iout3 iout4 line. In the
# glitch cases the line is last after one release and an output after the
# other, in both orders.
mode_case mode_glitch_line_then_output.dat $glitch \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}
mode_case mode_glitch_output_then_line.dat $glitch \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.35} \
    taus {{0.2 0.25 0.3 0.45 0.2} {0.15 0.2 0.1 0.3 0.4}}

# Each release of a spike crosses 0.1 ns before the next sample, where
# each signal is at its highest. The highest output is iout2 after the first
# release and the highest line after the second; then the highest line
# after the first and iout4 after the second. iout4 is higher than iout2
# in amperes after the first release of the first case.
mode_case mode_spike_output_first.dat $spike \
    starts {{1.2 1.5 1.1 1.35 1.05} {1.1 1.3 1.25 1.2 1.15}} \
    taus {{0.2 0.3 0.25 0.15 0.35} {0.1 0.2 0.3 0.25 0.4}}
mode_case mode_spike_line_first.dat $spike \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.35} \
    starts {{1.25 1.1 1.3 1.2 1.12} {1.15 1.2 1.1 1.4 1.04}} \
    taus {{0.15 0.2 0.3 0.25 0.3} {0.2 0.25 0.15 0.35 0.2}}

# Every signal comes up from below and never passes its running value.
mode_case mode_spike_from_below.dat $spike \
    starts {{0 0 0 0 0} {0 0 0 0 0}} \
    taus {{0.2 0.3 0.25 0.15 0.35} {0.1 0.2 0.3 0.25 0.4}}

# The pulses are filtered: every signal is at its running value after
# each release.
mode_case mode_spike_filtered.dat $spike \
    starts {{1 1 1 1 1} {1 1 1 1 1}} \
    taus {{0.2 0.3 0.25 0.15 0.35} {0.1 0.2 0.3 0.25 0.4}}

# The first sample of each rising edge reads high, that of the second
# pulse at the end of the first release's search.
mode_case mode_spike_kicked.dat $spike \
    starts {{1.2 1.5 1.1 1.35 1.05} {1.1 1.3 1.25 1.2 1.15}} \
    taus {{0.2 0.3 0.25 0.15 0.35} {0.1 0.2 0.3 0.25 0.4}} \
    kicks {40000.02 60000.02}

# iout1, first in the list, is last.
mode_case mode_slow.dat $slow taus {{0.5 0.2 0.3 0.1 0.2}}

# iout2 just after the line
mode_case mode_ramp.dat $ramp taus {{0.2 0.4 0.1 0.2 0.3}}

mode_case mode_long.dat $long taus {{0.3 0.2 0.25 0.2 0.45}}

# FAILURES OF THE CIRCUIT

mode_case mode_glitch_dead.dat $glitch \
    running {iout1 2e-12 iout2 1e-12 iout3 2e-12 iout4 1e-12 line 1e-4} \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}
mode_case mode_glitch_high_reference.dat $glitch \
    running {iout1 2.5e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6 line 0.3} \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}

mode_case mode_glitch_dead_output.dat $glitch \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 0.0 iout4 1.4e-6 line 0.3} \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}

# iout3 still 13 % short when the second glitch starts
mode_case mode_glitch_unsettled.dat $glitch \
    taus {{0.2 0.4 20.0 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}

# iout2 comes back 5 % low after the second glitch
mode_case mode_glitch_no_return.dat $glitch \
    taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}} \
    drift {iout2 82000 0.95}

# The line rings by 5 mV from 30 us to the end.
mode_case mode_ramp_ringing.dat $ramp taus {{0.2 0.4 0.1 0.2 0.3}} ring 30000

# iout1 steps up 1.5 % 1.5 us before the end, inside the running window.
mode_case mode_ramp_late_step.dat $ramp taus {{0.2 0.4 0.1 0.2 0.3}} \
    drift {iout1 48500 1.015}

mode_case mode_long_supply_reversed.dat $long taus {{0.3 0.2 0.25 0.2 0.45}} \
    idd {-17.4e-6 -50e-9}

# WRONG pd SEQUENCES

mode_case mode_ramp_never_released.dat $ramp pd {0 1} taus {}
mode_case mode_glitch_one_glitch.dat $glitch \
    pd {0 0 80000 0 80001 1 82000 1 82001 0} \
    taus {{0.1 0.3 0.45 0.2 0.3}}
mode_case mode_long_short_power_down.dat $long \
    pd {0 0 40000 0 40001 1 44000 1 44001 0} \
    taus {{0.3 0.2 0.25 0.2 0.45}}

# BAD FILES

set rows [record [dict merge $glitch {taus {{0.2 0.4 0.25 0.15 0.5} {0.1 0.3 0.45 0.2 0.3}}}]]
cases::write mode_missing_column.dat [lreplace $columns 8 8] [lmap row $rows {lreplace $row 8 8}]
cases::write mode_empty.dat {} {}

# A letter in the running iout1 of one row
cases::write mode_garbled.dat $columns $rows
cases::garble mode_garbled.dat 20 4 1.10000x0000e-06

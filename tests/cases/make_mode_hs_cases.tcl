source [file join [file dirname [info script]] case_files.tcl]
cases::from [info script]

set columns {time hs vdd idd iout1 iout2 iout3 iout4 line}
set outputs {iout1 iout2 iout3 iout4}

# RECORD MODEL

# The supply ramps to 1.2 V over 10 us. hs is a fraction of the supply,
# given at corner times in ns and linear between them, so it crosses half
# the supply where the fraction crosses one half.
proc supply {ns} {
    return [expr {$ns >= 10000 ? 1.2 : 1.2 * $ns / 10000.0}]
}

proc hs_fraction {ns corners} {
    set fraction [lindex $corners 1]
    foreach {t0 f0} [lrange $corners 0 end-2] {t1 f1} [lrange $corners 2 end] {
        if {$ns >= $t0 && $ns <= $t1} {
            return [expr {$f0 + ($f1 - $f0) * ($ns - $t0) / double($t1 - $t0)}]
        }
        set fraction $f1
    }
    return $fraction
}

# Crossings of one half in ns, in time order
proc crossings {corners} {
    set found {}
    foreach {t0 f0} [lrange $corners 0 end-2] {t1 f1} [lrange $corners 2 end] {
        if {($f0 - 0.5) * ($f1 - 0.5) < 0} {
            lappend found [expr {$t0 + (0.5 - $f0) / ($f1 - $f0) * ($t1 - $t0)}]
        }
    }
    return $found
}

# Each crossing of hs takes the next dict from the case's responses: delay
# in ns, step in V, level in V, tau in us and dips. After the delay the line
# steps by step from where it was and relaxes with tau to level, and each
# output drops by its dip, a fraction of its running value (negative for a
# rise), and recovers with the same tau. The responses add up. The line
# rings by 5 mV with a 1 us period over the ns interval given in ring. Each
# entry {name ns amount} of shifts moves a signal for good from its time
# on, the line by amount in V and an output by amount times its value.
proc signal_values {ns case} {
    set line [dict get $case line]
    set drops {0.0 0.0 0.0 0.0}
    set previous $line
    foreach crossing [crossings [dict get $case hs]] response [dict get $case responses] {
        if {$crossing eq "" || $response eq ""} {
            break
        }
        set level [dict get $response level]
        set since [expr {$ns - $crossing - [dict get $response delay]}]
        if {$since >= 0} {
            set decay [expr {exp(-$since * 1e-3 / [dict get $response tau])}]
            set shift [expr {$level - $previous}]
            set line [expr {$line + $shift + ([dict get $response step] - $shift) * $decay}]
            set drops [lmap drop $drops dip [dict get $response dips] {expr {$drop + $dip * $decay}}]
        }
        set previous $level
    }
    if {[dict exists $case ring]} {
        lassign [dict get $case ring] from to
        if {$ns > $from && $ns <= $to} {
            set line [expr {$line + 5e-3 * cos(2.0 * acos(-1) * $ns / 1000.0)}]
        }
    }
    set values [lmap name $::outputs drop $drops {
        expr {[dict get $case running $name] * (1.0 - $drop)}
    }]
    lappend values $line
    if {[dict exists $case shifts]} {
        foreach {name time amount} [dict get $case shifts] {
            if {$ns >= $time} {
                set index [lsearch -exact [list {*}$::outputs line] $name]
                set value [lindex $values $index]
                lset values $index [expr {$name eq "line" ? $value + $amount : $value * (1.0 + $amount)}]
            }
        }
    }
    return $values
}

# Samples on a grid, at every corner of hs, at each step of the line, at
# each shift and 1 ps before it, and after each crossing every 1 ns for
# 10 ns, every 5 ns to 100 ns and every 25 ns to 2.5 us
proc sample_times {case} {
    set times {}
    for {set ns 0} {$ns <= [dict get $case end]} {incr ns [dict get $case grid]} {
        lappend times $ns
    }
    foreach {ns fraction} [dict get $case hs] {
        lappend times $ns
    }
    if {[dict exists $case shifts]} {
        foreach {name ns amount} [dict get $case shifts] {
            lappend times [expr {$ns - 0.001}] $ns
        }
    }
    foreach crossing [crossings [dict get $case hs]] response [dict get $case responses] {
        if {$crossing eq ""} {
            break
        }
        if {$response ne ""} {
            lappend times [expr {$crossing + [dict get $response delay]}]
        }
        foreach {stop step} {10 1 100 5 2500 25} {
            for {set offset $step} {$offset <= $stop} {incr offset $step} {
                lappend times [expr {$crossing + $offset}]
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
        lappend rows [list [expr {$ns * 1e-9}] [expr {[hs_fraction $ns [dict get $case hs]] * $level}] \
            $level 17.4e-6 {*}[signal_values $ns $case]]
    }
    return $rows
}

proc hs_case {name base args} {
    cases::write $name $::columns [record [dict merge $base $args]]
}

proc response {delay step level tau dips} {
    return [dict create delay $delay step $step level $level tau $tau dips $dips]
}

# CASES AS THE DECKS DRIVE THEM

set running {iout1 1.1e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6}

# hs raised at 30 us and lowered at 45 us, record to 60 us
set hs [dict create \
    hs {0 0 30000 0 30001 1 45000 1 45001 0} \
    running $running line 0.3 grid 500 end 60000]

# hs pulsed for 20 ns at 30 us and for 2 us at 45 us, record to 62 us
set pulse [dict create \
    hs {0 0 30000 0 30001 1 30020 1 30021 0 45000 0 45001 1 47000 1 47001 0} \
    running $running line 0.3 grid 500 end 62000]

# KNOWN ANSWERS

# The line steps 90 ns after each crossing. The rise is worse on every
# figure, with iout1 the worst output on the rise and iout4 on the fall.
# iout4 moves more amperes than iout1 on the rise but less of its own value.
set rise_worse [list \
    [response 90 -20e-3 0.2992 0.3 {0.004 0.001 -0.0015 0.0033}] \
    [response 90 15e-3 0.3 0.2 {-0.001 0.0005 0.001 -0.0025}]]
hs_case mode_hs_rise_worse.dat $hs responses $rise_worse

# The fall is worse on every figure, with iout4 the worst output on the
# rise and iout1 on the fall, and the line higher with hs high.
hs_case mode_hs_fall_worse.dat $hs responses [list \
    [response 90 -12e-3 0.3006 0.25 {0.001 -0.0012 0.0008 0.0022}] \
    [response 90 22e-3 0.3 0.35 {0.005 0.002 -0.003 0.004}]]

# The 20 ns pulse kicks the line by microvolts and leaves it at its level.
# The 2 us pulse steps it as the decks do, and it settles within 0.4 us, so
# that the later half of the pulse holds its level with hs high. The rise of
# the 2 us pulse settles last and moves an output most, its fall moves the
# line most. The worst output on each edge is, in turn, iout2, iout3, iout3
# and iout2.
set glitch [list \
    [response 2 4e-6 0.3 1e-3 {0.0002 0.0006 0.0001 -0.0003}] \
    [response 2 -3e-6 0.3 1e-3 {0.0001 -0.0002 0.0004 0.0001}]]
set pulse_responses [list {*}$glitch \
    [response 90 -21e-3 0.2995 0.1 {0.001 0.0015 -0.003 0.002}] \
    [response 90 23e-3 0.3 0.08 {-0.001 0.0025 0.001 0.0012}]]
hs_case mode_hs_pulse.dat $pulse responses $pulse_responses

# The line falls 0.2 mV 1 us before the rise starts and rises 0.4 mV 1 us
# before the fall starts, and iout1 rises 2 % 1 us before the record ends,
# each halfway through its 2 us window.
hs_case mode_hs_late_step.dat $hs responses $rise_worse \
    shifts {line 29000 -0.2e-3 line 44000 0.4e-3 iout1 59000 0.02}

# FAILURES OF THE CIRCUIT

hs_case mode_hs_dead.dat $hs responses $rise_worse \
    running {iout1 2e-12 iout2 1e-12 iout3 2e-12 iout4 1e-12}
hs_case mode_hs_high_reference.dat $hs responses $rise_worse \
    running {iout1 2.5e-6 iout2 0.8e-6 iout3 1.2e-6 iout4 1.4e-6}
hs_case mode_hs_dead_output.dat $hs responses $rise_worse \
    running {iout1 1.1e-6 iout2 0.8e-6 iout3 0.0 iout4 1.4e-6}

# The line rings by 5 mV from the rise until the fall starts, at a crest.
hs_case mode_hs_ringing.dat $hs responses $rise_worse ring {30000.5 45000}

# The line is still 0.85 mV from its level when the 2 us pulse ends, and
# its mean over the later half of the pulse is 3 mV away.
hs_case mode_hs_pulse_unsettled.dat $pulse responses [lreplace $pulse_responses 2 2 \
    [response 90 -21e-3 0.2995 0.6 {0.001 0.0015 -0.003 0.002}]]

# WRONG hs SEQUENCES AND SHORT RECORDS

hs_case mode_hs_never_raised.dat $hs hs {0 0} responses {}
hs_case mode_hs_pulse_no_glitch.dat $pulse \
    hs {0 0 45000 0 45001 1 47000 1 47001 0} responses [lrange $pulse_responses 2 3]

# hs raised 1.5 us into the supply ramp, when it is already a logic level
hs_case mode_hs_early.dat $hs hs {0 0 1500 0 1501 1 45000 1 45001 0} responses $rise_worse

# The record ends 1 us after the fall.
hs_case mode_hs_short.dat $hs responses $rise_worse end 46000

# BAD FILES

set rows [record [dict merge $hs [list responses $rise_worse]]]
cases::write mode_hs_missing_column.dat [lrange $columns 0 end-1] [lmap row $rows {lrange $row 0 end-1}]
cases::write mode_hs_empty.dat {} {}

# A letter in the line of one row
cases::write mode_hs_garbled.dat $columns $rows
cases::garble mode_hs_garbled.dat 30 8 3.0000x00000e-01

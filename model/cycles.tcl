namespace eval cycles {}

# INPUT PATTERN

# Park and Miller's minimal standard generator, so that the pattern does not
# hang on the Tcl version's own rand().
proc cycles::draws {seed count} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "seed must be an integer from 1 to 2147483646, not $seed"
    }
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set seed [expr {(16807 * $seed) % 2147483647}]
        lappend values [expr {double($seed) / 2147483647.0}]
    }
    return $values
}

# Input levels, one list per input with one level per cycle, drawn cycle by
# cycle so that a shorter record is the start of a longer one.
proc cycles::levels {seed inputs count low high} {
    if {$count < 1 || $inputs < 1} {
        error "need at least one input and one cycle"
    }
    if {$high <= $low} {
        error "input range $low to $high V is empty"
    }
    set draws [draws $seed [expr {$inputs * $count}]]
    set levels {}
    for {set input 0} {$input < $inputs} {incr input} {
        set values {}
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            set draw [lindex $draws [expr {$cycle * $inputs + $input}]]
            lappend values [expr {$low + $draw * ($high - $low)}]
        }
        lappend levels $values
    }
    return $levels
}

# Sources source1, source2 and so on for model/record.sp, with the cycle
# count. Each level holds from the middle of one connect phase to the next.
proc cycles::write_pattern {path seed count low high} {
    set levels [levels $seed 4 $count $low $high]
    set channel [open $path w]
    puts $channel "* Input pattern written by model/record.tcl, seed $seed, $count cycles"
    puts $channel ".param cycles=$count"
    set input 0
    foreach values $levels {
        incr input
        puts $channel "Vsource$input source$input 0 PWL(0 [format %.4f [lindex $values 0]]"
        for {set cycle 1} {$cycle < $count} {incr cycle} {
            set change "start + [expr {$cycle - 1}]*period + 150n"
            puts $channel [format "+ {%s} %.4f {%s + 1n} %.4f" \
                $change [lindex $values $cycle-1] $change [lindex $values $cycle]]
        }
        puts $channel "+ )"
    }
    close $channel
    return $levels
}

# CLOCK EDGES

# Times at which a clock crosses the given fraction of its swing in the
# given direction (up or down), interpolated between samples.
proc cycles::edges {time clock direction {fraction 0.5}} {
    if {$direction ni {up down}} {
        error "direction must be up or down, not $direction"
    }
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low <= 0} {
        error "clock is flat, no edges"
    }
    set level [expr {$low + $fraction * ($high - $low)}]
    set times {}
    for {set i 1} {$i < [llength $clock]} {incr i} {
        set previous [lindex $clock $i-1]
        set value [lindex $clock $i]
        if {($direction eq "up" && $previous < $level && $value >= $level)
                || ($direction eq "down" && $previous > $level && $value <= $level)} {
            set t0 [lindex $time $i-1]
            set t1 [lindex $time $i]
            lappend times [expr {$t0 + ($level - $previous) / ($value - $previous) * ($t1 - $t0)}]
        }
    }
    return $times
}

# Edges that lie in [begin, end).
proc cycles::within {times begin end} {
    set inside {}
    foreach t $times {
        if {$t >= $begin && $t < $end} {
            lappend inside $t
        }
    }
    return $inside
}

# Cycles from one rising edge of phase 1 to the next, each holding exactly
# one pulse of phase 1 followed by one of phase 2. A cycle is a list
# {begin sample end}. The sample is taken as phase 2 starts to fall (at 90 %
# of its swing), before most of the connect switches' own charge reaches
# the line.
proc cycles::phases {time phi1 phi2} {
    set rise1 [edges $time $phi1 up]
    set fall1 [edges $time $phi1 down]
    set rise2 [edges $time $phi2 up]
    set fall2 [edges $time $phi2 down]
    set hold [edges $time $phi2 down 0.9]
    if {[llength $rise1] < 2} {
        error "phase 1 rises [llength $rise1] times, no whole cycle"
    }

    set cycles {}
    foreach begin [lrange $rise1 0 end-1] end [lrange $rise1 1 end] {
        set f1 [within $fall1 $begin $end]
        set r2 [within $rise2 $begin $end]
        set f2 [within $fall2 $begin $end]
        set sample [within $hold $r2 $f2]
        if {[llength $f1] != 1 || [llength $r2] != 1 || [llength $f2] != 1
                || !($f1 < $r2 && $r2 < $f2) || [llength $sample] != 1} {
            error "cycle from [format %.6g $begin] s: phases out of order or overlapping"
        }
        lappend cycles [list $begin $sample $end]
    }
    return $cycles
}

# WAVEFORM VALUES

# Index of the last sample at or before t.
proc cycles::index {time t} {
    return [lsearch -sorted -real -bisect $time $t]
}

proc cycles::value_at {time values t} {
    set i [index $time $t]
    if {$i < 0 || $t > [lindex $time end]} {
        error "[format %.6g $t] s lies outside the record"
    }
    if {$i == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($t - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

# Time average over [t0, t1], trapezoidal, with the ends interpolated.
proc cycles::mean {time values t0 t1} {
    if {$t1 <= $t0} {
        error "empty interval [format %.6g $t0] to [format %.6g $t1] s"
    }
    set first [expr {[index $time $t0] + 1}]
    set last [index $time $t1]
    set points [list [list $t0 [value_at $time $values $t0]]]
    for {set i $first} {$i <= $last} {incr i} {
        if {[lindex $time $i] < $t1} {
            lappend points [list [lindex $time $i] [lindex $values $i]]
        }
    }
    lappend points [list $t1 [value_at $time $values $t1]]

    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# The value of largest magnitude, with its sign. Of equal magnitudes the
# first wins.
proc cycles::worst {values} {
    if {[llength $values] == 0} {
        error "no values, no worst"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Deviation of largest magnitude from rest over the samples in [t0, t1).
proc cycles::peak {time values t0 t1 rest} {
    set first [index $time $t0]
    if {$first < 0} {
        set first 0
    } elseif {[lindex $time $first] < $t0} {
        incr first
    }
    set deviations {}
    for {set i $first} {$i < [llength $time] && [lindex $time $i] < $t1} {incr i} {
        lappend deviations [expr {[lindex $values $i] - $rest}]
    }
    if {[llength $deviations] == 0} {
        error "no samples from [format %.6g $t0] to [format %.6g $t1] s"
    }
    return [worst $deviations]
}

# RECORD

# Rest is the line's mean before either clock first rises. Per cycle: the
# line's deviation from rest where phase 2 falls, its peak deviation and
# its mean, all in volts.
proc cycles::analyse {time phi1 phi2 line} {
    measure::check_lengths $time $phi1 $phi2 $line
    measure::check_increasing time $time
    set cycles [phases $time $phi1 $phi2]

    set first [tcl::mathfunc::min [lindex [edges $time $phi1 up] 0] [lindex [edges $time $phi2 up] 0]]
    if {[index $time $first] < 2} {
        error "fewer than 3 samples before the clocks start, no rest"
    }
    set rest [mean $time $line [lindex $time 0] $first]

    set samples {}
    set peaks {}
    set means {}
    foreach cycle $cycles {
        lassign $cycle begin sample end
        lappend samples [expr {[value_at $time $line $sample] - $rest}]
        lappend peaks [peak $time $line $begin $end $rest]
        lappend means [mean $time $line $begin $end]
    }
    return [dict create rest $rest samples $samples peaks $peaks means $means]
}

proc cycles::read_record {path} {
    set table [measure::read_table $path {time phi1 phi2 line}]
    return [analyse [dict get $table time] [dict get $table phi1] [dict get $table phi2] [dict get $table line]]
}

# Mean of the last count cycles less that of the first count.
proc cycles::drift {means count} {
    if {$count < 1 || [llength $means] < 2 * $count} {
        error "[llength $means] cycles, drift needs two separate sets of $count"
    }
    set head [::tcl::mathop::+ {*}[lrange $means 0 $count-1]]
    set tail [::tcl::mathop::+ {*}[lrange $means end-[expr {$count - 1}] end]]
    return [expr {($tail - $head) / $count}]
}

# Largest differences of the sampled values and of the peaks, model less
# core, over the first count cycles, with their signs.
proc cycles::compare {core model count} {
    foreach {name record} [list core $core model $model] {
        if {[llength [dict get $record samples]] < $count} {
            error "$name record holds [llength [dict get $record samples]] cycles, $count compared"
        }
    }
    set result [dict create]
    foreach key {samples peaks} {
        set differences [lmap c [lrange [dict get $core $key] 0 $count-1] m [lrange [dict get $model $key] 0 $count-1] {
            expr {$m - $c}
        }]
        dict set result $key [worst $differences]
    }
    return $result
}

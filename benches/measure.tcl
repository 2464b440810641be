namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# SCRIPT PLUMBING

proc measure::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

proc measure::data_path {name arguments} {
    if {[llength $arguments] > 1} {
        error "too many arguments: $arguments"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name.dat]
    }
    error "no data file given and SIGNOFF_DIR is not set"
}

# Several data files, given in order on the command line or found in
# SIGNOFF_DIR by name.
proc measure::data_paths {names arguments} {
    if {[llength $arguments] == 0} {
        return [lmap name $names {data_path $name {}}]
    }
    if {[llength $arguments] != [llength $names]} {
        error "expected [llength $names] data files ([join $names {, }]), got [llength $arguments]"
    }
    return $arguments
}

proc measure::emit {name value} {
    if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "$name is not finite ($value)"
    }
    puts "$name = [format %.6g $value]"
}

# TABLE INPUT

# The first column is the scale whatever its name (a DC sweep writes
# v-sweep there), so it is checked for order but looked up like any other.
proc measure::read_table {path columns {min_points 3}} {
    variable number_pattern
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields, header has [llength $header]"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field] || [catch {expr {double($field)}}]} {
                error "$path:$line_number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "$path: empty file"
    }

    set table [dict create]
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: missing column $name (header: $header)"
        }
        dict set table $name [lmap row $rows {expr {double([lindex $row $index])}}]
    }
    if {[llength $rows] < $min_points} {
        error "$path: [llength $rows] points, at least $min_points needed"
    }
    set scale [lmap row $rows {lindex $row 0}]
    if {![monotonic $scale]} {
        error "$path: scale [lindex $header 0] is not strictly monotonic"
    }
    return $table
}

proc measure::monotonic {values} {
    set rising 1
    set falling 1
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {set rising 0}
        if {$next >= $previous} {set falling 0}
    }
    return [expr {$rising || $falling}]
}

proc measure::check_increasing {name values} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            error "$name is not strictly increasing"
        }
    }
}

proc measure::check_lengths {args} {
    set length [llength [lindex $args 0]]
    foreach values $args {
        if {[llength $values] != $length} {
            error "columns differ in length"
        }
    }
    if {$length < 3} {
        error "$length points, at least 3 needed"
    }
}

proc measure::db {value what} {
    if {$value <= 0} {
        error "$what is $value, no dB value"
    }
    return [expr {20.0 * log10($value)}]
}

proc measure::max {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc measure::min {values} {
    return [tcl::mathfunc::min {*}$values]
}

# FREQUENCY RESPONSE

proc measure::bandwidth {frequency gain} {
    check_lengths $frequency $gain
    check_increasing frequency $frequency
    if {[lindex $frequency 0] <= 0} {
        error "frequency must be positive"
    }
    set target [expr {[db [lindex $gain 0] "low-frequency gain"] - 10.0 * log10(2.0)}]
    for {set i 1} {$i < [llength $gain]} {incr i} {
        set high [db [lindex $gain $i] "gain at [lindex $frequency $i] Hz"]
        if {$high < $target} {
            set low [db [lindex $gain $i-1] gain]
            set log_f0 [expr {log10([lindex $frequency $i-1])}]
            set log_f1 [expr {log10([lindex $frequency $i])}]
            set fraction [expr {($low - $target) / ($low - $high)}]
            return [expr {10.0 ** ($log_f0 + $fraction * ($log_f1 - $log_f0))}]
        }
    }
    error "gain never falls 3 dB below its low-frequency value, bandwidth undefined"
}

proc measure::peaking {gain} {
    set low [lindex $gain 0]
    if {$low <= 0} {
        error "low-frequency gain is $low, peaking undefined"
    }
    set value [expr {20.0 * log10([max $gain] / $low)}]
    return [expr {$value > 0 ? $value : 0.0}]
}

proc measure::shelf {frequency gate corner} {
    check_lengths $frequency $gate
    set worst 0.0
    foreach f $frequency g $gate {
        if {$f > $corner} {
            break
        }
        set droop [expr {abs([db $g "gate drive at $f Hz"])}]
        if {$droop > $worst} {
            set worst $droop
        }
    }
    return $worst
}

# STEP RESPONSE

# Index of the first sample after $start where the signal has crossed
# level in the given direction (up or down), or -1.
proc measure::crossing {values level direction {start 0}} {
    for {set i [expr {$start + 1}]} {$i < [llength $values]} {incr i} {
        set previous [lindex $values $i-1]
        set value [lindex $values $i]
        if {$direction eq "up" && $previous < $level && $value >= $level} {
            return $i
        }
        if {$direction eq "down" && $previous > $level && $value <= $level} {
            return $i
        }
    }
    return -1
}

# The edge is taken to start at the last sample still within a tenth of
# the step of the old level, so a slow stimulus ramp does not leak into
# the settled values.
proc measure::edge_start {stim index old step} {
    while {$index > 0 && abs([lindex $stim $index] - $old) > 0.1 * $step} {
        incr index -1
    }
    return $index
}

# Sample indices where the rising and the falling edge of the stimulus start.
proc measure::step_edges {time stim} {
    check_lengths $time $stim
    check_increasing time $time
    set low [min $stim]
    set high [max $stim]
    set step [expr {$high - $low}]
    if {$step <= 0} {
        error "stimulus is flat, no edges"
    }
    set middle [expr {($low + $high) / 2.0}]

    set up [crossing $stim $middle up]
    if {$up < 0} {
        error "no rising edge in stimulus"
    }
    set down [crossing $stim $middle down $up]
    if {$down < 0} {
        error "no falling edge in stimulus after the rising edge"
    }
    return [list [edge_start $stim $up $low $step] [edge_start $stim $down $high $step]]
}

proc measure::overshoot {time stim line} {
    check_lengths $time $stim $line
    lassign [step_edges $time $stim] up down
    set step [expr {[max $stim] - [min $stim]}]

    set v0 [lindex $line $up]
    set v1 [lindex $line $down]
    set v2 [lindex $line end]
    if {$v1 - $v0 < 0.1 * $step} {
        error "line moves [format %.4g [expr {$v1 - $v0}]] V on a [format %.4g $step] V rising step, not following"
    }
    if {$v1 - $v2 < 0.1 * $step} {
        error "line moves [format %.4g [expr {$v2 - $v1}]] V on a [format %.4g $step] V falling step, not following"
    }

    set peak [max [lrange $line $up $down]]
    set dip [min [lrange $line $down end]]
    set rising [expr {100.0 * ($peak - $v1) / ($v1 - $v0)}]
    set falling [expr {100.0 * ($v2 - $dip) / ($v1 - $v2)}]
    return [dict create \
        up [expr {$rising > 0 ? $rising : 0.0}] \
        down [expr {$falling > 0 ? $falling : 0.0}]]
}

# Least value of a signal from each edge of the stimulus to the next edge
# or the end of the record.
proc measure::least_per_step {time stim values} {
    check_lengths $time $stim $values
    lassign [step_edges $time $stim] up down
    return [dict create \
        up [min [lrange $values $up $down]] \
        down [min [lrange $values $down end]]]
}

# OUTPUT RESISTANCE SPAN

proc measure::span {line0 line1 itest {limit 500.0}} {
    check_lengths $line0 $line1 $itest

    # qualifying runs
    set routs {}
    set best {}
    set start -1
    set count [llength $line0]
    for {set i 0} {$i <= $count} {incr i} {
        set good 0
        if {$i < $count} {
            set current [lindex $itest $i]
            if {$current == 0} {
                error "test current is zero at point $i, output resistance undefined"
            }
            set rout [expr {([lindex $line1 $i] - [lindex $line0 $i]) / $current}]
            lappend routs $rout
            set good [expr {$rout > 0 && $rout <= $limit}]
        }
        if {$good && $start < 0} {
            set start $i
        } elseif {!$good && $start >= 0} {
            if {$best eq "" || $i - $start > [lindex $best 1] - [lindex $best 0] + 1} {
                set best [list $start [expr {$i - 1}]]
            }
            set start -1
        }
    }
    if {$best eq ""} {
        return [dict create span_mv 0.0]
    }

    lassign $best first last
    set run [lrange $line0 $first $last]
    set low [min $run]
    set high [max $run]
    return [dict create \
        span_mv [expr {1000.0 * ($high - $low)}] \
        span_low_v $low \
        span_high_v $high \
        rout_min_ohm [min [lrange $routs $first $last]]]
}

# STARTUP

proc measure::t95 {time iref} {
    check_lengths $time $iref
    check_increasing time $time
    set final [lindex $iref end]
    if {$final <= 0} {
        error "final reference copy current is $final A, t95 undefined"
    }
    set threshold [expr {0.95 * $final}]
    for {set i [expr {[llength $iref] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $iref $i] < $threshold} {
            break
        }
    }
    if {$i < 0} {
        return [lindex $time 0]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set i0 [lindex $iref $i]
    set i1 [lindex $iref $i+1]
    return [expr {$t0 + ($threshold - $i0) / ($i1 - $i0) * ($t1 - $t0)}]
}

# IMPEDANCE

proc measure::check_positive {name values} {
    foreach value $values {
        if {$value <= 0} {
            error "$name holds $value, not positive"
        }
    }
}

# Linear interpolation of values at x, which must lie within the scale.
proc measure::value_at {scale values x} {
    if {$x < [lindex $scale 0] || $x > [lindex $scale end]} {
        error "$x lies outside [lindex $scale 0] to [lindex $scale end]"
    }
    set i 1
    while {$i < [llength $scale] - 1 && [lindex $scale $i] < $x} {
        incr i
    }
    set x0 [lindex $scale $i-1]
    set x1 [lindex $scale $i]
    set y0 [lindex $values $i-1]
    set y1 [lindex $values $i]
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

proc measure::impedance_at {frequency impedance target} {
    check_lengths $frequency $impedance
    check_increasing frequency $frequency
    check_positive frequency $frequency
    check_positive impedance $impedance
    set log_f [lmap f $frequency {expr {log10($f)}}]
    set log_z [lmap z $impedance {expr {log10($z)}}]
    if {$target < [lindex $frequency 0] || $target > [lindex $frequency end]} {
        error "$target Hz lies outside the sweep, [lindex $frequency 0] to [lindex $frequency end] Hz"
    }
    return [expr {10.0 ** [value_at $log_f $log_z [expr {log10($target)}]]}]
}

# Lowest frequency at which the impedance rises through level, interpolated
# on log scales. Empty when the sweep starts at or above level or never
# reaches it.
proc measure::rise_frequency {frequency impedance level} {
    check_lengths $frequency $impedance
    check_increasing frequency $frequency
    check_positive frequency $frequency
    check_positive impedance $impedance
    if {[lindex $impedance 0] >= $level} {
        return ""
    }
    for {set i 1} {$i < [llength $impedance]} {incr i} {
        set z1 [lindex $impedance $i]
        if {$z1 >= $level} {
            set z0 [lindex $impedance $i-1]
            set log_f0 [expr {log10([lindex $frequency $i-1])}]
            set log_f1 [expr {log10([lindex $frequency $i])}]
            set fraction [expr {log($level / $z0) / log($z1 / $z0)}]
            return [expr {10.0 ** ($log_f0 + $fraction * ($log_f1 - $log_f0))}]
        }
    }
    return ""
}

# LOAD STEPS

# Sample indices where the load current starts to step into the line and,
# later, out of it. The current reads positive into the line.
proc measure::kick_edges {time current} {
    check_lengths $time $current
    check_increasing time $time
    set rest [lindex $current 0]
    set high [max $current]
    set low [min $current]
    if {$high <= $rest || $low >= $rest} {
        error "load current does not step both into and out of the line from its first value"
    }

    set into [crossing $current [expr {($rest + $high) / 2.0}] up]
    if {$into < 0} {
        error "no step into the line"
    }
    set back [crossing $current [expr {($rest + $high) / 2.0}] down $into]
    if {$back < 0 || [lindex $current $back] <= ($rest + $low) / 2.0} {
        error "load current does not return to rest after the step into the line"
    }
    set out [crossing $current [expr {($rest + $low) / 2.0}] down $back]
    if {$out < 0} {
        error "no step out of the line after the return to rest"
    }
    return [list [edge_start $current $into $rest [expr {$high - $rest}]] \
        [edge_start $current $back $high [expr {$high - $rest}]] \
        [edge_start $current $out $rest [expr {$rest - $low}]]]
}

# Time-weighted mean from the first sample at or after start to the end.
proc measure::mean_from {time values start} {
    set sum 0.0
    set first ""
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t0 [lindex $time $i-1]
        if {$t0 < $start} {
            continue
        }
        if {$first eq ""} {
            set first $t0
        }
        set t1 [lindex $time $i]
        set sum [expr {$sum + 0.5 * ([lindex $values $i-1] + [lindex $values $i]) * ($t1 - $t0)}]
    }
    if {$first eq "" || [lindex $time end] <= $first} {
        error "fewer than two samples after $start"
    }
    return [expr {$sum / ([lindex $time end] - $first)}]
}

# Recovery of the line from the load step that starts at sample first, in
# the window that ends at sample last. Peak is the largest deviation from
# the value at the edge. Settle is the time from the edge after which the
# line stays within band of its final value, the mean over the window's
# last tenth.
proc measure::recovery {time line first last {band 0.5e-3}} {
    check_lengths $time $line
    if {$first < 0 || $last >= [llength $time] || $last - $first < 10} {
        error "window from sample $first to $last holds too few samples"
    }
    set time [lrange $time $first $last]
    set line [lrange $line $first $last]
    set edge [lindex $time 0]
    set length [expr {[lindex $time end] - $edge}]
    set before [lindex $line 0]
    set final [mean_from $time $line [expr {$edge + 0.9 * $length}]]

    set peak 0.0
    set outside -1
    for {set i 0} {$i < [llength $line]} {incr i} {
        set value [lindex $line $i]
        set peak [expr {max($peak, abs($value - $before))}]
        if {abs($value - $final) > $band} {
            set outside $i
        }
    }

    if {$outside < 0} {
        set settle 0.0
    } elseif {$outside == [llength $line] - 1} {
        error "line is not within [format %.3g [expr {$band * 1e3}]] mV of its final value at the end of the window, never settles"
    } else {
        set t0 [lindex $time $outside]
        set t1 [lindex $time $outside+1]
        set d0 [expr {abs([lindex $line $outside] - $final)}]
        set d1 [expr {abs([lindex $line $outside+1] - $final)}]
        set settle [expr {$t0 + ($d0 - $band) / ($d0 - $d1) * ($t1 - $t0) - $edge}]
    }

    # Refuse a settling time past half the window: the final value, read
    # from the last tenth, is then not yet the settled one.
    if {$settle > 0.5 * $length} {
        error "line settles [format %.4g [expr {$settle * 1e9}]] ns after the edge, past half of the [format %.4g [expr {$length * 1e9}]] ns window"
    }
    return [dict create peak $peak settle $settle before $before final $final]
}

# OUTPUT COMPLIANCE

# Compliance of an output swept upward in voltage. The current is referred
# to its value where the sweep crosses the diode's voltage, and the
# compliance is the highest voltage above that to which the current stays
# within band of it, interpolated where it leaves.
proc measure::compliance {voltage current diode {band 0.01}} {
    check_lengths $voltage $current $diode
    check_increasing "output voltage" $voltage

    # diode's operating point
    set above -1
    for {set i 0} {$i < [llength $voltage]} {incr i} {
        if {[lindex $voltage $i] >= [lindex $diode $i]} {
            set above $i
            break
        }
    }
    if {$above < 0 || ($above == 0 && [lindex $voltage 0] > [lindex $diode 0])} {
        error "diode voltage lies outside the sweep, [lindex $voltage 0] to [lindex $voltage end] V"
    }
    if {$above == 0} {
        set operating [lindex $voltage 0]
    } else {
        set v0 [lindex $voltage $above-1]
        set v1 [lindex $voltage $above]
        set gap0 [expr {[lindex $diode $above-1] - $v0}]
        set gap1 [expr {[lindex $diode $above] - $v1}]
        set operating [expr {$v0 + $gap0 / ($gap0 - $gap1) * ($v1 - $v0)}]
    }
    set nominal [value_at $voltage $current $operating]
    if {$nominal <= 0} {
        error "current at the diode's voltage is [format %.4g $nominal] A, not positive"
    }

    # last sample within the band
    set limit [expr {$band * $nominal}]
    set last -1
    for {set i $above} {$i < [llength $voltage]} {incr i} {
        if {abs([lindex $current $i] - $nominal) > $limit} {
            break
        }
        set last $i
    }
    if {$last < 0} {
        error "current is outside [format %g [expr {$band * 100}]] % of [format %.4g $nominal] A at every sample above the diode's voltage"
    }
    if {$last == [llength $voltage] - 1} {
        error "current stays within [format %g [expr {$band * 100}]] % up to the end of the sweep at [lindex $voltage end] V, compliance not reached"
    }

    set i0 [lindex $current $last]
    set i1 [lindex $current $last+1]
    set edge [expr {$i1 > $nominal ? $nominal + $limit : $nominal - $limit}]
    set v0 [lindex $voltage $last]
    set v1 [lindex $voltage $last+1]
    set compliance [expr {$v0 + ($edge - $i0) / ($i1 - $i0) * ($v1 - $v0)}]
    return [dict create compliance $compliance diode $operating current $nominal]
}

# POWER-DOWN AND WAKE-UP

# Edges of a logic input as crossings of half the supply at each sample,
# in time order. Each edge is a dict: direction (rise or fall), time
# (interpolated), after (first sample past the crossing) and start: the
# last sample since the previous edge still within a tenth of the supply of
# the old level, else the sample before the crossing.
# The input has no logic level while the supply is below a tenth of its
# highest value, so no edge is taken there; at t = 0 both are zero.
proc measure::logic_edges {time logic supply} {
    check_lengths $time $logic $supply
    check_increasing time $time
    set floor [expr {0.1 * [max $supply]}]
    if {$floor <= 0} {
        error "supply never rises, no logic level"
    }

    set edges {}
    set state 0
    set bound 0
    for {set i 0} {$i < [llength $time]} {incr i} {
        set level [lindex $supply $i]
        if {$level < $floor} {
            set state 0
            continue
        }
        set offset [expr {[lindex $logic $i] - 0.5 * $level}]
        set sign [expr {$offset > 0 ? 1 : ($offset < 0 ? -1 : 0)}]
        if {$sign == 0} {
            continue
        }
        if {$state != 0 && $sign != $state} {
            set previous [expr {[lindex $logic $i-1] - 0.5 * [lindex $supply $i-1]}]
            set t0 [lindex $time $i-1]
            set t1 [lindex $time $i]
            set start [expr {$i - 1}]
            for {set j $start} {$j > $bound} {incr j -1} {
                set old [expr {$sign > 0 ? 0.0 : [lindex $supply $j]}]
                if {abs([lindex $logic $j] - $old) <= 0.1 * [lindex $supply $j]} {
                    set start $j
                    break
                }
            }
            lappend edges [dict create \
                direction [expr {$sign > 0 ? "rise" : "fall"}] \
                time [expr {$t0 + $previous / ($previous - $offset) * ($t1 - $t0)}] \
                after $i \
                start $start]
            set bound $i
        }
        set state $sign
    }
    return $edges
}

# Time-weighted mean of the signal, taken as linear between samples, from
# start to stop.
proc measure::mean_between {time values start stop} {
    check_lengths $time $values
    if {$start < [lindex $time 0] || $stop > [lindex $time end] || $stop <= $start} {
        error "window from [format %.6g [expr {$start * 1e6}]] to [format %.6g [expr {$stop * 1e6}]] us is empty or lies outside the record"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t0 [lindex $time $i-1]
        set t1 [lindex $time $i]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set v0 [lindex $values $i-1]
        set slope [expr {([lindex $values $i] - $v0) / ($t1 - $t0)}]
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        set sum [expr {$sum + ($v0 + $slope * (0.5 * ($low + $high) - $t0)) * ($high - $low)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Time from an edge until every signal stays within its band of its final
# value, searched over samples first to last. Each signal is a list {name
# values final band}. A signal's settling is interpolated between its last
# sample outside the band and the next one, and is zero when no sample is
# outside; the latest over the signals is returned with its name.
proc measure::wake {time signals edge first last} {
    if {$first < 0 || $last >= [llength $time] || $last <= $first} {
        error "window from sample $first to $last holds too few samples"
    }
    set latest 0.0
    set slowest ""
    foreach signal $signals {
        lassign $signal name values final band
        check_lengths $time $values
        set outside -1
        for {set i $first} {$i <= $last} {incr i} {
            if {abs([lindex $values $i] - $final) > $band} {
                set outside $i
            }
        }
        if {$outside < 0} {
            continue
        }
        if {$outside == $last} {
            error [unsettled $time [list $signal] $edge $last]
        }
        set t0 [lindex $time $outside]
        set t1 [lindex $time $outside+1]
        set d0 [expr {abs([lindex $values $outside] - $final)}]
        set d1 [expr {abs([lindex $values $outside+1] - $final)}]
        set settle [expr {$t0 + ($d0 - $band) / ($d0 - $d1) * ($t1 - $t0) - $edge}]
        if {$slowest eq "" || $settle > $latest} {
            set latest $settle
            set slowest $name
        }
    }
    return [dict create settle $latest signal $slowest]
}

# Why the signals of a wake search never settle: the first of them still
# outside its band at sample last, or empty when all end inside.
proc measure::unsettled {time signals edge last} {
    foreach signal $signals {
        lassign $signal name values final band
        if {abs([lindex $values $last] - $final) > $band} {
            return "$name is still outside its band at [format %.6g [expr {[lindex $time $last] * 1e6}]] us, never settles after the edge at [format %.6g [expr {$edge * 1e6}]] us"
        }
    }
    return ""
}

# How far a signal rises above its running value over samples first to
# last, zero when it never passes it.
proc measure::excess {values running first last} {
    return [expr {max(0.0, [max [lrange $values $first $last]] - $running)}]
}

# POWER-DOWN RECORDS
# Shared by the wake and mode-change benches, whose records carry the same
# columns and are judged by the same bands.

proc measure::pd_edges {time pd vdd expected} {
    return [edge_sequence pd $time $pd $vdd $expected]
}

proc measure::window_means {time table names start stop} {
    lmap name $names {
        mean_between $time [dict get $table $name] $start $stop
    }
}

# Each signal with its running value and band: 1 mV on the line, 1 % on an
# output. A list of {name values running band}.
proc measure::banded {table names running} {
    lmap name $names value $running {
        list $name [dict get $table $name] $value [expr {$name eq "line" ? 1e-3 : 0.01 * abs($value)}]
    }
}

# Empty when the running reference copy lies within 0.5 to 2 uA, compared
# with a little slack so that 0.5 and 2 themselves are inside.
proc measure::reference_problem {iref} {
    if {$iref < 0.5 * (1 - 1e-9) || $iref > 2.0 * (1 + 1e-9)} {
        return "running iout1 is [format %.4g $iref] uA, outside 0.5-2 uA"
    }
    return ""
}

proc measure::off_current_na {time idd start stop} {
    set value [expr {[mean_between $time $idd $start $stop] * 1e9}]
    if {$value < 0} {
        error "mean supply current while powered down is [format %.4g $value] nA,\
            negative: idd has the wrong sign"
    }
    return $value
}

# Worst rise over the running values in a list of {first last} sample
# windows: the outputs in percent of their own running value, the line in
# mV. Each signal is {name values running band}.
proc measure::worst_excess {signals windows} {
    set peak_pct 0.0
    set line_peak_mv 0.0
    foreach window $windows {
        lassign $window first last
        foreach signal $signals {
            lassign $signal name values running
            set rise [excess $values $running $first $last]
            if {$name eq "line"} {
                set line_peak_mv [expr {max($line_peak_mv, 1000.0 * $rise)}]
            } else {
                set peak_pct [expr {max($peak_pct, 100.0 * $rise / $running)}]
            }
        }
    }
    return [list $peak_pct $line_peak_mv]
}

# MODE RECORDS
# Shared by the mode-change scripts, which serve several decks and check the
# edges of the pin that each deck drives.

# Edges of the logic input name, which must come in the expected
# directions, as from logic_edges.
proc measure::edge_sequence {name time logic supply expected} {
    set edges [logic_edges $time $logic $supply]
    set directions [lmap edge $edges {dict get $edge direction}]
    if {$directions ne $expected} {
        set found [lmap edge $edges {
            format "%s at %.6g us" [dict get $edge direction] [expr {[dict get $edge time] * 1e6}]
        }]
        error "$name edges in the record to [format %.6g [expr {[lindex $time end] * 1e6}]] us:\
            [expr {$found eq "" ? "none" : [join $found ", "]}]; expected [join $expected ", "]"
    }
    return $edges
}

# The case and its data file: CASE FILE as arguments, or the one file
# PREFIXCASE.dat of the given cases that the bench wrote into SIGNOFF_DIR.
proc measure::case_path {prefix cases arguments} {
    if {[llength $arguments] == 2} {
        lassign $arguments case path
        if {$case ni $cases} {
            error "unknown case $case; expected one of: [join $cases {, }]"
        }
        return $arguments
    }
    if {[llength $arguments] != 0} {
        error "usage: [file tail $::argv0] ?CASE FILE?"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "no data file given and SIGNOFF_DIR is not set"
    }
    set found {}
    foreach case $cases {
        set path [file join $::env(SIGNOFF_DIR) $prefix$case.dat]
        if {[file exists $path]} {
            lappend found $case $path
        }
    }
    if {[llength $found] != 2} {
        set names [lmap {case path} $found {file tail $path}]
        error "expected one of [join [lmap case $cases {string cat $prefix $case .dat}] {, }] in\
            $::env(SIGNOFF_DIR), found [expr {$names eq "" ? "none" : [join $names {, }]}]"
    }
    return $found
}

# Largest distance of a signal from a reference over samples first to
# last, whichever way it moves.
proc measure::deviation {values reference first last} {
    if {$first < 0 || $last >= [llength $values] || $last < $first} {
        error "no samples from $first to $last in [llength $values]"
    }
    set largest 0.0
    foreach value [lrange $values $first $last] {
        set largest [expr {max($largest, abs($value - $reference))}]
    }
    return $largest
}

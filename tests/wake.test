package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]

# HELPERS

proc case {name} {
    return [file join $::here cases $name]
}

# Run the post script in its own tclsh, as the sign-off tool does.
proc post {args} {
    set script [file join $::root benches post_wake.tcl]
    close [file tempfile error_path]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $error_path
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $error_path r]
    set errors [read $channel]
    close $channel
    file delete $error_path

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [dict create status $status figures $figures output $output errors $errors]
}

proc figure {result name} {
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc compare {values expected tolerance} {
    lmap value $values target $expected {near $value $target $tolerance}
}

# A failure prints nothing, exits non-zero and says why on stderr; the
# reason must match the pattern.
proc failure {result {pattern *}} {
    if {[dict get $result status] == 0} {
        return "exit status 0"
    }
    if {[string trim [dict get $result output]] ne ""} {
        return "printed: [dict get $result output]"
    }
    set errors [string trim [dict get $result errors]]
    if {$errors eq ""} {
        return "no message on stderr"
    }
    if {![string match $pattern $errors]} {
        return "message does not match $pattern: $errors"
    }
    return failed
}

# A failure of the circuit prints only the figures that need no running
# reference, gives its reason in one line and exits 0.
proc no_wake {result iref reason} {
    set problems {}
    if {[dict get $result status] != 0} {
        lappend problems "exit status [dict get $result status]"
    }
    set names [lsort [dict keys [dict get $result figures]]]
    if {$names ne {idd_off_na iref_ua wake_sense_peak_v}} {
        lappend problems "figures printed: $names"
    } else {
        foreach check [list [near [figure $result iref_ua] $iref [expr {1e-6 * $iref}]] \
                [near [figure $result idd_off_na] 50.0 1e-4] \
                [near [figure $result wake_sense_peak_v] 0.45 1e-6]] {
            if {$check ne "ok"} {
                lappend problems $check
            }
        }
    }
    set lines [split [string trim [dict get $result output]] \n]
    foreach name {wake_first_us wake_us glitch_us wake_peak_pct wake_line_peak_mv} {
        if {[lsearch -exact $lines "$name not printed: $reason"] < 0} {
            lappend problems "no line \"$name not printed: $reason\" in: [dict get $result output]"
        }
    }
    if {[llength $lines] != 8} {
        lappend problems "[llength $lines] lines printed"
    }
    if {[string trim [dict get $result errors]] ne ""} {
        lappend problems "stderr: [string trim [dict get $result errors]]"
    }
    return [expr {$problems eq "" ? "no wake figures" : $problems}]
}

proc wake_figures {result} {
    lmap name {wake_first_us wake_us glitch_us} {figure $result $name}
}

# Settling of an exponential recovery from the edge on: an output starts a
# full running value away and the line 0.3 V or 0.35 V away.
proc output_settle {tau} {
    return [expr {$tau * log(100.0)}]
}

proc line_settle {tau running} {
    return [expr {$tau * log($running / 1e-3)}]
}

# Height above its running value of a recovery from start times that value,
# at its highest: the first sample after the edge, 0.5 ns past its crossing.
proc overshoot {start running tau} {
    return [expr {($start - 1.0) * $running * exp(-0.5e-3 / $tau)}]
}

proc overshoot_figures {result} {
    lmap name {wake_peak_pct wake_line_peak_mv} {figure $result $name}
}

# KNOWN ANSWERS

test wake-1 {line last after both releases, iout2 after the glitch} {
    compare [wake_figures [post [case wake_line_last.dat]]] \
        [list [line_settle 0.5 0.3] [line_settle 0.35 0.3] [output_settle 0.25]] 0.005
} {ok ok ok}

test wake-2 {an output last after every release, a different one each time} {
    compare [wake_figures [post [case wake_output_last.dat]]] \
        [list [output_settle 0.45] [output_settle 0.3] [output_settle 0.25]] 0.005
} {ok ok ok}

test wake-3 {running reference copy, off current and sense peak} {
    set result [post [case wake_line_last.dat]]
    list [near [figure $result iref_ua] 1.1 1e-6] \
        [near [figure $result idd_off_na] 50.0 1e-4] \
        [near [figure $result wake_sense_peak_v] 0.45 1e-6]
} {ok ok ok}

test wake-4 {every figure is printed and nothing else} {
    set result [post [case wake_output_last.dat]]
    list [dict get $result status] [lsort [dict keys [dict get $result figures]]] \
        [llength [split [string trim [dict get $result output]] \n]] \
        [string trim [dict get $result errors]]
} {0 {glitch_us idd_off_na iref_ua wake_first_us wake_line_peak_mv wake_peak_pct wake_sense_peak_v wake_us} 8 {}}

test wake-5 {overshoot of iout4 after the first release and of the line after the glitch} {
    compare [overshoot_figures [post [case wake_line_last.dat]]] \
        [list [expr {100.0 * [overshoot 2.0 1.0 0.15]}] [expr {1000.0 * [overshoot 1.1 0.3 0.15]}]] \
        1e-3
} {ok ok}

test wake-6 {overshoot of iout1 after the glitch and of the line after the power-down} {
    compare [overshoot_figures [post [case wake_output_last.dat]]] \
        [list [expr {100.0 * [overshoot 2.0 1.0 0.25]}] [expr {1000.0 * [overshoot 1.2 0.35 0.1]}]] \
        1e-3
} {ok ok}

# The running value is a mean, which for a settled signal rounds a few
# parts in 1e16 to either side of its samples, so a figure may come out
# that far above zero but never below it.
test wake-7 {signals that never pass their running values give no overshoot} {
    lmap value [overshoot_figures [post [case wake_from_below.dat]]] {
        expr {$value >= 0 && $value < 1e-9 ? "ok" : $value}
    }
} {ok ok}

test wake-8 {overshoot figures come after the others} {
    lrange [lmap line [split [string trim [dict get [post [case wake_line_last.dat]] output]] \n] {
        lindex $line 0
    }] end-1 end
} {wake_peak_pct wake_line_peak_mv}

# FAILURES OF THE CIRCUIT

test wake-9 {supply current of the wrong sign fails} {
    failure [post [case wake_supply_reversed.dat]] {*-50 nA*wrong sign*}
} failed

test wake-10 {reference stuck at zero gives no wake figure} {
    no_wake [post [case wake_dead.dat]] 2e-6 "running iout1 is 2e-06 uA, outside 0.5-2 uA"
} {no wake figures}

test wake-11 {reference above 2 uA gives no wake figure} {
    no_wake [post [case wake_high_reference.dat]] 2.5 "running iout1 is 2.5 uA, outside 0.5-2 uA"
} {no wake figures}

test wake-12 {output still recovering when pd glitches gives no wake figure} {
    no_wake [post [case wake_unsettled.dat]] 1.1 \
        "iout3 is still outside its band at 95 us, never settles after the edge at 65.0005 us"
} {no wake figures}

test wake-13 {output that comes back 5 % low after the glitch gives no wake figure} {
    no_wake [post [case wake_no_return.dat]] 1.1 \
        "iout2 did not return to its running values: 7.6e-07 over the last 2 us, 8e-07 running"
} {no wake figures}

test wake-14 {output with no running current gives no wake figure} {
    no_wake [post [case wake_dead_output.dat]] 1.1 "running iout3 is 0 uA, not positive"
} {no wake figures}

# Nothing is printed before every check that can fail the run has passed.
test wake-15 {dead reference with supply current of the wrong sign fails} {
    failure [post [case wake_dead_supply_reversed.dat]] {*-50 nA*wrong sign*}
} failed

# WRONG pd SEQUENCES

test wake-16 {missing glitch fails} {
    failure [post [case wake_no_glitch.dat]] {*pd edges*expected fall, rise, fall, rise, fall*}
} failed

test wake-17 {extra pd pulse fails} {
    failure [post [case wake_extra_edge.dat]] {*rise at 30.0005 us, fall at 30.5005 us*}
} failed

test wake-18 {record that ends before the glitch fails} {
    failure [post [case wake_short.dat]] {*pd edges in the record to 80 us*}
} failed

# BAD INPUT

test wake-19 {missing column fails} {
    failure [post [case wake_missing_column.dat]] {*missing column sense*}
} failed

test wake-20 {garbled number fails} {
    failure [post [case wake_garbled.dat]] {*wake_garbled.dat:101: not a number*}
} failed

test wake-21 {empty file fails} {
    failure [post [case wake_empty.dat]] {*empty file*}
} failed

test wake-22 {missing file fails} {
    failure [post [case wake_missing.dat]] {*file not found*}
} failed

test wake-23 {time out of order fails} {
    failure [post [case wake_unsorted.dat]] {*not strictly monotonic*}
} failed

test wake-24 {two data files fail} {
    failure [post [case wake_line_last.dat] [case wake_line_last.dat]] {*too many arguments*}
} failed

test wake-25 {data file is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    close [file tempfile directory]
    file delete $directory
    file mkdir $directory
    file copy [case wake_line_last.dat] [file join $directory wake.dat]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    near [figure [post] wake_us] [line_settle 0.35 0.3] 0.005
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

# EDGES OF pd

test edges-1 {both at zero is no edge, crossings are interpolated} {
    lmap edge [measure::logic_edges {0 1 2 3 4 5} {0 1 1 0.2 0.2 1} {0 1 1 1 1 1}] {
        list [dict get $edge direction] [dict get $edge time] [dict get $edge after] \
            [dict get $edge start]
    }
} {{fall 2.625 3 2} {rise 4.375 5 4}}

test edges-2 {pd below half of a supply that is still near zero is no edge} {
    lmap edge [measure::logic_edges {0 1 2 3 4} {0 -1e-9 0.5 1.0 0.0} {0 1e-6 0.5 1.0 1.0}] {
        dict get $edge direction
    }
} fall

test edges-3 {pd that sits on half the supply keeps its level} {
    lmap edge [measure::logic_edges {0 1 2 3 4 5} {1 1 0.5 1 0.5 0} {1 1 1 1 1 1}] {
        list [dict get $edge direction] [dict get $edge time]
    }
} {{fall 4.0}}

test edges-4 {edge starts at the last sample near the old level} {
    dict get [lindex [measure::logic_edges {0 1 2 3 4 5} {0 0 0.05 0.3 1 1} {1 1 1 1 1 1}] 0] start
} 2

test edges-5 {supply that never rises fails} -body {
    measure::logic_edges {0 1 2} {0 0 0} {0 0 0}
} -returnCodes error -match glob -result {*supply never rises*}

# WAKE TIME

test settle-1 {signals inside their bands from the edge on wake at once} {
    measure::wake {0 1 2 3 4} [list {a {5 1.0 1.0 1.0 1.0} 1.0 0.01} \
        {b {5 0.3 0.3 0.3 0.3} 0.3 1e-3}] 0.5 1 4
} {settle 0.0 signal {}}

test settle-2 {last signal outside sets the time, interpolated into the band} {
    set result [measure::wake {0 1 2 3 4 5} [list {a {0 0.5 1.0 1.0 1.0 1.0} 1.0 0.01} \
        {b {0 0.1 0.2 0.302 0.3 0.3} 0.3 1e-3} {c {0 2.0 1.0 1.0 1.0 1.0} 1.0 0.01}] 0.5 1 5]
    list [near [dict get $result settle] 3.0 1e-12] [dict get $result signal]
} {ok b}

test settle-3 {a signal outside at the end of the window never settles} -body {
    measure::wake {0 1 2 3} [list {a {0 1.0 1.0 1.0} 1.0 0.01} {b {0 0.5 0.8 0.9} 1.0 0.01}] 0.5 1 3
} -returnCodes error -match glob -result {b is still outside its band*never settles*}

test settle-4 {a signal that leaves the band and comes back counts from its last exit} {
    set result [measure::wake {0 1 2 3 4 5} [list {a {0 1.0 1.5 1.0 1.02 1.0} 1.0 0.01}] 0.5 1 5]
    near [dict get $result settle] 4.0 1e-12
} ok

test settle-5 {the first signal outside its band at the end of the window is named} {
    set signals [list {a {0 1.0 1.0 1.0} 1.0 0.01} {b {0 0.5 0.8 0.9} 1.0 0.01} \
        {c {0 0.5 0.8 1.5} 1.0 0.01}]
    set time {0 1e-6 2e-6 3e-6}
    list [measure::unsettled $time $signals 0.5e-6 3] \
        [measure::unsettled $time [lrange $signals 0 0] 0.5e-6 3]
} {{b is still outside its band at 3 us, never settles after the edge at 0.5 us} {}}

# OVERSHOOT

test excess-1 {highest value over the window less the running value} {
    near [measure::excess {0.0 0.5 1.25 1.0 1.5} 1.0 1 3] 0.25 1e-12
} ok

test excess-2 {a signal that never passes its running value gives zero} {
    measure::excess {2.0 0.5 0.9 0.99 1.0} 1.0 1 3
} 0.0

# WINDOW MEANS

test mean-1 {mean of a linear signal between samples} {
    near [measure::mean_between {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} ok

test mean-2 {mean weights each stretch by its length} {
    near [measure::mean_between {0 1 3 4} {1 1 3 3} 0 4] 2.0 1e-12
} ok

test mean-3 {window past the record fails} -body {
    measure::mean_between {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the record*}

cleanupTests

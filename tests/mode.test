package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# HELPERS

proc case {name} {
    return [file join $::here cases $name]
}

# Run the post script in its own tclsh, as the sign-off tool does.
proc post {args} {
    set script [file join $::root benches post_mode.tcl]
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

# A failure prints no figure, exits non-zero and says why on stderr; the
# reason must match the pattern.
proc failure {result {pattern *}} {
    if {[dict get $result status] == 0} {
        return "exit status 0"
    }
    if {[dict size [dict get $result figures]] > 0} {
        return "figures printed: [dict get $result figures]"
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

proc recoveries {result} {
    lmap name [dict keys [dict get $result figures]] {
        if {![string match recover_*_us $name]} continue
        figure $result $name
    }
}

# Settling of an exponential recovery from the crossing on: an output
# starts a full running value away, the line its running value away.
proc output_settle {tau} {
    return [expr {$tau * log(100.0)}]
}

proc line_settle {tau running} {
    return [expr {$tau * log($running / 1e-3)}]
}

# Settling of an output that starts at start times its running value
proc output_settle_from {start tau} {
    return [expr {$tau * log(abs($start - 1.0) / 0.01)}]
}

# Height above its running value, as a fraction of it, of a signal that
# starts at start times that value, at its highest: the first sample past
# a spike's crossing, 0.1 ns after it
proc spike_overshoot {start tau} {
    return [expr {($start - 1.0) * exp(-0.1e-3 / $tau)}]
}

proc overshoots {result} {
    lmap name {peak_pct line_peak_mv} {figure $result $name}
}

# The running value is a mean, which for a settled signal rounds a few
# parts in 1e16 to either side of its samples, so a figure may come out
# that far above zero but never below it.
proc none {values} {
    lmap value $values {
        expr {$value >= 0 && $value < 1e-9 ? "ok" : $value}
    }
}

# A temporary folder holding the given case files under the given names,
# set as SIGNOFF_DIR
proc signoff_dir {args} {
    close [file tempfile directory]
    file delete $directory
    file mkdir $directory
    foreach {source name} $args {
        file copy [case $source] [file join $directory $name]
    }
    set ::env(SIGNOFF_DIR) $directory
    return $directory
}

# KNOWN ANSWERS

test mode-1 {glitches: the line last after the first release, iout3 after the second} {
    compare [recoveries [post glitch [case mode_glitch_line_then_output.dat]]] \
        [list [line_settle 0.5 0.3] [output_settle 0.45]] 0.005
} {ok ok}

test mode-2 {glitches: iout4 from above last after the first release, the line after the second} {
    compare [recoveries [post glitch [case mode_glitch_output_then_line.dat]]] \
        [list [output_settle 0.45] [line_settle 0.4 0.35]] 0.005
} {ok ok}

test mode-3 {slow edge: recovery counts from the crossing between two samples} {
    near [figure [post slow [case mode_slow.dat]] recover_1_us] [output_settle 0.5] 0.005
} ok

test mode-4 {release on the ramp: iout2 last, the line close behind} {
    near [figure [post ramp [case mode_ramp.dat]] recover_1_us] [output_settle 0.4] 0.005
} ok

test mode-5 {long power-down: recovery and the off current at its end, not its spike} {
    set result [post long [case mode_long.dat]]
    list [near [figure $result recover_1_us] [line_settle 0.45 0.3] 0.005] \
        [near [figure $result idd_off_na] 50.0 1e-4]
} {ok ok}

test mode-6 {running reference copy} {
    near [figure [post glitch [case mode_glitch_line_then_output.dat]] iref_ua] 1.1 1e-6
} ok

test mode-7 {every figure of each case is printed and nothing else} {
    lmap {name file} {glitch mode_glitch_line_then_output.dat spike mode_spike_output_first.dat
            slow mode_slow.dat ramp mode_ramp.dat long mode_long.dat} {
        set result [post $name [case $file]]
        list $name [dict get $result status] [lsort [dict keys [dict get $result figures]]] \
            [llength [split [string trim [dict get $result output]] \n]] \
            [string trim [dict get $result errors]]
    }
} {{glitch 0 {iref_ua line_peak_mv peak_pct recover_1_us recover_2_us} 5 {}}\
   {spike 0 {iref_ua line_peak_mv peak_pct recover_1_us recover_2_us} 5 {}}\
   {slow 0 {iref_ua line_peak_mv peak_pct recover_1_us} 4 {}}\
   {ramp 0 {iref_ua line_peak_mv peak_pct recover_1_us} 4 {}}\
   {long 0 {idd_off_na iref_ua line_peak_mv peak_pct recover_1_us} 5 {}}}

test mode-8 {case and data file are found in SIGNOFF_DIR by the file's name} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_slow.dat mode_slow.dat]
} -body {
    near [figure [post] recover_1_us] [output_settle 0.5] 0.005
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

test mode-9 {spike data file is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_spike_output_first.dat mode_spike.dat]
} -body {
    near [figure [post] peak_pct] [expr {100.0 * [spike_overshoot 1.5 0.3]}] 1e-3
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

# SHORT PULSES AND OVERSHOOT

test mode-10 {spike: iout2 last after the first release, the line after the second} {
    compare [recoveries [post spike [case mode_spike_output_first.dat]]] \
        [list [output_settle_from 1.5 0.3] [line_settle 0.4 [expr {0.15 * 0.3}]]] 0.005
} {ok ok}

test mode-11 {spike: the line last after the first release, iout4 after the second} {
    compare [recoveries [post spike [case mode_spike_line_first.dat]]] \
        [list [line_settle 0.3 [expr {0.12 * 0.35}]] [output_settle_from 1.4 0.35]] 0.005
} {ok ok}

test mode-12 {spike: overshoot of iout2 after the first release and of the line after the second} {
    compare [overshoots [post spike [case mode_spike_output_first.dat]]] \
        [list [expr {100.0 * [spike_overshoot 1.5 0.3]}] \
            [expr {1000.0 * 0.3 * [spike_overshoot 1.15 0.4]}]] 1e-3
} {ok ok}

test mode-13 {spike: overshoot of the line after the first release and of iout4 after the second} {
    compare [overshoots [post spike [case mode_spike_line_first.dat]]] \
        [list [expr {100.0 * [spike_overshoot 1.4 0.35]}] \
            [expr {1000.0 * 0.35 * [spike_overshoot 1.12 0.3]}]] 1e-3
} {ok ok}

test mode-14 {spike: signals that never pass their running values give no overshoot} {
    none [overshoots [post spike [case mode_spike_from_below.dat]]]
} {ok ok}

test mode-15 {spike: filtered pulses give no recovery time and no overshoot} {
    set result [post spike [case mode_spike_filtered.dat]]
    list [recoveries $result] [none [overshoots $result]]
} {{0 0} {ok ok}}

test mode-16 {spike: the first sample inside the next edge is not searched} {
    set kicked [post spike [case mode_spike_kicked.dat]]
    set plain [post spike [case mode_spike_output_first.dat]]
    list [dict get $kicked status] [expr {[dict get $kicked figures] eq [dict get $plain figures]}]
} {0 1}

test mode-17 {glitch: iout4 from twice its running value after the second release, the line from below} {
    set result [post glitch [case mode_glitch_line_then_output.dat]]
    list [near [figure $result peak_pct] [expr {100.0 * exp(-0.5e-3 / 0.2)}] 1e-3] \
        [none [figure $result line_peak_mv]]
} {ok ok}

test mode-18 {overshoot figures come after the others} {
    lmap {name file} {glitch mode_glitch_line_then_output.dat long mode_long.dat} {
        lrange [lmap line [split [string trim [dict get [post $name [case $file]] output]] \n] {
            lindex $line 0
        }] end-1 end
    }
} {{peak_pct line_peak_mv} {peak_pct line_peak_mv}}

# FAILURES OF THE CIRCUIT

test mode-19 {reference stuck at zero fails before any figure} {
    failure [post glitch [case mode_glitch_dead.dat]] {*no mode figure*iout1 is 2e-06 uA, outside 0.5-2 uA*}
} failed

test mode-20 {reference above 2 uA fails} {
    failure [post glitch [case mode_glitch_high_reference.dat]] {*iout1 is 2.5 uA, outside 0.5-2 uA*}
} failed

test mode-21 {output with no running current fails} {
    failure [post glitch [case mode_glitch_dead_output.dat]] {*no mode figure*running iout3 is 0 uA, not positive*}
} failed

test mode-22 {output still recovering when the next glitch starts fails} {
    failure [post glitch [case mode_glitch_unsettled.dat]] \
        {*iout3 is still outside its band at 79 us, never settles after the edge at 40.0205 us*}
} failed

test mode-23 {line ringing to the end of the record fails} {
    failure [post ramp [case mode_ramp_ringing.dat]] {*line is still outside its band at 50 us, never settles*}
} failed

test mode-24 {output that comes back 5 % low fails} {
    failure [post glitch [case mode_glitch_no_return.dat]] {*iout2 did not come back to its running values*}
} failed

test mode-25 {output that moves inside the last 2 us fails} {
    failure [post ramp [case mode_ramp_late_step.dat]] {*settles at 48.5* us, inside the last 2 us*}
} failed

test mode-26 {supply current of the wrong sign fails} {
    failure [post long [case mode_long_supply_reversed.dat]] {*-50 nA*wrong sign*}
} failed

# WRONG pd SEQUENCES

test mode-27 {pd never released fails} {
    failure [post ramp [case mode_ramp_never_released.dat]] {*pd edges in the record to 50 us: none; expected fall*}
} failed

test mode-28 {missing glitch fails} {
    failure [post glitch [case mode_glitch_one_glitch.dat]] \
        {*rise at 80.0005 us, fall at 82.0005 us; expected rise, fall, rise, fall*}
} failed

test mode-29 {record of another case fails} {
    failure [post glitch [case mode_slow.dat]] {*rise at 45 us, fall at 74.6 us; expected rise, fall, rise, fall*}
} failed

test mode-30 {power-down shorter than the off-current window fails} {
    failure [post long [case mode_long_short_power_down.dat]] {*less than 5 us of power-down*}
} failed

# BAD INPUT

test mode-31 {missing column fails} {
    failure [post glitch [case mode_missing_column.dat]] {*missing column line*}
} failed

test mode-32 {garbled number fails} {
    failure [post glitch [case mode_garbled.dat]] {*mode_garbled.dat:21: not a number*}
} failed

test mode-33 {empty file fails} {
    failure [post glitch [case mode_empty.dat]] {*empty file*}
} failed

test mode-34 {missing file fails} {
    failure [post glitch [case mode_missing.dat]] {*file not found*}
} failed

test mode-35 {unknown case fails} {
    failure [post fast [case mode_slow.dat]] {*unknown case fast*}
} failed

test mode-36 {data file without its case fails} {
    failure [post [case mode_slow.dat]] {*usage:*}
} failed

test mode-37 {SIGNOFF_DIR without a mode data file fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_slow.dat wake.dat]
} -body {
    failure [post] {*expected one mode data file*found none*}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result failed

test mode-38 {SIGNOFF_DIR with two mode data files fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_slow.dat mode_slow.dat mode_ramp.dat mode_ramp.dat]
} -body {
    failure [post] {*found mode_slow.dat, mode_ramp.dat*}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result failed

test mode-39 {no data file and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    failure [post] {*SIGNOFF_DIR is not set*}
} -cleanup {
    array set ::env $saved
} -result failed

cleanupTests

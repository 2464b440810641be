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
    set script [file join $::root benches post_mode_hs.tcl]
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

proc figures {result names} {
    lmap name $names {figure $result $name}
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

# Settling in us of a line that steps delay us after the crossing, from
# where it lies offset V from its new level, and relaxes with tau us
proc line_settle {delay tau offset} {
    return [expr {$delay + $tau * log(abs($offset) / 1e-3)}]
}

proc figure_names {result} {
    lmap line [split [string trim [dict get $result output]] \n] {lindex $line 0}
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

set rise_worse [post hs [case mode_hs_rise_worse.dat]]
set fall_worse [post hs [case mode_hs_fall_worse.dat]]
set pulse [post hs_pulse [case mode_hs_pulse.dat]]

# SETTLING

test mode_hs-1 {rise settles last, from the crossing, not from the line's step} {
    compare [figures $rise_worse {settle_1_us settle_2_us settle_us}] \
        [list [line_settle 0.09 0.3 -19.2e-3] [line_settle 0.09 0.2 14.2e-3] \
            [line_settle 0.09 0.3 -19.2e-3]] 0.005
} {ok ok ok}

test mode_hs-2 {fall settles last} {
    compare [figures $fall_worse {settle_1_us settle_2_us settle_us}] \
        [list [line_settle 0.09 0.25 -12.6e-3] [line_settle 0.09 0.35 22.6e-3] \
            [line_settle 0.09 0.35 22.6e-3]] 0.005
} {ok ok ok}

# The level with hs high comes from the later half of the 2 us pulse, which
# the line's step after the rise does not reach.
test mode_hs-3 {pulses: the 20 ns pulse settles at once, the rise of the 2 us pulse last} {
    compare [figures $pulse {settle_1_us settle_2_us settle_3_us settle_4_us settle_us}] \
        [list 0.0 0.0 [line_settle 0.09 0.1 -20.5e-3] [line_settle 0.09 0.08 22.5e-3] \
            [line_settle 0.09 0.1 -20.5e-3]] 0.005
} {ok ok ok ok ok}

# LINE PEAKS AND LEVEL

test mode_hs-4 {line peak: the rise's step is the larger} {
    compare [figures $rise_worse {line_peak_1_mv line_peak_2_mv line_peak_mv}] {20.0 15.0 20.0} 1e-3
} {ok ok ok}

test mode_hs-5 {line peak: the fall's step is the larger} {
    compare [figures $fall_worse {line_peak_1_mv line_peak_2_mv line_peak_mv}] {12.0 22.0 22.0} 1e-3
} {ok ok ok}

test mode_hs-6 {pulses: microvolts on the 20 ns pulse, the fall of the 2 us pulse the largest} {
    list {*}[compare [figures $pulse {line_peak_1_mv line_peak_2_mv}] {0.004 0.003} 1e-5] \
        {*}[compare [figures $pulse {line_peak_3_mv line_peak_4_mv line_peak_mv}] {21.0 23.0 23.0} 1e-3]
} {ok ok ok ok ok}

test mode_hs-7 {level with hs high less the level with hs low, either sign} {
    list [near [figure $rise_worse line_step_mv] -0.8 1e-4] [near [figure $fall_worse line_step_mv] 0.6 1e-4]
} {ok ok}

# The line falls 0.2 mV halfway through the 2 us before the rise and rises
# 0.4 mV halfway through the 2 us before the fall, and iout1 rises 2 %
# halfway through the last 2 us of the record.
test mode_hs-8 {level and reference are means over their whole 2 us windows} {
    set result [post hs [case mode_hs_late_step.dat]]
    list [near [figure $result line_step_mv] -0.7 1e-4] [near [figure $result iref_ua] 1.111 1e-5]
} {ok ok}

# OUTPUT PEAKS

# Each output's change is in percent of its own value. On the first edge of
# mode_hs_rise_worse iout4 moves more amperes than iout1 but less of its
# value.
test mode_hs-9 {output peak: iout1 dips most on the rise, iout4 rises most on the fall} {
    compare [figures $rise_worse {out_peak_1_pct out_peak_2_pct out_peak_pct}] {0.4 0.25 0.4} 1e-4
} {ok ok ok}

test mode_hs-10 {output peak: iout4 dips most on the rise, iout1 on the fall} {
    compare [figures $fall_worse {out_peak_1_pct out_peak_2_pct out_peak_pct}] {0.22 0.5 0.5} 1e-4
} {ok ok ok}

test mode_hs-11 {pulses: iout2, iout3, iout3 rising and iout2 move most, in turn} {
    compare [figures $pulse {out_peak_1_pct out_peak_2_pct out_peak_3_pct out_peak_4_pct out_peak_pct}] \
        {0.06 0.04 0.3 0.25 0.3} 1e-4
} {ok ok ok ok ok}

# RUNNING REFERENCE AND FIGURES

test mode_hs-12 {running reference copy} {
    compare [list [figure $rise_worse iref_ua] [figure $pulse iref_ua]] {1.1 1.1} 1e-6
} {ok ok}

test mode_hs-13 {each case prints its figures in order and nothing else} {
    lmap result [list $rise_worse $pulse] {
        list [dict get $result status] [figure_names $result] [string trim [dict get $result errors]]
    }
} {{0 {iref_ua settle_1_us line_peak_1_mv out_peak_1_pct settle_2_us line_peak_2_mv out_peak_2_pct\
        settle_us line_peak_mv out_peak_pct line_step_mv} {}}\
   {0 {iref_ua settle_1_us line_peak_1_mv out_peak_1_pct settle_2_us line_peak_2_mv out_peak_2_pct\
        settle_3_us line_peak_3_mv out_peak_3_pct settle_4_us line_peak_4_mv out_peak_4_pct\
        settle_us line_peak_mv out_peak_pct} {}}}

test mode_hs-14 {mode_hs data file is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_hs_fall_worse.dat mode_hs.dat]
} -body {
    near [figure [post] line_step_mv] 0.6 1e-4
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

test mode_hs-15 {mode_hs_pulse data file is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_hs_pulse.dat mode_hs_pulse.dat]
} -body {
    near [figure [post] line_peak_4_mv] 23.0 1e-3
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

# FAILURES OF THE CIRCUIT

test mode_hs-16 {reference stuck at zero fails} {
    failure [post hs [case mode_hs_dead.dat]] {*no mode figure*iout1 is 2e-06 uA, outside 0.5-2 uA*}
} failed

test mode_hs-17 {reference above 2 uA fails} {
    failure [post hs [case mode_hs_high_reference.dat]] {*iout1 is 2.5 uA, outside 0.5-2 uA*}
} failed

test mode_hs-18 {output with no current fails} {
    failure [post hs [case mode_hs_dead_output.dat]] \
        {*no mode figure: iout3 is 0 uA before the hs edge at 30.0005 us, not positive*}
} failed

test mode_hs-19 {line ringing until the fall fails} {
    failure [post hs [case mode_hs_ringing.dat]] \
        {*line is still outside its band at 45 us, never settles after the edge at 30.0005 us*}
} failed

test mode_hs-20 {line still settling when the 2 us pulse ends fails} {
    failure [post hs_pulse [case mode_hs_pulse_unsettled.dat]] \
        {*line is still outside its band at 47 us, never settles after the edge at 45.0005 us*}
} failed

# WRONG hs SEQUENCES AND SHORT RECORDS

test mode_hs-21 {hs never raised fails} {
    failure [post hs [case mode_hs_never_raised.dat]] {*hs edges in the record to 60 us: none; expected rise, fall}
} failed

test mode_hs-22 {pulse record read as mode_hs fails} {
    failure [post hs [case mode_hs_pulse.dat]] \
        {*rise at 30.0005 us, fall at 30.0205 us, rise at 45.0005 us, fall at 47.0005 us; expected rise, fall}
} failed

test mode_hs-23 {mode_hs record read as pulses fails} {
    failure [post hs_pulse [case mode_hs_rise_worse.dat]] \
        {*rise at 30.0005 us, fall at 45.0005 us; expected rise, fall, rise, fall}
} failed

test mode_hs-24 {pulse record without the 20 ns pulse fails} {
    failure [post hs_pulse [case mode_hs_pulse_no_glitch.dat]] \
        {*rise at 45.0005 us, fall at 47.0005 us; expected rise, fall, rise, fall}
} failed

test mode_hs-25 {less than 2 us of record before the first edge fails} {
    failure [post hs [case mode_hs_early.dat]] {*less than 2 us of record before the first hs edge at 1.5005 us}
} failed

test mode_hs-26 {record ending less than 2 us after the last edge fails} {
    failure [post hs [case mode_hs_short.dat]] {*record ends less than 2 us after the last hs edge at 45.0005 us}
} failed

# BAD INPUT

test mode_hs-27 {missing column fails} {
    failure [post hs [case mode_hs_missing_column.dat]] {*missing column line*}
} failed

test mode_hs-28 {garbled number fails} {
    failure [post hs [case mode_hs_garbled.dat]] {*mode_hs_garbled.dat:31: not a number*}
} failed

test mode_hs-29 {empty file fails} {
    failure [post hs [case mode_hs_empty.dat]] {*empty file*}
} failed

test mode_hs-30 {missing file fails} {
    failure [post hs_pulse [case mode_hs_missing.dat]] {*file not found*}
} failed

test mode_hs-31 {unknown case fails} {
    failure [post glitch [case mode_hs_rise_worse.dat]] {*unknown case glitch; expected one of: hs, hs_pulse}
} failed

test mode_hs-32 {data file without its case fails} {
    failure [post [case mode_hs_rise_worse.dat]] {*usage:*}
} failed

test mode_hs-33 {SIGNOFF_DIR without an hs data file fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_hs_rise_worse.dat mode_glitch.dat]
} -body {
    failure [post] {*expected one of mode_hs.dat, mode_hs_pulse.dat in*found none}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result failed

test mode_hs-34 {SIGNOFF_DIR with both hs data files fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [signoff_dir mode_hs_rise_worse.dat mode_hs.dat mode_hs_pulse.dat mode_hs_pulse.dat]
} -body {
    failure [post] {*found mode_hs.dat, mode_hs_pulse.dat}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result failed

test mode_hs-35 {no data file and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    failure [post] {*SIGNOFF_DIR is not set*}
} -cleanup {
    array set ::env $saved
} -result failed

cleanupTests
